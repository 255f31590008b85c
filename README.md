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

Every analog block is a transistor-level xschem schematic on the SKY130 PDK. The coil is a pi model
(2 nH, Q = 10 at 3.2 GHz) because the PDK has no inductor model. Each varactor is an nfet_01v8
whose gate is AC-coupled to the tank and biased from vref, a stack of a level device and a
one-finger replica of the varactor, so that its C-V transition follows the threshold. The
nfet_01v8's body is the substrate, so the varactor works in inversion: the specification names an
accumulation varactor, and no accumulation device can be made from an nfet_01v8. The control logic
`nahvel_ctrl` (SystemVerilog) powers the blocks up in turn, picks the band by a binary search on
counts of the divided clock, sets the pump trim of that band from a table that the phase-domain
model derives, and judges lock on the detector's late flag. The detector and the pump are drawn
in Magic (`layout/`), and every bench simulates them from their extraction. The noise estimate,
the logic's flow and the bring-up code are not written yet.

## Results

Every figure of this section comes from one clean-clone `.ci/run` with an empty HOME, at commit
094b0f1: `signoff run signoff/nahvel.toml` and `signoff run signoff/nahvel_pfdcp.toml`. In every
bench of `signoff/nahvel.toml` the detector and the pump are simulated from their extracted
layout and the other blocks from their schematics (signoff reports such a row as "met on the
schematic", since some of its cells are schematics); the rows of `signoff/nahvel_pfdcp.toml` run
on the extracted cells alone. The `model` figures come from the phase-domain model fed with block
simulations at that corner, and the `logic` figures from Icarus around the RTL and a plant. The
run ended SIGNOFF OPEN for `signoff/nahvel.toml` (every failed item stands in `signoff/pending`)
and SIGNOFF PASS for `signoff/nahvel_pfdcp.toml`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| bank_low (MHz) | at most 3200 | 2905.0 | 2794.3 | 2993.1 | `vco` |
| bank_high (MHz) | at least 3200 | 3628.1 | 3558.9 | 3671.7 | `vco` |
| band_overlap (%) | at least 30 | 77.7 | 73.1 | 81.3 | `vco` |
| startup_margin | at least 2.5, slow | | 3.30 | | `vco_startup` |
| reference_spur (dBc), drawn detector and pump | at most -42 | -92.9 | -92.5 | -98.4 | `pfdcp` |
| static_phase_error (ps), drawn detector and pump | within 30 | 19.5 | 18.4 | -17.2 | `pfdcp` |
| static_phase_error_mismatch (ps, eight seeds a corner) | within 30 | **-78.5 to 79.9** | **-105.3 to 132.0** | **-87.9 to 39.0** | `pfdcp` |
| bandwidth_min (MHz) | at least 0.7 | 0.966 | 0.713 | 1.038 | `model` |
| bandwidth_max (MHz) | at most 1.4 | 1.267 | 1.035 | 1.204 | `model` |
| phase_margin (deg) | at least 55 | 56.63 | 56.17 | 57.91 | `model` |
| lock_time (us) | at most 25 | 11.32 | 12.44 | 10.72 | `model` |
| supply_jitter_stretch (ps pp, stretch) | at most 5 | **58.8** | **163.6** | **50.1** | `model` |
| model_agreement (%) | at most 20 | 6.70 | 5.58 | 16.24 | `agreement` |
| lock_tt, lock | 1 | 1 | 1 | 1 | `loop_settle` |
| lock_transistors_tt, lock_transistors | 1 | 1 | 1 | 1 | `loop_tran` |
| power (mW) | at most 40, tt | 13.41 | | | `loop_tran` |
| logic_bench (failed checks), logic_reset (unknown outputs) | 0, 0 | 0, 0 | | | `logic` |

Rows in bold are missed and stand in `signoff/pending`. The random jitter estimate and the
logic's flow wait for parts that are not built yet. The supply-jitter stretch row is missed by
far, because the oscillator's pushing is (see below). The static phase error is met on the drawn
cells at every corner, but with mismatch the balance moves by up to about 130 ps: each seed moves
it the same way at all three vtune points, and the cause is not analysed yet.

The project's own rows on the oscillator, with the review finding each one carries:

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| kvco_lock_min (MHz/V, F2, F10) | at least 150 | 183.8 | **129.9** | 178.4 | `vco` |
| kvco_lock_max (MHz/V, F2, F10) | at most 240 | 226.7 | 232.7 | 225.2 | `vco` |
| pushing (MHz/V, F3, F11) | at most 5 | **95.7** | **235.5** | **76.1** | `vco` |
| band_width (steps, F12) | at least 2.5 | 4.12 | 3.42 | 4.94 | `vco` |
| drift_lock_min, drift_lock_max (V, F12) | 0.45 to 1.25 | | **-0.33, 2.47** | **-0.20, 2.82** | `drift` |

Three rows in bold are missed and stand in `signoff/pending`, each with its attempts in
`doc/failures.md`. Pushing stays near K_VCO's own order because the tank's common mode, the
oscillator's bias current and vref's mirror all still follow vdd. The oscillator also slows by
about 7% from -40 to 125 C at a fixed vtune, far more than the varactor's threshold explains, so
a band chosen at one end of the temperature range cannot reach 3.2 GHz at the other (the drift
voltages beyond the window are extrapolated from the band's curve). The least gain at slow falls
where code 7 locks near the top of the window.

| Loop figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Band the search picks, its trim entry | 8, 3 | 5, 3 | 11, 3 | `loop_settle` |
| Oscillator at vmid and gain there (fitted at that band) | 3209.6 MHz, 217.3 MHz/V | 3223.8 MHz, 225.7 MHz/V | 3201.5 MHz, 212.6 MHz/V | `loop_settle` |
| Varactor load on vtune at vmid (pF) | 0.645 | 0.733 | 0.494 | `loop_settle` |
| Settling from a 1 ns error at vmid to within 50 ps (us), length of the run (us) | 1.48, 2.15 | 2.78, 3.32 | 0.55, 1.52 | `loop_settle` |
| Worst edge error over the last 20 cycles (ps), vtune drift over them (mV) | -12.1, 0.81 | -30.8, 0.13 | -27.9, 0.29 | `loop_settle` |
| Pump balance at the lock voltage, vctrl held (ps) | 8.0 | -1.1 | -1.5 | `pfdcp` |
| Oscillator periods a reference cycle at the converter's clock pin | 32 in every cycle | 32 in every cycle | 32 in every cycle | `loop_tran` |
| Walk of the divided edge with the pump idle, ten cycles (ps) | 2.37 | -6.83 | 1.11 | `loop_tran` |
| Correction against the idle run from a 50 ps late start (ps) | -27.77 | -20.61 | -45.75 | `loop_tran` |
| Lock time of the logic bench and of the model for its plant (us) | 11.47, 11.33 | 11.85, 11.72 | 10.82, 11.13 | `logic` |
| Closed loop -3 dB frequency, least and greatest over the codes (MHz) | 1.55, 2.12 | 1.11, 1.74 | 1.67, 1.92 | `model` |

The settling runs end while the edge error still creeps towards the pump's balance (over the last
20 cycles by 0.06, 0.44 and 0.26 ps a cycle at tt, slow and fast), so their last errors are not the
static phase error; the `pfdcp` bench reads that with vctrl held. In the schematic CI run at
commit a45276e the vco bench read 3208.3 MHz and 213.8 MHz/V at code 8 and vmid at tt, and
loop_settle's own tuning runs at the same code read 3209.6 MHz and 217.3 MHz/V (as they do in
this run), 0.04% and 1.6% apart (one method for every bench: vtune through the loop filter, 10 ns
runs at a 6.25 ps step read over the last 4 ns). In hand runs on the schematic (doc/failures.md)
the gain of a 10 ns run read up to 7.6% above that of a 50 ns run, because each varactor's gate
node settles through its bias resistor over about 90 ns.

The project adds its own rows for the block benches, each held at every corner.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| late_lead, late_lag (divider 3 ns ahead or behind) | 1 | 1, 1 | 1, 1 | 1, 1 | `pfd` |
| late_zero | 0 | 0 | 0 | 0 | `pfd` |
| pfd_overlap_tt, pfd_overlap (ns), drawn | 0.35 at tt, 0.6 | 0.312 | 0.469 | 0.197 | `pfd` |
| pfd_reset_pulse (ns), drawn | at least 0.66 | 1.048 | 1.111 | 0.784 | `pfd` |
| dead_zone (slope near zero over slope at 200 ps), drawn | at least 0.8 | 1.18 | 1.01 | 1.49 | `pfdcp` |
| preset_settle (ns), drawn | at most 1280 | 121.8 | 128.3 | 107.5 | `cp` |
| div2_ratio, tspc16_ratio | 2, 16 | 2, 16 | 2, 16 | 2, 16 | `div2`, `tspc16` |
| converter_clock (periods missed) | 0 | 0 | 0 | 0 | `c2c` |
| bias_startup, bias_startup_fast | 1 | 1, 1 | 1, 1 | 1, 1 | `bias` |

### Drawn detector and pump

The detector and the pump are drawn in Magic from the kit's device generators and standard cells,
every wire placed by its script. The pump's up and down sources are unit arrays placed
point-symmetrically with dummies at their ends, each unit's cascode beside it, and its steering
pairs and the buffer's input pairs are interdigitated with dummies. Kit gates beside the
detector's lines drive the steering switches make-before-break: a nor2_4 with tied inputs on each
PMOS gate and a nand2_4 on each NMOS gate, so that one switch of a pair always conducts and the
up current never stalls into up_common (design review F15). The detector's reset is held for a
kit delay cell's time by an o21ai, since the kit flop's master latch outlasted the reset pulse
(F16). The detector's two output drivers are mirrored halves, and up/upb and dn/dnb leave it as
matched pairs on metal4.

![layout of the detector (left) and the pump](doc/layout_pfdcp.png)

Figures of `signoff run signoff/nahvel_pfdcp.toml` in the same CI run (drawn cells, extracted):

| Cell | Size (um) | Area (um2) | Wiring (fF) | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|---|
| nahvel_pfd | 63.7 x 17.9 | 1,137 | 326.2 | clean | matched |
| nahvel_cp | 265.4 x 325.0 | 86,260 | 6,056 | clean | matched |

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| pfd_overlap_drawn (ns), detector alone | at most 0.6 | 0.312 | 0.469 | 0.197 | `pfd` |
| pump_mismatch_drawn (%), pump alone | at most 2 | 0.261 | 0.310 | 0.313 | `cp` |

Four planted faults exist and all four are caught in that run: C1 of the loop filter drawn with 2
units instead of 20 (`tests/faults/lpf_c1_units.patch`, row phase_margin), a band search that
keeps its trial bit on the wrong sense of the count (`tests/faults/search_sense.patch`, row
logic_bench), an idle buffer that senses vmid instead of vctrl in the pump's schematic and layout
(`tests/faults/cp_idle_sense.patch`, row static_phase_error, 1339 ps at tt in a build/dev run),
and a via left out under the detector's complementary outputs
(`tests/faults/pfd_layout_slip.patch`, LVS in `signoff/nahvel_pfdcp.toml`).

The lock transient of `loop_settle` at tt (`doc/lock_transient_tt.png`) and the tuning curve of
its band (`doc/tuning_preset_tt.png`) were drawn by `scripts/plots.py` from that CI run's
loop_settle folder at tt; the tuning curves of every bank code at tt (`doc/tuning_bank_tt.png`)
come from the vco bench through `scripts/tuning_cases.py`, on the oscillator's schematic.

![lock transient](doc/lock_transient_tt.png)

![tuning curves of every code](doc/tuning_bank_tt.png)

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
SciPy, matplotlib, pytest and cocotb, and the xschem netlists of every cell).

| Command | What it does |
|---|---|
| `make loop` | The main job: the settling run of the loop at the typical corner (`signoff sim signoff/nahvel.toml loop_settle --corner tt`). |
| `make ci` | The tests: pytest on the measurement and model code, then `signoff run` on both configurations at once: `signoff/nahvel.toml` (every row, at every corner) and `signoff/nahvel_pfdcp.toml` (the drawn detector and pump: DRC, LVS, extraction and their rows). `.ci/run` calls it. |

`make layout` draws the detector and the pump in Magic (`layout/nahvel_pfd.tcl`,
`layout/nahvel_cp.tcl`) into `build/layout/`, and extracts each into `build/pex/` with
`layout/extract.tcl` and `nahvel/pex.py`: capacitance only, parallel devices merged, couplings
under 1 fF moved to ground at both ends (so every net keeps its capacitance), inner nets named
from the script's labelled tracks and ports in the schematic's order. The benches simulate that
netlist, and signoff checks that it matches the schematic and holds Magic's capacitance.
`make layout_plot` redraws `doc/layout_pfdcp.png` from the GDS. `make behavioural` runs the
loop on behavioural blocks (no PDK) to check the pump and filter values, and `make plots` redraws the plots in `doc/` from the run that `make loop` leaves.
`python3 scripts/tuning_cases.py tt slow fast` runs the vco bench at each corner and writes the
tuning cases in `tests/cases/` that the logic bench's plant and the trim table use, and
`python3 scripts/trim_table.py` derives the trim table `rtl/nahvel_trim_table.svh` from them.

The project needs the `signoff` command, which judges the benches against the locked limits in
`signoff/nahvel.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed only items that stand in `signoff/pending`, each with its reason. The
project also needs ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 PDK
under `$PDK_ROOT`.

The last clean-clone `.ci/run` with an empty HOME (commit 094b0f1, drawn cells) took 1586 s (26.4
minutes) on this machine's 8 cores, within the aim of 30 minutes: pytest, the netlists and the
layout, then `signoff/nahvel.toml` (its spec phase 1327 s, its faults 200 s) with
`signoff/nahvel_pfdcp.toml` beside it. The cuts that brought it there from 60 minutes are in
`doc/failures.md`.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | One schematic a leaf cell, with the reason for each size beside its device |
| `layout/` | Magic scripts of the drawn detector and pump, and the extraction used for simulation |
| `spice/nahvel_pll.spice` | Hand-written top level with the coil and estimated wire loads |
| `rtl/` | The control logic `nahvel_ctrl` and its generated trim table |
| `benches/` | Block testbenches (ngspice decks), the loop, model, agreement and drift benches and the logic bench (Python commands) |
| `nahvel/` | Oscillator fixture and search, measurements, the phase-domain model and the logic bench's plant |
| `scripts/` | Plots, the tuning cases, the trim table and a linear check of the loop values |
| `tests/` | pytest tests, the cocotb tests of the logic (`tests/logic/`), the tuning cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list |
| `doc/` | Design review, design failures, crossings and plots |
