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
in Magic (`layout/`), and every bench simulates them from their extraction. The tail of the
oscillator takes its bias through a 2 MOhm and 10 pF filter, because the tail mirror multiplies
the bias cell's flicker by 70 and the oscillator's frequency follows its tail current. preset
shorts that filter while the search counts. The bring-up driver (`bringup/`) is C that reaches
the registers through read and write functions that its caller hands it.

The datasheet is [doc/datasheet.md](doc/datasheet.md): ports, register map, operating sequence,
every row at every corner with its run, power by block, the noise estimate, plots, assumptions
and deviations.

## Results

Every figure of this section comes from the clean-clone `.ci/run` with an empty HOME at commit
a17498c (`signoff run signoff/nahvel.toml` and `signoff/nahvel_pfdcp.toml`). The datasheet has
every row. The detector and the pump are simulated from their extracted layout and the other
blocks from their schematics; `model` figures come from the phase-domain model fed with block
simulations at that corner. `signoff/nahvel.toml` ended SIGNOFF OPEN, with every failed item in
`signoff/pending`, and `signoff/nahvel_pfdcp.toml` ended SIGNOFF PASS.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| reference_spur | at most -42 dBc | -104.6 | -103.2 | -98.38 | `pfdcp` |
| static_phase_error | -30 to 30 ps | -5.74 | 14.58 | 10.29 | `pfdcp` |
| static_phase_error_mismatch (8 seeds a corner) | -30 to 30 ps | -8.8 to 26.44 | **-10.83 to 43.88** | 5.22 to 20.17 | `pfdcp` |
| bandwidth_min | at least 0.7 MHz | 0.7362 | 0.8697 | 0.9564 | `model` |
| bandwidth_max | at most 1.4 MHz | 1.239 | 1.089 | 1.284 | `model` |
| phase_margin | at least 55 deg | 59.23 | 58.86 | 59.74 | `model` |
| lock_time | at most 25 us | 11.46 | 12.56 | 10.96 | `model` |
| jitter | at most 1.5 ps | 0.7194 |  |  | `model` |
| jitter_stretch | at most 1.2 ps | 0.7194 |  |  | `model` |
| supply_jitter_stretch | at most 5 ps | **64.94** | **164.4** | **53.95** | `model` |
| model_agreement | at most 20 % | 2.61 | 4.06 | 4.04 | `agreement` |
| lock | at least 1 | 1 | 1 | 1 | `loop_settle` |
| lock_transistors | at least 1 | 1 | 1 | 1 | `loop_tran` |
| power | at most 40 mW | 13.68 |  |  | `loop_tran` |
| logic_bench | at most 0 | 0 |  |  | `logic` |
| logic_slack | at least 0 ns | 0.1048 |  |  | `flow` |
| logic_route | at most 0 | 0 |  |  | `flow` |
| pushing | at most 5 MHz/V | **100.8** | **244.9** | **79.26** | `vco` |
| kvco_lock_min | at least 150 MHz/V | **145.2** | **131** | 180.5 | `vco` |

bandwidth_min and bandwidth_max are the open-loop unity-gain frequency, and the closed-loop -3 dB
frequency of the same loop is higher. Rows in bold are missed. The binding and project rows among
them stand in `signoff/pending`, and the stretch rows gate nothing. The pump's balance is read with
each vtune point run from its own operating point. With one cascode a side, complementary lvt
steering switches, an idle buffer of large lvt input pairs and the detector's flops at twice their
former widths, the balance holds within 30 ps at every corner and at both crossings
(doc/crossings.md, run at 824dcfc with the trim table of then), but its mismatch seeds spread
widest at the top of the vtune window: one of the eight seeds at slow reads 43.88 ps at 1.25 V on
the function-grouped pump, and static_phase_error_mismatch stands in `signoff/pending`
(doc/failures.md). Pushing, the least gain at lock and the lock voltage after a temperature swing
all come from an oscillator whose frequency follows its amplitude (doc/failures.md).

The model takes the detector and pump's gain from their own charge against offset, measured at
each held code's trim and lock voltage at that corner: its slope at the balance, 1.2 to 1.5
times the pump's DC current, sets the bandwidth and phase margin, and the DC current carries the
charge beyond the two measured offsets in the time responses (lock time, the agreement's 1 ns
step). The loop filter is R1 = 8 kOhm (three units of icp_ref's resistor), C1 = 90 pF and C2 =
3.3 pF, so the trim table, derived from the loop cases of the three corners and three
crossings, puts the pump at 80 to 120 uA (trims 2 to 7). Model bench runs at the crossings (ss
at 1.71 V and -40 C, ff at 1.89 V and 125 C, ff at 1.71 V and 125 C, by `scripts/loop_cases.py`
at the table's trims of the codes held there) read 0.928 to 0.998, 0.963 to 1.075 and 0.954 to
1.097 MHz, with at least 59.06 deg of phase margin. These runs are not part of CI.

### Drawn detector and pump

The detector and the pump are drawn in Magic from the kit's device generators and standard cells,
every wire placed by its script. The pump has one cascode a side, with the trim's unit arrays
behind it and its gate level from a diode whose replica current follows the trim, so that
up_common and dn_common each carry about 60 fF in all (18.4 and 15.4 fF of it wiring). Each steering branch is a complementary
switch of lvt devices with a three-stage driver on each gate, whose middle stage sets how long
both branches conduct at a switching. The idle buffer has lvt input pairs of 50 and 100 um² a
device and long standard-threshold fold sources and mirror. The pump cell is 176.1 x 152.9 um,
drawn as function blocks: the up unit array with the buffer's capacitors above it, the steering
core with the drivers over the switches and cascodes and both common nodes on one short track
under them, the trim select rows beside the core and the down unit array below it, and on the
right the level and reference rows, the control gates and the buffer. Each row carries its own
metal2 straps beside its devices, and rows meet on straight metal3 columns. The
detector's two flops are dynamic single-phase flops of custom devices, drawn as mirror images
about their reset gate so that matching nets carry the same wiring, and its reset is held for a
kit delay cell's time. DRC is clean in Magic and KLayout and LVS matches for both cells.

![layout of the detector (left) and the pump](doc/layout_pfdcp.png)

Four planted faults exist and all four are caught in that run: C1 of the loop filter drawn with 2
units instead of 20 (`tests/faults/lpf_c1_units.patch`, row phase_margin), a band search that
keeps its trial bit on the wrong sense of the count (`tests/faults/search_sense.patch`, row
logic_bench), an idle buffer that senses vmid instead of vctrl in the pump's schematic and layout
(`tests/faults/cp_idle_sense.patch`, row idle_offset in `signoff/nahvel_pfdcp.toml`), and a via
left out under the detector's complementary outputs (`tests/faults/pfd_layout_slip.patch`, LVS in
`signoff/nahvel_pfdcp.toml`).

## Set-up and the two commands

Both commands set up a fresh machine themselves (a Python venv in `build/` with pinned NumPy,
SciPy, matplotlib, pytest and cocotb, and the xschem netlists of every cell).

| Command | What it does |
|---|---|
| `make loop` | The main job: the settling run of the loop at the typical corner (`signoff sim signoff/nahvel.toml loop_settle --corner tt`), after the netlists, the layout and its extraction. |
| `make ci` | The tests: pytest on the measurement and model code, then `signoff run` on both configurations at once: `signoff/nahvel.toml` (every row, at every corner) and `signoff/nahvel_pfdcp.toml` (the drawn detector and pump: DRC, LVS, extraction and their rows). `.ci/run` calls it. |

On a fresh clone with an empty HOME, `make loop` took 11.9 minutes on this machine (venv,
netlists, layout and extraction included) and locked at tt with a final error of -26.84 ps
(commit f90709f).

`make layout` draws the detector and the pump in Magic (`layout/nahvel_pfd.tcl`,
`layout/nahvel_cp.tcl`) into `build/layout/`, and extracts each into `build/pex/` with
`layout/extract.tcl` and `nahvel/pex.py`: capacitance only, parallel devices merged, couplings
under 1 fF moved to ground at both ends (so every net keeps its capacitance), inner nets named
from the script's labelled tracks and ports in the schematic's order. The benches simulate that
netlist, and signoff checks that it matches the schematic and holds Magic's capacitance.
`make layout_plot` redraws `doc/layout_pfdcp.png` from the GDS. `make behavioural` runs the
loop on behavioural blocks (no PDK) to check the pump and filter values, and `make plots`
redraws the plots in `doc/` from a loop_settle and a model run at tt (LOOP and MODEL name their
folders). `make datasheet RUN="..."` writes the generated part of `doc/datasheet.md` from the
folders that `make check` leaves. `make flow` runs the control logic through the kit's stock
OpenROAD flow into `build/flow/`, and `make bringup` compiles the bring-up driver with gcc.
`python3 scripts/tuning_cases.py tt slow fast` runs the vco bench at each corner and writes the
tuning cases in `tests/cases/` that the logic bench's plant uses. `python3 scripts/loop_cases.py
tt slow fast slow_cold fast_hot fast_hot_low` runs the model bench at the three corners and at
the three crossings of supply and temperature that they leave out (ss at 1.71 V and -40 C, ff at
1.89 V and 125 C, ff at 1.71 V and 125 C) and writes each held code's trim, lock voltage, K_VCO,
varactor load and detector gain with the filter to `tests/cases/loop_*.json`, and `python3
scripts/trim_table.py` derives the trim table `rtl/nahvel_trim_table.svh` from those six cases.

The project needs the `signoff` command, which judges the benches against the locked limits in
`signoff/nahvel.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed only items that stand in `signoff/pending`, each with its reason. The
project also needs ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, gcc and the SKY130 PDK under `$PDK_ROOT`.

The last clean-clone `.ci/run` with an empty HOME (commit a17498c) took 2031 s (33.8 minutes)
on this machine's 8 cores: pytest, the netlists, the layout and the extraction, then `signoff
run signoff/nahvel.toml` (spec phase 1762 s, faults 219 s) with `signoff/nahvel_pfdcp.toml`
beside it, 225 CPU-minutes in all. That is over the aim of 30 minutes and 200 CPU-minutes. The
previous landing's commit (183241f), run the same way on the same machine that day, took 33.3
minutes and 222 CPU-minutes, against 12.6 minutes and 85 CPU-minutes when it was first run, so
the machine was slower that day and the detector's gain runs add about 3 CPU-minutes
(doc/failures.md, CI time). A later clean-clone run at f90709f, whose change touched documents
and comments alone, took 40.0 minutes and 272 CPU-minutes (spec phase 2127 s, faults 217 s) with
the same verdicts. By that CPU time a machine with two cores would take about 136 minutes, past
CI's stop at 120.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | One schematic a leaf cell, with the reason for each size beside its device |
| `layout/` | Magic scripts of the drawn detector and pump, and the extraction used for simulation |
| `spice/nahvel_pll.spice` | Hand-written top level with the coil and estimated wire loads |
| `rtl/` | The control logic `nahvel_ctrl` and its generated trim table |
| `flow/` | The flow's configuration, constraints and hooks for `nahvel_ctrl` |
| `bringup/` | The bring-up driver in C and its ctypes binding |
| `benches/` | Block testbenches (ngspice decks), the loop, model, agreement and drift benches, the logic bench and the flow bench (Python commands) |
| `nahvel/` | Oscillator fixture and search, measurements, the phase-domain model, the noise estimate and the logic bench's plant |
| `scripts/` | Plots, the tuning cases, the trim table, the datasheet's generated part and a linear check of the loop values |
| `tests/` | pytest tests, the cocotb tests of the logic (`tests/logic/`), the tuning cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, crossings and plots |
