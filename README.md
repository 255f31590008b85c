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

RESULTS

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
