#ifndef NAHVEL_BRINGUP_H
#define NAHVEL_BRINGUP_H

#include <stddef.h>
#include <stdint.h>

/* REGISTERS */
#define NAHVEL_CTRL            0x00u
#define NAHVEL_STATUS          0x04u
#define NAHVEL_COUNT           0x08u
#define NAHVEL_WINDOW          0x0Cu
#define NAHVEL_TRIM(band)      (0x40u + 4u * (uint32_t)(band))
#define NAHVEL_BANDS           16u

/* CTRL */
#define NAHVEL_CTRL_ENABLE     (1u << 0)
#define NAHVEL_CTRL_RESTART    (1u << 1)
#define NAHVEL_CTRL_MANUAL     (1u << 2)
#define NAHVEL_CTRL_IRQ_ENABLE (1u << 3)
#define NAHVEL_CTRL_BAND_SHIFT 4
#define NAHVEL_CTRL_TRIM_SHIFT 8

/* STATUS */
#define NAHVEL_STATUS_LOCK        (1u << 0)
#define NAHVEL_STATUS_LOST        (1u << 1)   /* write 1 to clear */
#define NAHVEL_STATUS_REF_LOST    (1u << 2)
#define NAHVEL_STATUS_CAL_FAIL    (1u << 3)
#define NAHVEL_STATUS_BAND_SHIFT  4
#define NAHVEL_STATUS_TRIM_SHIFT  8
#define NAHVEL_STATUS_STATE_SHIFT 12

/* COUNT */
#define NAHVEL_COUNT_COUNT_MASK   0x7FFu
#define NAHVEL_COUNT_RISING_SHIFT 16
#define NAHVEL_COUNT_RISING_MASK  0x3FFu

/* WINDOW */
#define NAHVEL_WINDOW_SETTLE_SHIFT    0
#define NAHVEL_WINDOW_FIRST_SHIFT     8
#define NAHVEL_WINDOW_LOCK_SHIFT      16
#define NAHVEL_WINDOW_TOLERANCE_SHIFT 24
#define NAHVEL_WINDOW_TOLERANCE_MAX   31u

#define NAHVEL_FIELD(word, shift) (((word) >> (shift)) & 15u)

enum nahvel_state {
    NAHVEL_STATE_OFF = 0,
    NAHVEL_STATE_BIAS = 1,
    NAHVEL_STATE_OSCILLATOR = 2,
    NAHVEL_STATE_WAIT = 3,
    NAHVEL_STATE_COUNT = 4,
    NAHVEL_STATE_DECIDE = 5,
    NAHVEL_STATE_HOLD = 6,
    NAHVEL_STATE_LOCKING = 7,
    NAHVEL_STATE_LOCKED = 8,
    NAHVEL_STATE_FAILED = 9
};

enum nahvel_result {
    NAHVEL_OK = 0,
    NAHVEL_TIMEOUT,
    NAHVEL_CAL_FAIL,
    NAHVEL_LOST,
    NAHVEL_REF_LOST,
    NAHVEL_MISMATCH,
    NAHVEL_BUS_ERROR,
    NAHVEL_BAD_ARGUMENT
};

/* A bus access returns nonzero when the slave answered with an error. */
typedef int (*nahvel_read_fn)(void *context, uint32_t address, uint32_t *value);
typedef int (*nahvel_write_fn)(void *context, uint32_t address, uint32_t value);

struct nahvel_device {
    nahvel_read_fn read;
    nahvel_write_fn write;
    void *context;
    uint8_t settle;             /* WINDOW fields, each nonzero */
    uint8_t first;
    uint8_t lock_cycles;
    uint8_t tolerance;
    const uint8_t *trim_table;  /* one entry a band, or NULL to keep the table in the IP */
    uint32_t poll_limit;        /* STATUS reads that each wait may take */
    uint32_t hold_reads;        /* STATUS reads over which lock must hold */
    uint32_t status;            /* last STATUS read */
};

int nahvel_power_up(struct nahvel_device *device);
int nahvel_band_trim(struct nahvel_device *device, unsigned *band, unsigned *trim);
int nahvel_manual(struct nahvel_device *device, unsigned band, unsigned trim);
int nahvel_wait_lock(struct nahvel_device *device);
int nahvel_service(struct nahvel_device *device, int *cause);
const char *nahvel_result_name(int result);

#endif
