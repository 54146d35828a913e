# Code sweep over mismatch

Written by bench/sweep_full.tcl from the runs of `make sweep-full` (codes 0 to 255, mismatch seed 7, extracted attenuator) on commit 72fc036. It gates nothing.

A sample is monotonic when the level of every code from 1 to 255 is below the level of the code before and every code has a finite error. The row monotonic holds this on the nominal sweep only.

| Corner | Samples | Monotonic samples | Runs started again |
|---|---|---|---|
| tt | 25 | 24 of 25 | 0 of 25, 0 restarts in all |
| ss_cold | 25 | 23 of 25 | 3 of 25, 3 restarts in all |
| ss_hot | 25 | 24 of 25 | 1 of 25, 1 restarts in all |
| ff_hot | 25 | 24 of 25 | 0 of 25, 0 restarts in all |

The largest error of a single code in each band, over the samples. A code with no finite error is the worst of its band, and its sample is not within the limit. A run that stopped with a timestep too small was started again from an operating point.

| Corner | Codes | Limit (dB) | Worst (dB) | Code | Sample | Samples within |
|---|---|---|---|---|---|---|
| tt | 0 to 63 | 0.3 (err_0_63) | -0.1229 | 63 | 70017 | 25 of 25 |
| tt | 64 to 127 | 1.0 (err_0_127) | -0.1713 | 77 | 70007 | 25 of 25 |
| tt | 128 to 191 | 2.0 (err_128_191, stretch) | -1.6759 | 191 | 70007 | 25 of 25 |
| tt | 192 to 223 | 1.0 (err_192_223, nominal runs only) | -7.2788 | 223 | 70007 | 19 of 25 |
| tt | 224 to 255 | none | no finite error | 239 | 70007 | - |
| ss_cold | 0 to 63 | 0.3 (err_0_63) | -0.2009 | 57 | 70020 | 25 of 25 |
| ss_cold | 64 to 127 | 1.0 (err_0_127) | +0.3041 | 122 | 70023 | 25 of 25 |
| ss_cold | 128 to 191 | 2.0 (err_128_191, stretch) | -2.4354 | 191 | 70007 | 24 of 25 |
| ss_cold | 192 to 223 | 1.0 (err_192_223, nominal runs only) | -14.6137 | 223 | 70007 | 17 of 25 |
| ss_cold | 224 to 255 | none | no finite error | 229 | 70007 | - |
| ss_hot | 0 to 63 | 0.3 (err_0_63) | +0.1561 | 38 | 70006 | 25 of 25 |
| ss_hot | 64 to 127 | 1.0 (err_0_127) | +0.2129 | 122 | 70023 | 25 of 25 |
| ss_hot | 128 to 191 | 2.0 (err_128_191, stretch) | -1.0857 | 191 | 70007 | 25 of 25 |
| ss_hot | 192 to 223 | 1.0 (err_192_223, nominal runs only) | -4.4182 | 223 | 70007 | 21 of 25 |
| ss_hot | 224 to 255 | none | no finite error | 249 | 70007 | - |
| ff_hot | 0 to 63 | 0.3 (err_0_63) | -0.1045 | 63 | 70017 | 25 of 25 |
| ff_hot | 64 to 127 | 1.0 (err_0_127) | -0.1477 | 77 | 70007 | 25 of 25 |
| ff_hot | 128 to 191 | 2.0 (err_128_191, stretch) | -1.3300 | 191 | 70007 | 25 of 25 |
| ff_hot | 192 to 223 | 1.0 (err_192_223, nominal runs only) | -5.2325 | 223 | 70007 | 20 of 25 |
| ff_hot | 224 to 255 | none | no finite error | 246 | 70007 | - |

Failures:

- tt sample 70006: codes 192 to 223 reach +1.9902 dB at code 223, beyond 1.0 dB
- tt sample 70007: 17 codes with no finite error, the first code 239
- tt sample 70007: codes 192 to 223 reach -7.2788 dB at code 223, beyond 1.0 dB
- tt sample 70007: 17 nonmonotonic codes, the first code 239
- tt sample 70008: codes 192 to 223 reach -1.1751 dB at code 223, beyond 1.0 dB
- tt sample 70011: codes 192 to 223 reach -1.2352 dB at code 223, beyond 1.0 dB
- tt sample 70017: codes 192 to 223 reach +2.3784 dB at code 223, beyond 1.0 dB
- tt sample 70025: codes 192 to 223 reach -2.2962 dB at code 223, beyond 1.0 dB
- ss_cold sample 70006: codes 192 to 223 reach +2.6732 dB at code 223, beyond 1.0 dB
- ss_cold sample 70007: 27 codes with no finite error, the first code 229
- ss_cold sample 70007: codes 128 to 191 reach -2.4354 dB at code 191, beyond 2.0 dB
- ss_cold sample 70007: codes 192 to 223 reach -14.6137 dB at code 223, beyond 1.0 dB
- ss_cold sample 70007: 27 nonmonotonic codes, the first code 229
- ss_cold sample 70008: codes 192 to 223 reach -2.3759 dB at code 223, beyond 1.0 dB
- ss_cold sample 70010: 1 nonmonotonic codes, the first code 192
- ss_cold sample 70011: codes 192 to 223 reach -1.6482 dB at code 223, beyond 1.0 dB
- ss_cold sample 70014: codes 192 to 223 reach +1.2048 dB at code 223, beyond 1.0 dB
- ss_cold sample 70015: codes 192 to 223 reach -1.0909 dB at code 223, beyond 1.0 dB
- ss_cold sample 70017: codes 192 to 223 reach +3.1558 dB at code 223, beyond 1.0 dB
- ss_cold sample 70025: codes 192 to 223 reach -2.9455 dB at code 223, beyond 1.0 dB
- ss_hot sample 70006: codes 192 to 223 reach +1.5569 dB at code 223, beyond 1.0 dB
- ss_hot sample 70007: 7 codes with no finite error, the first code 249
- ss_hot sample 70007: codes 192 to 223 reach -4.4182 dB at code 223, beyond 1.0 dB
- ss_hot sample 70007: 7 nonmonotonic codes, the first code 249
- ss_hot sample 70017: codes 192 to 223 reach +1.8396 dB at code 223, beyond 1.0 dB
- ss_hot sample 70025: codes 192 to 223 reach -1.3388 dB at code 223, beyond 1.0 dB
- ff_hot sample 70006: codes 192 to 223 reach +1.6360 dB at code 223, beyond 1.0 dB
- ff_hot sample 70007: 10 codes with no finite error, the first code 246
- ff_hot sample 70007: codes 192 to 223 reach -5.2325 dB at code 223, beyond 1.0 dB
- ff_hot sample 70007: 10 nonmonotonic codes, the first code 246
- ff_hot sample 70011: codes 192 to 223 reach -1.0576 dB at code 223, beyond 1.0 dB
- ff_hot sample 70017: codes 192 to 223 reach +1.9641 dB at code 223, beyond 1.0 dB
- ff_hot sample 70025: codes 192 to 223 reach -1.9649 dB at code 223, beyond 1.0 dB
