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
stand at commit 824dcfc: the detector with its dynamic flops at twice their first widths, and the
pump with one cascode a side, complementary lvt steering switches with their three-stage drivers
and the new idle buffer, in its function-grouped drawing. The pfd and cp benches ran from
`signoff/nahvel_pfdcp.toml`, pfdcp from `signoff/nahvel.toml` with its eight mismatch seeds.
These runs are not part of CI.

| Bench | Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|
| pfd (drawn) | overlap (ns), reset pulse (ns), late_lead, late_lag, late_zero, extra pulses | 0.270, 1.699, 1, 1, 0, 0 | 0.194, 1.342, 1, 1, 0, 0 |
| pfd (drawn) | complementary crossings up, dn (ps); up to dn path skew (ps) | 7.26, 7.14; 0.52 | 7.64, 7.63; 0.77 |
| cp (drawn) | up/down mismatch over the vtune window (%), at trim 15 (%) | 0.59, 3.69 | 0.71, 1.16 |
| cp (drawn) | idle branch offset (mV), current with the pump off (nA) | 0.10, 0.002 | 0.17, 0.62 |
| cp (drawn) | preset settling (ns) | 80 | 67 |
| pfdcp (drawn) | balance at 0.45, 0.85, 1.25 V (ps) | -14.70, -16.39, -11.81 | 0.84, 6.47, 20.54 |
| pfdcp (drawn) | eight seeds, worst over the window (ps) | -24.24 to 22.50 | 9.98 to 34.22 |
| pfdcp (drawn) | dead zone slope ratio, reference spur (dBc) | 1.143, -99.5 | 1.170, -85.0 |

The detector and the pump meet their rows at both crossings, and the nominal balance stays
within 30 ps at both (-16.39 ps cold, 20.54 ps hot). The new buffer holds the idle branch within
0.17 mV of vctrl at the hot crossing, where the old one sat 4.59 mV off. At the cold crossing the
up and down currents at trim 15 differ by up to 3.7% over the window (pump_mismatch_drawn holds
2% at trim 3), as the up cascode runs short of headroom at 1.71 V and 1.25 V. The eight seeds stay within 30 ps at the cold crossing; at the hot
one sample 7 reads 34.22 ps at 1.25 V, the same seed that misses at slow (doc/failures.md, the pump's
switches, common nodes and idle buffer).
