# Code sweep over mismatch

Written by bench/sweep_full.tcl from the runs of `make sweep-full` (codes 0 to 255, mismatch seed 7, extracted attenuator) on commit e095fec. It gates nothing.

| Corner | Samples | Row | Limit (dB) | Worst (dB) | Worst sample | Samples within |
|---|---|---|---|---|---|---|
| tt | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.0817 | 70008 | 25 of 25 |
| tt | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.1710 | 70015 | 25 of 25 |
| tt | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 1.6042 | 70007 | 25 of 25 |
| ss_cold | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.1054 | 70008 | 25 of 25 |
| ss_cold | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.2125 | 70015 | 25 of 25 |
| ss_cold | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 1.7467 | 70007 | 25 of 25 |
| ss_hot | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.0922 | 70004 | 25 of 25 |
| ss_hot | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.1943 | 70015 | 25 of 25 |
| ss_hot | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 1.4005 | 70007 | 25 of 25 |
| ff_hot | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.0787 | 70017 | 25 of 25 |
| ff_hot | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.1706 | 70025 | 25 of 25 |
| ff_hot | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 1.5531 | 70007 | 25 of 25 |

Largest error of a single code. Codes 192 to 255 have no row, because out is then within 0.75 mV of its muted level.

| Corner | Codes | Error (dB) | Code | Sample |
|---|---|---|---|---|
| tt | 0 to 191 | -1.6042 | 191 | 70007 |
| tt | 192 to 255 | -47.7497 | 247 | 70025 |
| ss_cold | 0 to 191 | -1.7467 | 191 | 70007 |
| ss_cold | 192 to 255 | -56.5393 | 237 | 70007 |
| ss_hot | 0 to 191 | -1.4005 | 191 | 70007 |
| ss_hot | 192 to 255 | -42.3184 | 255 | 70016 |
| ff_hot | 0 to 191 | -1.5531 | 191 | 70007 |
| ff_hot | 192 to 255 | -50.7321 | 253 | 70003 |

At tt, 29 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At ss_cold, 32 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At ss_hot, 34 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At ff_hot, 36 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At tt, no run stopped.
At ss_cold, 14 of 25 runs stopped with a timestep too small and were started again from an operating point, 25 times in all.
At ss_hot, no run stopped.
At ff_hot, no run stopped.

No sample missed a row, and every run gave every figure.
