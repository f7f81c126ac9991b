# The ring's frequency moves by up to 15 % between mismatch samples

## What was seen

The duty bench's band staircase times every band at the pump's hold voltage on each mismatch sample. In the CI run on commit f39eb65 (2026-12-23, `bash .ci/run` on a fresh clone), band 0 at the hold voltage read:

| Corner | Eight samples (MHz) | Without mismatch (MHz) |
|---|---|---|
| tt | 611.8 to 819.3 | 718.8 |
| slow | 641.7 to 824.7 | not run |
| fast | 599.8 to 778.5 | not run |

At tt that is -14.9 to +14.0 % about the typical ring, more than the 12 to 15 % between adjacent bands, so the band search picks band 1, 2 or 3 across the samples. Every band of a sample moves by about the same share, which points at the current that the bias sets for all four cells rather than at one cell.

## What it means

The band search absorbs the shift, and every sample of the run locked its target inside the control window. The ring rows and the band drift row are judged on the typical ring only, though, and a sample that runs 15 % slow or fast has that much less of the range and of the drift margin. The range measured without mismatch (f_low 288 to 306 MHz, f_high 830 to 841 MHz) leaves room for it on the schematic. With the layout's 20 % as well, the lowest f_high (830 MHz at fast) would fall to about 565 MHz on a sample 15 % slow, under the 570 MHz of the ring_high row.

## Cause and fix

The cause has not been traced. The tail reference copies vdd/4 across a string of 1 um wide rppd resistors through an amplifier and mirrors, and the swing reference is a divider of 0.5 um wide rppd strips. The amplifier's offset, the mirrors' threshold mismatch and the narrow resistors' mismatch each reach the current of every cell. A run of the bias alone over the same seeds, with each candidate's mismatch switched off in turn, would name the device, which can then be enlarged.
