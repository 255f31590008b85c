# Nahvel: 3.2 GHz integer-N PLL on SKY130

Nahvel is the sampling clock of a high-speed data converter on a SKY130 mixed-signal chip. It
multiplies a 100 MHz reference by 32 to 3.2 GHz with a loop bandwidth near 1 MHz. The oscillator
is a complementary cross-coupled LC core with a 4-bit MIM bank and nfet_01v8 varactors. The
charge pump steers two always-on currents between the loop filter and an idle branch, and a
unity-gain buffer holds the idle branch at the filter's voltage, so no charge is shared when the
currents switch. That keeps the reference spur low. The control logic powers the blocks up in
turn, picks the band by counting the divided clock, sets the pump current of that band from a
trim table and watches for loss of lock. It is reached over APB, and a C driver brings it up.

The supply is 1.8 V within 5%, over -40 to 125 C. Every figure below names the run that made it
and says whether it comes from the phase-domain model, a schematic simulation or an extracted
layout.

## Block diagram

```
 ref 100 MHz -> PFD -up/upb/dn/dnb-> CP -vctrl-> LPF -vtune-> VCO =(coil)=> C2C (out) -> converter clock
                 ^                    ^                          | band[3:0]
                 | fdiv 100 MHz       | icp, trim[3:0], preset   +-> DIV2 (CML) -> C2C (div) -> TSPC /16 -+
                 +----------------------------------------------------------------------------------------+
 BIAS (beta multiplier with start-up) -> currents for every block, vmid, icp reference
 CTRL (SystemVerilog): sequencer, band search, pump trim, lock and loss of lock, APB registers
```

| Block | Cell | View |
|---|---|---|
| Phase-frequency detector, with a late flag | `nahvel_pfd` | xschem schematic, drawn in Magic |
| Buffered charge pump, 16 trim steps | `nahvel_cp` | xschem schematic, drawn in Magic |
| Third-order passive loop filter | `nahvel_lpf` | xschem schematic |
| LC oscillator, 4-bit bank | `nahvel_vco` | xschem schematic |
| Coil, 2 nH with Q = 10 at 3.2 GHz | `nahvel_coil` | pi model (the PDK has no inductor model) |
| CML divide-by-2 | `nahvel_div2` | xschem schematic |
| CML-to-CMOS buffer, used twice | `nahvel_c2c` | xschem schematic |
| TSPC divide-by-16 | `nahvel_tspc16` | xschem schematic |
| Beta-multiplier bias with start-up | `nahvel_bias` | xschem schematic |
| Top level | `nahvel_pll` | hand-written SPICE, `spice/nahvel_pll.spice` |
| Control logic | `nahvel_ctrl` | SystemVerilog, placed and routed on sky130_fd_sc_hd |

## Ports

### Analog macro (`nahvel_pll`)

| Port | Direction | Description |
|---|---|---|
| vdd_bias, vdd_pfd, vdd_cp, vdd_vco, vdd_div, vdd_out | supply | 1.8 V supplies of the bias, detector, pump, oscillator, feedback divider (DIV2, its buffer and the TSPC divider) and output buffer |
| vss | ground | Common ground and substrate |
| ref | input | 100 MHz reference, CMOS levels, driven by a kit inverter of inv_4 strength or stronger; the static phase error rows hold for that drive |
| fdiv | output | Divided clock, 100 MHz in lock, to the control logic |
| clk_out | output | 3.2 GHz CMOS clock to the converter |
| vtune | analog | Oscillator tuning voltage, for test only |
| late | output | High when up or dn is still high four kit delay cells (dlygate4sd3) after its edge, sampled on the delayed reference edge |
| b0 to b3 | input | Bank code, from `band[3:0]` |
| trim0 to trim3 | input | Pump trim, from `trim[3:0]` |
| en_bias, en_vco, en_cp, en_pfd | input | Block enables, from the control logic |
| preset | input | Holds vtune at vmid and shorts the oscillator's tail filter during the search |
| div_rstn | input | Active-low reset of the divide-by-16 |

### Control logic (`nahvel_ctrl`)

| Port | Direction | Description |
|---|---|---|
| pclk, presetn | input | APB clock and active-low reset |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | input | APB request |
| prdata[31:0], pready, pslverr | output | APB response; pready is always high |
| ref_clk | input | Reference, 100 MHz |
| fdiv | input | Divided clock |
| late | input | Late flag of the detector |
| band[3:0], trim[3:0] | output | Bank code and pump trim |
| preset, en_bias, en_vco, en_cp, en_pfd, div_rstn | output | Controls of the analog macro |
| lock | output | Lock, as in STATUS |
| irq | output | Sticky loss of lock, when enabled |

## Operating sequence

After presetn is released the sequencer enables the bias, waits 64 reference cycles, then
enables the oscillator and releases the divider. The band search runs a binary search from the
MSB. For each trial code preset holds vtune at vmid through the pump's buffer and shorts the
oscillator's tail filter, and the logic waits 32 reference cycles (128 before the first trial).
It then counts both edges of fdiv over 128 reference cycles, so the target is 256 counts and one
count is 12.5 MHz. A count above the target keeps the trial bit set. A fifth trial counts the
neighbouring code on the other side of the target, and the nearer of the two is kept.

The trim entry of the chosen band then sets the pump current. The divider and the detector are
held in reset and released together with preset on one reference edge, so the loop closes with
an error of about 1 ns. Lock is declared after 64 consecutive reference cycles without late. It
is lost after 4 late flags within 16 cycles, after a count window in which the rising-edge count
is not 128, or when the reference stops for 16 fdiv cycles. The sequencer searches again once the
reference is back. If the search ends at code 0 or 15 and that code's own count is still more
than the tolerance from target, cal_fail is raised and the sequencer stops.

Settings cross into the reference domain through two flops and are taken only when two
successive samples agree. A restart written in the same word as a new manual band and trim
searches on the new values.

## Register map

APB, pclk domain, 32-bit words at byte addresses, no wait states. A read or write of an unused
address returns pslverr.

| Address | Register | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | enable | 0 | 1 | RW | Runs the sequencer; low turns off every block but the two CML-to-CMOS buffers, which have no enable and stay biased |
| | | restart | 1 | 0 | W | Writing 1 starts the band search again; reads 0 |
| | | manual | 2 | 0 | RW | Skips the search and closes the loop on the manual band and trim |
| | | irq_enable | 3 | 1 | RW | Lets the sticky loss of lock drive irq |
| | | band | 7:4 | 0 | RW | Manual band |
| | | trim | 11:8 | 0 | RW | Manual pump trim |
| 0x04 | STATUS | lock | 0 | 0 | RO | Lock, as on the lock pin |
| | | lost | 1 | 0 | W1C | Sticky loss of lock (late flags, a count off target or a lost reference) |
| | | ref_lost | 2 | 0 | RO | The reference has been missing for 16 fdiv cycles |
| | | cal_fail | 3 | 0 | RO | The search ended at code 0 or 15 more than the tolerance from target |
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

## Bring-up driver

`bringup/nahvel_bringup.c` is C99 with no allocation and no library calls, for the SoC's CPU.
It reaches the registers only through a read and a write function that the caller puts in
`struct nahvel_device`, with a context pointer, the WINDOW settings, an optional trim table and
poll limits counted in STATUS reads. Every function returns one code of `enum nahvel_result`
(ok, timeout, cal_fail, lost, ref_lost, mismatch, bus_error, bad_argument).

| Function | What it does |
|---|---|
| `nahvel_power_up` | Writes WINDOW and the trim table, enables the sequencer with irq_enable and waits for lock, cal_fail or the poll limit |
| `nahvel_band_trim` | Reads the band and trim in use and checks the trim against the band's TRIM entry |
| `nahvel_manual` | Closes the loop on a given band and trim |
| `nahvel_wait_lock` | Waits for lock and checks that it holds over a number of reads |
| `nahvel_service` | After a loss, waits for the reference, clears lost, restarts the search and waits for lock |

An unreachable target returns cal_fail. The driver is compiled with gcc (`make bringup`) and run
through ctypes from cocotb on Icarus around the RTL and the phase-domain model of the analog
loop (`tests/logic/test_bringup.py`), whose cases count in the logic bench.

<!-- BEGIN generated by scripts/datasheet.py -->

Every figure of the tables below comes from the clean-clone CI run at commit a17498c: `signoff run signoff/nahvel.toml` and `signoff run signoff/nahvel_pfdcp.toml`. A bold figure misses its limit. Every such row but the stretch rows stands in `signoff/pending` with its reason and best figure. This part of the datasheet is written by `scripts/datasheet.py` from that run's folders.

## Specification rows

| Row | Limit | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|---|
| bank_low | at most 3200 MHz | 2907 | 2796 | 2995 | `vco` | schematic |
| bank_high | at least 3200 MHz | 3629 | 3560 | 3672 | `vco` | schematic |
| band_overlap | at least 30 % | 77.71 | 73.16 | 81.39 | `vco` | schematic |
| startup_margin | at least 2.5 |  | 3.296 |  | `vco_startup` | schematic |
| reference_spur | at most -42 dBc | -104.6 | -103.2 | -98.38 | `pfdcp` | schematic; detector and pump extracted |
| static_phase_error | -30 to 30 ps | -5.74 | 14.58 | 10.29 | `pfdcp` | schematic; detector and pump extracted |
| static_phase_error_mismatch (8 seeds a corner), pending | -30 to 30 ps | -8.8 to 26.44 | **-10.83 to 43.88** | 5.22 to 20.17 | `pfdcp` | schematic; detector and pump extracted |
| bandwidth_min | at least 0.7 MHz | 0.7362 | 0.8697 | 0.9564 | `model` | model, fed by block runs at the corner |
| bandwidth_max | at most 1.4 MHz | 1.239 | 1.089 | 1.284 | `model` | model, fed by block runs at the corner |
| phase_margin | at least 55 deg | 59.23 | 58.86 | 59.74 | `model` | model, fed by block runs at the corner |
| lock_time | at most 25 us | 11.46 | 12.56 | 10.96 | `model` | model, fed by block runs at the corner |
| jitter | at most 1.5 ps | 0.7194 |  |  | `model` | model, fed by block runs at the corner |
| model_agreement | at most 20 % | 2.61 | 4.06 | 4.04 | `agreement` | model against the loop deck |
| lock_tt | at least 1 | 1 |  |  | `loop_settle` | schematic; detector and pump extracted |
| lock | at least 1 | 1 | 1 | 1 | `loop_settle` | schematic; detector and pump extracted |
| lock_transistors_tt | at least 1 | 1 |  |  | `loop_tran` | schematic; detector and pump extracted |
| lock_transistors | at least 1 | 1 | 1 | 1 | `loop_tran` | schematic; detector and pump extracted |
| power | at most 40 mW | 13.68 |  |  | `loop_tran` | schematic; detector and pump extracted |
| logic_bench | at most 0 | 0 |  |  | `logic` | RTL in Icarus around the model |
| logic_reset | at most 0 | 0 |  |  | `logic` | RTL in Icarus around the model |
| logic_slack | at least 0 ns | 0.1048 |  |  | `flow` | routed layout of the logic |
| logic_route | at most 0 | 0 |  |  | `flow` | routed layout of the logic |

bandwidth_min and bandwidth_max are the open-loop unity-gain frequency, at each held code's lock voltage and trim. The closed-loop -3 dB frequency of the same loop is higher.

## Stretch rows

Stretch rows are printed and gate nothing.

| Row | Limit | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|---|
| jitter_stretch | at most 1.2 ps | 0.7194 |  |  | `model` | model, fed by block runs at the corner |
| supply_jitter_stretch | at most 5 ps | **64.94** | **164.4** | **53.95** | `model` | model, fed by block runs at the corner |

## Design rows of the project

Each comes from a design-review finding or a block's own bench.

| Row | Limit | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|---|
| kvco_lock_min, pending | at least 150 MHz/V | **145.2** | **131** | 180.5 | `vco` | schematic |
| kvco_lock_max | at most 240 MHz/V | 225.5 | 232.5 | 223.3 | `vco` | schematic |
| pushing, pending | at most 5 MHz/V | **100.8** | **244.9** | **79.26** | `vco` | schematic |
| band_width | at least 2.5 | 4.133 | 3.42 | 4.954 | `vco` | schematic |
| div2_ratio | 2 | 2 | 2 | 2 | `div2` | schematic |
| tspc16_ratio | 16 | 16 | 16 | 16 | `tspc16` | schematic; detector and pump extracted |
| converter_clock | at most 0 | 0 | 0 | 0 | `c2c` | schematic |
| bias_startup | at least 1 | 1 | 1 | 1 | `bias` | schematic |
| bias_startup_fast | at least 1 | 1 | 1 | 1 | `bias` | schematic |
| drift_lock_min, pending | at least 0.45 V |  | **-0.476** | **-0.2059** | `drift` | schematic |
| drift_lock_max, pending | at most 1.25 V |  | **2.446** | **2.831** | `drift` | schematic |
| dead_zone | at least 0.8 | 1.158 | 1.215 | 1.298 | `pfdcp` | schematic; detector and pump extracted |

## Drawn detector and pump

| Row | Limit | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|---|
| pfd_overlap_drawn | at most 0.6 ns | 0.2054 | 0.2586 | 0.1535 | `pfd` | extracted layout |
| pump_mismatch_drawn | at most 2 % | 0.3116 | 0.6358 | 0.2736 | `cp` | extracted layout |
| late_lead | at least 1 | 1 | 1 | 1 | `pfd` | extracted layout |
| late_lag | at least 1 | 1 | 1 | 1 | `pfd` | extracted layout |
| late_zero | at most 0 | 0 | 0 | 0 | `pfd` | extracted layout |
| pfd_overlap_tt | at most 0.35 ns | 0.2054 |  |  | `pfd` | extracted layout |
| pfd_overlap | at most 0.6 ns | 0.2054 | 0.2586 | 0.1535 | `pfd` | extracted layout |
| pfd_reset_pulse | at least 0.66 ns | 1.446 | 1.777 | 1.064 | `pfd` | extracted layout |
| pfd_extra_pulses | at most 0 | 0 | 0 | 0 | `pfd` | extracted layout |
| preset_settle | at most 1280 ns | 88.26 | 93.37 | 472.6 | `cp` | extracted layout |
| idle_offset | at most 3 mV | 0.07288 | 0.1847 | 0.04823 | `cp` | extracted layout |

## Power by block

Supply power of each pin of the macro over ten reference cycles in lock, every block on transistors (`loop_tran` at tt, schematic with the detector and pump extracted).

| Block | Supply | Power (mW) |
|---|---|---|
| Bias | vdd_bias | 0.54 |
| Detector | vdd_pfd | 0.35 |
| Charge pump | vdd_cp | 0.84 |
| Oscillator | vdd_vco | 6.29 |
| Feedback divider (DIV2, buffer, TSPC) | vdd_div | 3.12 |
| Output buffer and its load | vdd_out | 2.54 |
| Total | | 13.68 |

## Random jitter and phase noise

The jitter is an estimate from `.noise` and the oscillator's impulse sensitivity function (`model` at tt: the oscillator's schematic at its lock code and voltage, the pump and filter at the lock point, the divider's and detector's edges, and the assumed crystal), shaped by the loop and integrated from 10 kHz to 50 MHz. It is not the jitter of a noiseless run.

| Source | Jitter (ps rms) |
|---|---|
| Oscillator | 0.668 |
| Charge pump | 0.143 |
| Loop filter | 0.198 |
| Reference (assumed crystal) | 0.063 |
| Detector | 0.086 |
| Divider | 0.006 |
| Total | 0.719 |

Phase noise at the output: -100.4 dBc/Hz at 100 kHz, -104.4 dBc/Hz at 1 MHz, -132.1 dBc/Hz at 10 MHz.

![phase noise by source](phase_noise_tt.png)

## Control logic

`nahvel_ctrl` through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow`), timed at the slow and fast corners with a 5% derate, and its self-checking bench (`logic`).

| Figure | Value |
|---|---|
| Worst setup or hold slack, slow and fast | 0.1048 ns |
| Routing, DRC and antenna violations | 0 |
| Standard cells | 2938 |
| Core area | 81,979 um2 |
| Failed checks of the logic bench | 0 |
| Checks of the logic bench | 43 |
| Unknown outputs after reset | 0 |

<!-- END generated by scripts/datasheet.py -->

## Plots

The tuning curves of every bank code at tt come from the vco bench on the oscillator's schematic,
through `scripts/tuning_cases.py` (the cases in `tests/cases/tuning_tt.json`, run at commit
8ab8684). The lock transient is the `loop_settle` run at tt of the clean-clone CI run at commit a17498c, with the detector and pump
extracted and a behavioural oscillator and divider fitted at that corner. The layout is the
drawn detector (left) and pump.

![tuning curves of every code](tuning_bank_tt.png)

![lock transient at tt](lock_transient_tt.png)

![layout of the detector and the pump](layout_pfdcp.png)

## Assumptions

- The reference is a crystal oscillator with -140 dBc/Hz at 10 kHz, falling at 20 dB a decade to
  a floor of -155 dBc/Hz. It is the only noise figure that the estimate does not simulate.
- ref is driven by a kit inverter of inv_4 strength or stronger. Every bench that simulates the
  detector drives it from a 50 Ohm source through an inv_2 and an inv_4. The detector's input
  does not switch at half supply, so a slower edge moves the balance, and the static phase error
  rows hold for that drive.
- The converter's clock input is a sky130_fd_sc_hd__clkinv_16 with 100 fF of wire, in every bench
  that loads clk_out.
- The coil is a pi model (2 nH differential, series resistance for Q = 10 at 3.2 GHz, 50 fF to
  ground at each end) outside every drawn cell.
- Wire loads of the top level are estimates (about 0.1 fF per um of metal 2), except inside the
  drawn detector and pump, which are extracted.

## Deviations

- The specification names an accumulation varactor. The nfet_01v8's body is the substrate, so
  no accumulation device can be made from it, and the varactor works in inversion. Its gate is
  AC-coupled to the tank and biased from a replica of the threshold.
- The oscillator's frequency follows its amplitude, and the amplitude follows the supply and the
  tail current. This makes the supply pushing and the drift over temperature large, as the rows
  below show, and it is why the tail's gate is filtered against the bias cell's flicker.
- The static phase error is read with each vtune point run from its own operating point, so the
  pump has settled. Its nominal rises toward the top of the vtune window, where the steering
  switches' PMOS halves carry the current, and is most positive at 1.25 V (the table). How long
  both branches conduct at each switching, set by the drivers' middle stages, trades the low end
  of the window against the top (doc/failures.md). The up cascode runs short of headroom at 1.25
  V with a 1.71 V supply and trim 15, where the up current falls about 7% below the down current
  (hand run at ss and -40 C). The mismatch seeds spread widest at the top of the window too: in the
  clean-clone CI run at a17498c one of the eight seeds at slow read 43.88 ps at 1.25 V (extracted
  detector and pump), and static_phase_error_mismatch stands in signoff/pending.