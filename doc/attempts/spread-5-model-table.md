# Gain spread, attempt 5: the model's trim table

## Change

The trim table is now the one that `make trim-table` generates from the model's fits of all three
corners together (fits of revision 2c98515, table committed in 6be9902), in place of the table made
from the window sweeps of circuit 2de4668. G_t moved from 14.243 to 14.099 dB, and the thresholds
moved down by up to 0.28 dB. The circuit is unchanged.

## Figures

`signoff run signoff/lna122.toml` at commit 6efb643, extracted core:

| figure | window table (c899486) | model table (6efb643) |
|---|---|---|
| trimmed gain spread at -40 C | 3.62 dB | 3.62 dB |
| trimmed gain spread at 85 C | 2.59 dB | 2.74 dB |
| samples clamped | 3 of 30 | 4 of 30 |
| tt die's code | 4 | 5 |
| S21 after trim at tt, 27 C | 14.94 dB | 13.40 dB |
| lowest S21 after trim, slow, 85 C | 10.93 dB | 10.93 dB |

## Why it fell short

The model has no mismatch, so its table keeps the window samples' margin of G_t below the slow die
and moves each threshold by the model's own small error. The lower thresholds move dies near them by
one code, which changes which samples sit at the ends of the spread but not the terms that set it:
the slow die's larger gain slope over temperature, a quantisation step of 1.4 to 1.7 dB, and the
mismatch of the step from the reset code, which clamps 4 of 30 samples.
