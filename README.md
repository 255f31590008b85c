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
model derives, and judges lock on the detector's late flag. Nothing is drawn yet, and the noise
estimate, the logic's flow and the bring-up code are not written yet.

## Results

Every figure below comes from the last `signoff run signoff/nahvel.toml` that `.ci/run` made
(RUN_NOTE). Figures of the `vco`, block and loop benches come from the schematics (no layout is
drawn yet). The `model` figures come from the phase-domain model fed with block simulations of the
schematics at that corner, and the `logic` figures from Icarus around the RTL and a plant.

RESULTS_TABLES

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
| `make ci` | The tests: pytest on the measurement and model code, then `signoff run signoff/nahvel.toml` at every corner. `.ci/run` calls it. |

`make behavioural` runs the loop on behavioural blocks (no PDK) to check the pump and filter
values, and `make plots` redraws the plots in `doc/` from the run that `make loop` leaves.
`python3 scripts/tuning_cases.py tt slow fast` runs the vco bench at each corner and writes the
tuning cases in `tests/cases/` that the logic bench's plant and the trim table use, and
`python3 scripts/trim_table.py` derives the trim table `rtl/nahvel_trim_table.svh` from them.

The project needs the `signoff` command, which judges the benches against the locked limits in
`signoff/nahvel.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed only items that stand in `signoff/pending`, each with its reason. The
project also needs ngspice, xschem, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`.
CI_TIME_NOTE

## Repository

| Path | Contents |
|---|---|
| `xschem/` | One schematic a leaf cell, with the reason for each size beside its device |
| `spice/nahvel_pll.spice` | Hand-written top level with the coil and estimated wire loads |
| `rtl/` | The control logic `nahvel_ctrl` and its generated trim table |
| `benches/` | Block testbenches (ngspice decks), the loop, model, agreement and drift benches and the logic bench (Python commands) |
| `nahvel/` | Oscillator fixture and search, measurements, the phase-domain model and the logic bench's plant |
| `scripts/` | Plots, the tuning cases, the trim table and a linear check of the loop values |
| `tests/` | pytest tests, the cocotb tests of the logic (`tests/logic/`), the tuning cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures, crossings and plots |
