# Code sweep over mismatch

Written by bench/sweep_full.tcl from the runs of `make sweep-full` (codes 0 to 255, mismatch seed 7, extracted attenuator) on commit e388a75 with uncommitted changes. It gates nothing.

| Corner | Samples | Row | Limit (dB) | Worst (dB) | Worst sample | Samples within |
|---|---|---|---|---|---|---|
| tt | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.1293 | 70017 | 25 of 25 |
| tt | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.1825 | 70007 | 25 of 25 |
| tt | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 2.5758 | 70007 | 24 of 25 |
| ss_cold | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.2180 | 70007 | 25 of 25 |
| ss_cold | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.2771 | 70011 | 25 of 25 |
| ss_cold | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 3.2672 | 70007 | 24 of 25 |
| ss_hot | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.1536 | 70006 | 25 of 25 |
| ss_hot | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.2100 | 70005 | 25 of 25 |
| ss_hot | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 2.0953 | 70007 | 24 of 25 |
| ff_hot | 25 | err_0_63 (codes 0 to 63) | 0.3 | 0.1117 | 70017 | 25 of 25 |
| ff_hot | 25 | err_0_127 (codes 0 to 127) | 1.0 | 0.1601 | 70007 | 25 of 25 |
| ff_hot | 25 | err_128_191 (codes 128 to 191, stretch) | 2.0 | 2.2933 | 70007 | 24 of 25 |

Largest error of a single code. Codes 192 to 255 have no row, because out is then within 0.75 mV of its muted level.

| Corner | Codes | Error (dB) | Code | Sample |
|---|---|---|---|---|
| tt | 0 to 191 | -2.5758 | 191 | 70007 |
| tt | 192 to 255 | -48.5991 | 250 | 70008 |
| ss_cold | 0 to 191 | -3.2672 | 191 | 70007 |
| ss_cold | 192 to 255 | -48.4734 | 222 | 70007 |
| ss_hot | 0 to 191 | -2.0953 | 191 | 70007 |
| ss_hot | 192 to 255 | -42.1653 | 251 | 70015 |
| ff_hot | 0 to 191 | -2.2933 | 191 | 70007 |
| ff_hot | 192 to 255 | -39.0116 | 251 | 70008 |

At tt, 58 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At ss_cold, 67 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At ss_hot, 58 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At ff_hot, 63 readings of codes 192 to 255 were at or below the muted level, so they have no finite error.
At tt, no run stopped.
At ss_cold, 4 of 25 runs stopped with a timestep too small and were started again from an operating point, 4 times in all.
At ss_hot, 2 of 25 runs stopped with a timestep too small and were started again from an operating point, 2 times in all.
At ff_hot, no run stopped.

Failures:

- tt sample 70007: err_128_191_db = 2.5758 dB, above 2.0 dB
- ss_cold sample 70007: err_128_191_db = 3.2672 dB, above 2.0 dB
- ss_hot sample 70007: err_128_191_db = 2.0953 dB, above 2.0 dB
- ff_hot sample 70007: err_128_191_db = 2.2933 dB, above 2.0 dB
