# Calibration record

This record is written by bench/cal_record.tcl (`make cal-record`, seed 11, on commit 2768152) and is not edited by hand. It runs the controller and the real-number model in Icarus through 1000 enables at each corner, each with its own draw of the output offset before calibration and of the comparator's offset, and reads the residual output offset in user mute after calibration. The draws are normal, with the mean and standard deviation of the block benches' mismatch samples at that corner: the offset before calibration from the transimpedance and trim bench (amp), and the comparator offset from its ramp bench (cmp_offset), each over the samples given in the table (mismatch samples 110001 to 110020 and 120001 to 120020). The trim step is the nominal one of the amp bench, and the comparator noise is the nominal .noise estimate of the cmp bench, applied as a normal draw at every decision. The model is described in the datasheet.

| Corner | Samples | Offset before, mean and sigma (mV) | Comparator offset, mean and sigma (mV) | Trim step (mV) | Comparator noise (uV rms) | Residual mean (mV) | Residual sigma (mV) | Least (mV) | Greatest (mV) | Beyond 2 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | -4.93, 5.47 | 0.38, 3.41 | 1.017 | 84 | +0.263 | 0.329 | -0.509 | +1.012 | 0 of 1000 |
| ss_cold | 20 | -4.71, 4.74 | 0.31, 3.30 | 1.096 | 59 | +0.277 | 0.360 | -0.533 | +1.082 | 0 of 1000 |
| ss_hot | 20 | -4.83, 3.62 | 0.44, 3.53 | 1.180 | 86 | +0.301 | 0.394 | -0.625 | +1.221 | 0 of 1000 |
| ff_hot | 20 | -5.04, 5.21 | 0.51, 3.77 | 0.906 | 115 | +0.222 | 0.308 | -0.517 | +0.980 | 0 of 1000 |

No draw left more than 2.0 mV.
