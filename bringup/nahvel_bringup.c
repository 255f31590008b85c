#include "nahvel_bringup.h"

/* BUS */

static int read_register(struct nahvel_device *device, uint32_t address, uint32_t *value)
{
    return device->read(device->context, address, value) ? NAHVEL_BUS_ERROR : NAHVEL_OK;
}

static int write_register(struct nahvel_device *device, uint32_t address, uint32_t value)
{
    return device->write(device->context, address, value) ? NAHVEL_BUS_ERROR : NAHVEL_OK;
}

static int read_status(struct nahvel_device *device)
{
    return read_register(device, NAHVEL_STATUS, &device->status);
}

static unsigned state_of(uint32_t status)
{
    return NAHVEL_FIELD(status, NAHVEL_STATUS_STATE_SHIFT);
}

static int usable(const struct nahvel_device *device)
{
    return device && device->read && device->write && device->poll_limit > 0;
}

/* WAITS */

static int wait_state(struct nahvel_device *device, unsigned state)
{
    uint32_t reads;
    int result;

    for (reads = 0; reads < device->poll_limit; reads++) {
        result = read_status(device);
        if (result != NAHVEL_OK)
            return result;
        if (state_of(device->status) == state)
            return NAHVEL_OK;
    }
    return NAHVEL_TIMEOUT;
}

/* STATUS shows the old lock for a few clocks after a restart, so wait until the restart has
   reached it before waiting for lock. */
static int restart(struct nahvel_device *device)
{
    uint32_t control, reads;
    unsigned state;
    int result;

    result = read_register(device, NAHVEL_CTRL, &control);
    if (result != NAHVEL_OK)
        return result;
    result = write_register(device, NAHVEL_CTRL, control | NAHVEL_CTRL_RESTART);
    if (result != NAHVEL_OK)
        return result;

    for (reads = 0; reads < device->poll_limit; reads++) {
        result = read_status(device);
        if (result != NAHVEL_OK)
            return result;
        state = state_of(device->status);
        if (!(device->status & NAHVEL_STATUS_LOCK) && state != NAHVEL_STATE_LOCKED
            && state != NAHVEL_STATE_FAILED)
            return NAHVEL_OK;
    }
    return NAHVEL_TIMEOUT;
}

int nahvel_wait_lock(struct nahvel_device *device)
{
    uint32_t reads;
    int result;

    if (!usable(device))
        return NAHVEL_BAD_ARGUMENT;

    for (reads = 0;; reads++) {
        if (reads == device->poll_limit)
            return NAHVEL_TIMEOUT;
        result = read_status(device);
        if (result != NAHVEL_OK)
            return result;
        if (state_of(device->status) == NAHVEL_STATE_FAILED || (device->status & NAHVEL_STATUS_CAL_FAIL))
            return NAHVEL_CAL_FAIL;
        if (device->status & NAHVEL_STATUS_LOCK)
            break;
    }

    /* Lock holds */
    for (reads = 0; reads < device->hold_reads; reads++) {
        result = read_status(device);
        if (result != NAHVEL_OK)
            return result;
        if (device->status & NAHVEL_STATUS_REF_LOST)
            return NAHVEL_REF_LOST;
        if ((device->status & NAHVEL_STATUS_LOST) || !(device->status & NAHVEL_STATUS_LOCK))
            return NAHVEL_LOST;
    }
    return NAHVEL_OK;
}

/* POWER-UP */

int nahvel_power_up(struct nahvel_device *device)
{
    uint32_t window;
    unsigned band;
    int result;

    if (!usable(device) || !device->settle || !device->first || !device->lock_cycles
        || device->tolerance > NAHVEL_WINDOW_TOLERANCE_MAX)
        return NAHVEL_BAD_ARGUMENT;
    if (device->trim_table)
        for (band = 0; band < NAHVEL_BANDS; band++)
            if (device->trim_table[band] > 15u)
                return NAHVEL_BAD_ARGUMENT;

    /* Sequencer off */
    result = write_register(device, NAHVEL_CTRL, 0);
    if (result == NAHVEL_OK)
        result = wait_state(device, NAHVEL_STATE_OFF);
    if (result != NAHVEL_OK)
        return result;

    /* Settings */
    window = (uint32_t)device->settle << NAHVEL_WINDOW_SETTLE_SHIFT
             | (uint32_t)device->first << NAHVEL_WINDOW_FIRST_SHIFT
             | (uint32_t)device->lock_cycles << NAHVEL_WINDOW_LOCK_SHIFT
             | (uint32_t)device->tolerance << NAHVEL_WINDOW_TOLERANCE_SHIFT;
    result = write_register(device, NAHVEL_WINDOW, window);
    for (band = 0; device->trim_table && band < NAHVEL_BANDS && result == NAHVEL_OK; band++)
        result = write_register(device, NAHVEL_TRIM(band), device->trim_table[band]);
    if (result == NAHVEL_OK)
        result = write_register(device, NAHVEL_STATUS, NAHVEL_STATUS_LOST);
    if (result != NAHVEL_OK)
        return result;

    /* Search and lock */
    result = write_register(device, NAHVEL_CTRL, NAHVEL_CTRL_ENABLE | NAHVEL_CTRL_IRQ_ENABLE);
    if (result != NAHVEL_OK)
        return result;
    return nahvel_wait_lock(device);
}

/* BAND AND TRIM */

int nahvel_band_trim(struct nahvel_device *device, unsigned *band, unsigned *trim)
{
    uint32_t control, entry;
    int result;

    if (!usable(device) || !band || !trim)
        return NAHVEL_BAD_ARGUMENT;
    result = read_status(device);
    if (result == NAHVEL_OK)
        result = read_register(device, NAHVEL_CTRL, &control);
    if (result != NAHVEL_OK)
        return result;
    *band = NAHVEL_FIELD(device->status, NAHVEL_STATUS_BAND_SHIFT);
    *trim = NAHVEL_FIELD(device->status, NAHVEL_STATUS_TRIM_SHIFT);

    if (control & NAHVEL_CTRL_MANUAL) {
        if (*band != NAHVEL_FIELD(control, NAHVEL_CTRL_BAND_SHIFT)
            || *trim != NAHVEL_FIELD(control, NAHVEL_CTRL_TRIM_SHIFT))
            return NAHVEL_MISMATCH;
        return NAHVEL_OK;
    }
    result = read_register(device, NAHVEL_TRIM(*band), &entry);
    if (result != NAHVEL_OK)
        return result;
    return *trim == (entry & 15u) ? NAHVEL_OK : NAHVEL_MISMATCH;
}

int nahvel_manual(struct nahvel_device *device, unsigned band, unsigned trim)
{
    uint32_t control;
    int result;

    if (!usable(device) || band > 15u || trim > 15u)
        return NAHVEL_BAD_ARGUMENT;
    control = NAHVEL_CTRL_ENABLE | NAHVEL_CTRL_IRQ_ENABLE | NAHVEL_CTRL_MANUAL
              | (uint32_t)band << NAHVEL_CTRL_BAND_SHIFT | (uint32_t)trim << NAHVEL_CTRL_TRIM_SHIFT;
    result = write_register(device, NAHVEL_CTRL, control);
    if (result == NAHVEL_OK)
        result = restart(device);
    if (result != NAHVEL_OK)
        return result;
    return nahvel_wait_lock(device);
}

/* RECOVERY */

int nahvel_service(struct nahvel_device *device, int *cause)
{
    uint32_t reads;
    int result;

    if (!usable(device) || !cause)
        return NAHVEL_BAD_ARGUMENT;
    *cause = NAHVEL_OK;
    result = read_status(device);
    if (result != NAHVEL_OK)
        return result;
    if (device->status & NAHVEL_STATUS_REF_LOST)
        *cause = NAHVEL_REF_LOST;
    else if (device->status & NAHVEL_STATUS_LOST)
        *cause = NAHVEL_LOST;
    else
        return NAHVEL_OK;

    /* Reference back */
    for (reads = 0; device->status & NAHVEL_STATUS_REF_LOST; reads++) {
        if (reads == device->poll_limit)
            return NAHVEL_REF_LOST;
        result = read_status(device);
        if (result != NAHVEL_OK)
            return result;
    }

    /* Clear, search again */
    result = write_register(device, NAHVEL_STATUS, NAHVEL_STATUS_LOST);
    if (result == NAHVEL_OK)
        result = restart(device);
    if (result != NAHVEL_OK)
        return result;
    return nahvel_wait_lock(device);
}

const char *nahvel_result_name(int result)
{
    switch (result) {
    case NAHVEL_OK:           return "ok";
    case NAHVEL_TIMEOUT:      return "timeout";
    case NAHVEL_CAL_FAIL:     return "cal_fail";
    case NAHVEL_LOST:         return "lost";
    case NAHVEL_REF_LOST:     return "ref_lost";
    case NAHVEL_MISMATCH:     return "mismatch";
    case NAHVEL_BUS_ERROR:    return "bus_error";
    case NAHVEL_BAD_ARGUMENT: return "bad_argument";
    default:                  return "unknown";
    }
}
