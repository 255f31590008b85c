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

The drawn cells were run at the same two crossings with `signoff sim signoff/nahvel_pfdcp.toml`
(`--corner slow --at temp=-40` and `--corner fast --at vdd=1.71 --at temp=125`), which
simulates their extracted netlists: the detector with dfrtp_1 flops and a buf_2 on each output,
and the pump with its plain steering pairs. These runs predate the detector's reset hold and the
pump's make-before-break steering drivers (commit 094b0f1), and were not made again since.

| Bench | Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|
| pfd (drawn) | overlap (ns), late_lead, late_lag, late_zero | 0.367, 1, 1, 0 | 0.241, 1, 1, 0 |
| pfd (drawn) | complementary crossings up, dn (ps); up to dn path skew (ps) | 14.6, 16.6; 2.2 | 2.7, 3.4; 3.1 |
| cp (drawn) | up/down mismatch over the vtune window (%), at trim 15 (%) | 0.33, 0.42 | 0.56, 0.61 |
| cp (drawn) | buffer offset (mV), current with the pump off (nA) | 0.22, 0.0001 | 4.59, 459 |
| cp (drawn) | preset settling (ns) | 717 | 90 |

The drawn detector meets its row (0.6 ns) at both crossings and its up and dn paths stay within
3.1 ps of each other. At the cold crossing its complementary outputs still cross 14.6 and 16.6 ps
apart against the 5 ps planned, as on the schematic (15.2 and 16.0 ps); at the sign-off corners
they stay within 6.3 ps. The drawn pump meets pump_mismatch_drawn at both crossings. Its preset settles in 717 ns at
the cold crossing, inside the first trial's wait of 1.28 us but with far less room than at the
sign-off corners, and at the hot one the pump leaks 459 nA with its currents off.
