# Nahvel

Nahvel is a 3.2 GHz integer-N charge-pump PLL on SKY130, the sampling clock of a high-speed
data converter. A 100 MHz reference and a divide ratio of 32 give 3.2 GHz with a loop bandwidth
near 1 MHz. The oscillator is a complementary cross-coupled LC core with nfet_01v8 varactors and a
4-bit MIM bank. The pump steers two always-on currents between the loop filter and an idle branch,
and a unity-gain buffer holds the idle branch at the filter voltage, so no charge is shared when
the currents switch. The supply is 1.8 V within 5%, over -40 to 125 C.

```
 ref 100 MHz -> PFD -up/upb/dn/dnb-> CP -vctrl-> LPF -vtune-> VCO =(coil)=> C2C (out) -> converter clock
                 ^                    ^                          | band[3:0]
                 | fdiv 100 MHz       | icp, trim[3:0], preset   +-> DIV2 (CML) -> C2C (div) -> TSPC /16 -+
                 +----------------------------------------------------------------------------------------+
 BIAS (beta multiplier with start-up) -> currents for every block, vmid, icp reference
```

Every block is a transistor-level xschem schematic on the SKY130 PDK. The coil is a pi model
(2 nH, Q = 10 at 3.2 GHz) because the PDK has no inductor model. Nothing is drawn yet, and the
control logic, the phase-domain model and the bring-up code are not written yet. In this first loop
the band and the pump trim are held at preset levels (band 6, trim 0) by a kit tie cell.

## Results

Every figure below comes from the schematics (no layout is drawn yet), in the `signoff run
signoff/nahvel.toml` that `.ci/run` makes. The bench that printed it is named in the last column.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| bank_low (MHz) | at most 3200 | 2840.2 | 2722.1 | 2918.3 | `vco` |
| bank_high (MHz) | at least 3200 | 3565.8 | 3496.3 | 3598.3 | `vco` |
| band_overlap (%) | at least 30 | 81.3 | 79.9 | 83.4 | `vco` |
| startup_margin | at least 2.5, slow | | 3.06 | | `vco_startup` |
| lock_tt, lock | 1 | 1 | 0 (pending) | 1 | `loop_settle` |
| lock_transistors_tt, lock_transistors | 1 | 1 | no lock voltage (pending) | 1 | `loop_tran` |
| power (mW) | at most 40, tt | 13.14 | | | `loop_tran` |

At slow the preset band 6 tops out at 3192 MHz, so neither loop bench can lock there until the
band search of the control logic picks the band. The other rows of the specification (reference
spur, static phase error, the model's bandwidth, phase margin, lock time and jitter, the model's
agreement, and the logic) wait for parts that are not built yet and stand in `signoff/pending`.

| Loop figure at tt | Value | Bench |
|---|---|---|
| Settling from a 1.00 ns error to within 50 ps | 1.61 us | `loop_settle` |
| Final edge error, vtune drift over the last 20 cycles | -10.7 ps, 0.09 mV | `loop_settle` |
| Oscillator at vmid, gain at vmid (fitted at the preset band) | 3217.1 MHz, 377 MHz/V | `loop_settle` |
| Time points of the 3 us settling run | 66,828 | `loop_settle` |
| Divider error over ten cycles from a 50 ps start, net up time a cycle | 50.5 to 97.7 ps, 136.9 ps | `loop_tran` |
| Oscillator periods a reference cycle at the converter's clock pin | 32 in every cycle | `loop_tran` |

The project adds its own rows for the block benches, each held at every corner.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| late_lead, late_lag (divider 3 ns ahead or behind) | 1 | 1, 1 | 1, 1 | 1, 1 | `pfd` |
| late_zero | 0 | 0 | 0 | 0 | `pfd` |
| pfd_overlap_tt, pfd_overlap (ns) | 0.35 at tt, 0.6 | 0.326 | 0.461 | 0.242 | `pfd` |
| preset_settle (ns) | at most 1280 | 98.8 | 102.5 | 84.9 | `cp` |
| div2_ratio, tspc16_ratio | 2, 16 | 2, 16 | 2, 16 | 2, 16 | `div2`, `tspc16` |
| converter_clock (periods missed) | 0 | 0 | 0 | 0 | `c2c` |
| bias_startup, bias_startup_fast | 1 | 1, 1 | 1, 1 | 1, 1 | `bias` |

The plots in `doc/` come from the `loop_settle` run at tt: the lock transient
(`doc/lock_transient_tt.png`) and the oscillator's tuning curve at the preset band with vtune held
by a source (`doc/tuning_preset_tt.png`).

![lock transient](doc/lock_transient_tt.png)

## Registers

The control logic `nahvel_ctrl` holds its registers on APB (pclk domain, 32-bit words, byte
addresses, no wait states). A read or write of an unused address returns pslverr. Settings cross
into the reference domain through two flops and are taken only when two successive samples agree,
so they should be changed while the sequencer is off or followed by a restart.

| Address | Register | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | enable | 0 | 1 | RW | Runs the sequencer; low turns every block off |
| | | restart | 1 | 0 | W | Writing 1 starts the band search again; reads 0 |
| | | manual | 2 | 0 | RW | Skips the search and closes the loop on the manual band and trim |
| | | irq_enable | 3 | 1 | RW | Lets the sticky loss of lock drive irq |
| | | band | 7:4 | 0 | RW | Manual band |
| | | trim | 11:8 | 0 | RW | Manual pump trim |
| 0x04 | STATUS | lock | 0 | 0 | RO | Lock, as on the lock pin |
| | | lost | 1 | 0 | W1C | Sticky loss of lock (late flags, a count off target or a lost reference) |
| | | ref_lost | 2 | 0 | RO | The reference has been missing for 16 fdiv cycles |
| | | cal_fail | 3 | 0 | RO | The search ended at code 0 or 15 more than one band from target |
| | | band | 7:4 | 8 | RO | Band driven to the oscillator |
| | | trim | 11:8 | 0 | RO | Trim driven to the pump |
| | | state | 15:12 | 0 | RO | Sequencer state: 0 off, 1 bias, 2 oscillator, 3 wait, 4 count, 5 decide, 6 hold, 7 locking, 8 locked, 9 failed |
| 0x08 | COUNT | count | 10:0 | 0 | RO | Both fdiv edges over the last window of 128 reference cycles (target 256) |
| | | rising | 25:16 | 0 | RO | Rising fdiv edges over the last window (128 in lock) |
| 0x0C | WINDOW | settle | 7:0 | 32 | RW | Reference cycles of preset before each count after the first |
| | | first | 15:8 | 128 | RW | Reference cycles of preset before the first count, while C1 charges |
| | | lock_cycles | 23:16 | 64 | RW | Consecutive cycles without late that declare lock |
| | | tolerance | 28:24 | 4 | RW | Counts from target that code 0 or 15 may miss by before cal_fail |
| 0x40 + 4i | TRIM i | trim | 3:0 | table | RW | Pump trim of band i (i = 0 to 15), reset from `rtl/nahvel_trim_table.svh` |

## Set-up and the two commands

Both commands set up a fresh machine themselves (a Python venv in `build/` with pinned NumPy,
SciPy, matplotlib and pytest, and the xschem netlists of every cell).

| Command | What it does |
|---|---|
| `make loop` | The main job: the settling run of the loop at the typical corner (`signoff sim signoff/nahvel.toml loop_settle --corner tt`). |
| `make ci` | The tests: pytest on the measurement code, then `signoff run signoff/nahvel.toml` at every corner. `.ci/run` calls it. |

`make behavioural` runs the loop on behavioural blocks (no PDK) to check the pump and filter
values, and `make plots` redraws the two plots in `doc/` from the run that `make loop` leaves.

The project needs the `signoff` command, which judges the benches against the locked limits in
`signoff/nahvel.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed only items that stand in `signoff/pending`, each with its reason. The
project also needs ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | One schematic a leaf cell, with the reason for each size beside its device |
| `spice/nahvel_pll.spice` | Hand-written top level with the coil and estimated wire loads |
| `benches/` | Block testbenches (ngspice decks) and the two loop benches (Python commands) |
| `nahvel/` | Measurement and deck code used by the loop benches |
| `scripts/` | The plots and a linear check of the loop values |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures and plots |
