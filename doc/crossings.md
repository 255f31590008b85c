# Block benches at the crossings of the ranges

The sign-off corners pair slow silicon with a hot, low supply and fast silicon with a cold, high
one. We also ran some block benches by hand at the two crossings that those corners leave out:
slow silicon cold (ss, 1.71 V, -40 C) and fast silicon hot at the low supply (ff, 1.71 V, 125 C).
The bias, div2, c2c and vco_startup runs were the block benches under `signoff sim` with
`--corner slow --at temp=-40` or `--corner fast --at vdd=1.71 --at temp=125`, on the schematics.
The pump ran in a hand copy of its bench, fed with the bias block's currents at each crossing.
These runs are not part of CI.

| Bench | Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|
| bias | ib outputs (uA), icp_ref (uA) | 33.3, 7.10 | 79.2, 8.12 |
| bias | start-up on 100 us and 1 us ramps | passes | passes |
| div2 | ratio, highest toggle rate (GHz), power (mW) | 2, 5, 1.27 | 2, 11, 2.96 |
| c2c | converter-clock duty (%), periods missed | 53.7, 0 | 52.7, 0 |
| c2c | divider-clock duty (%) | 46.8 | 49.6 |
| cp | up/down mismatch over the vtune window (%) | 0.41 | 0.61 |
| cp | preset settling (ns) | 247, with 36 mV of overshoot | not recorded |
| vco_startup | least start-up margin (first cut) | 3.75 | 3.57 |
| vco_startup | least start-up margin (W 128 varactors) | 3.74 | 3.95 |
| vco | bank (MHz), least overlap (%) | 2972 to 3891, 75.9 | 2826 to 3409, 79.4 |
| vco | least band width (steps) | 3.78 | 4.48 |
| vco | gain at lock, least and largest (MHz/V) | 142.7 and 235.6 | 156.4 and 230.5 |
| vco | largest pushing (MHz/V) | 162.7 | 301.0 |
| pfd | overlap (ns), late_lead, late_lag, late_zero | 0.445, 1, 1, 0 | 0.295, 1, 1, 0 |
| pfd | complementary crossings up, dn (ps); up to dn path skew (ps) | 15.2, 16.0; 7.4 | 3.3, 2.5; 2.8 |
| tspc16 | ratio, highest toggle rate (GHz) | 16, 4.0 | 16, 6.3 |

The bias outputs follow temperature (a constant-gm core), so every block that mirrors them must
work from about 33 to 79 uA. Every block above still works there. The pump's preset rings at the
cold crossing, because the buffer's input capacitance meets vmid's own RC, but it settles well
inside the first trial's wait of 1.28 us.

Every row figure above holds at both crossings except two of the oscillator's, which miss at the
sign-off corners too and stand in signoff/pending: the gain at lock falls to 142.7 MHz/V at the
cold crossing (row kvco_lock_min, 150) and pushing reaches 301 MHz/V at the hot one (row
pushing, 5). Two budgets of the plan, not rows, are missed at slow and cold: the detector's
complementary outputs cross 15 ps apart (5 ps planned) and its up and dn paths differ by 7.4 ps
(5 ps planned). They bear on the static phase error, which the pfdcp bench reads once it is built.
The pfd, tspc16 and vco runs above are the benches under signoff sim on the schematics, with the
oscillator of W 128 varactors; the bias, div2, c2c and cp runs are the first cut's.

## Drawn detector and pump

The drawn cells were run at the same two crossings with `signoff sim` (`--corner slow --at
temp=-40` and `--corner fast --at vdd=1.71 --at temp=125`), on their extracted netlists as they
stand at commit bb2d6ba: the detector with its dynamic flops and custom reset gate, and the pump
with its make-before-break steering drivers. The pfd and cp benches ran from
`signoff/nahvel_pfdcp.toml`, pfdcp from `signoff/nahvel.toml` with its eight mismatch seeds.
These runs are not part of CI.

| Bench | Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|
| pfd (drawn) | overlap (ns), reset pulse (ns), late_lead, late_lag, late_zero | 0.329, 1.548, 1, 1, 0 | 0.258, 1.230, 1, 1, 0 |
| pfd (drawn) | complementary crossings up, dn (ps); up to dn path skew (ps) | 12.2, 12.0; 5.1 | 6.9, 6.8; 2.8 |
| cp (drawn) | up/down mismatch over the vtune window (%), at trim 15 (%) | 0.33, 0.42 | 0.56, 0.61 |
| cp (drawn) | idle branch offset (mV), current with the pump off (nA) | 0.22, 0.0001 | 4.59, 459 |
| cp (drawn) | preset settling (ns) | 755 | 89 |
| pfdcp (drawn) | balance at 0.45, 0.85, 1.25 V (ps) | -7.7, -37.0, -65.8 | 13.4, -2.5, -24.4 |
| pfdcp (drawn) | eight seeds, worst over the window (ps) | -79.3 to 49.4, one seed not run | -41.3 to 33.1 |
| pfdcp (drawn) | dead zone slope ratio, reference spur (dBc) | 1.442, -91.6 | 1.365, -101.9 |

The detector meets its rows at both crossings. Its complementary outputs cross 12 ps apart at
the cold crossing, against 14.6 and 16.6 ps with the kit flops and 5 ps planned. The pump meets
pump_mismatch_drawn and preset_settle at both, but its idle branch sits 4.59 mV from vctrl at the
hot crossing (idle_offset allows 3 mV at the sign-off corners), where it also leaks 459 nA with
its currents off. The balance is worst at the cold crossing: the nominal falls from -7.7 to
-65.8 ps across the window, twice its move at the sign-off corners, which fits the steering pairs'
incomplete switching found in doc/failures.md (static phase error section), and static_phase_error
would miss there. One seed at the cold crossing (sample 3, at 0.45 V) stopped with its step
collapsed at a driver pass device's body, also at the tighter tolerance of the bench's retry.
