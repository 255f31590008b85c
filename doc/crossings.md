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
| vco_startup | least start-up margin | 3.75 | 3.57 |

The bias outputs follow temperature (a constant-gm core), so every block that mirrors them must
work from about 33 to 79 uA. Every block above still works there. The pump's preset rings at the
cold crossing, because the buffer's input capacitance meets vmid's own RC, but it settles well
inside the first trial's wait of 1.28 us.

Not run yet at the crossings: pfd, tspc16, vco.
