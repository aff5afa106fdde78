# Gain spread, attempt 4: a bleed on every DAC unit

## Change

Each DAC unit got an 18 kohm rhigh from its switch node to ground, so an off unit carries about
10 uA instead of nothing, and the units keep their self-heating as drawn. On the extracted core the
off units had run without the schematic's selft=0, and their operating point was reached only
through gmin stepping; a mismatch sample at tt failed it outright. Stage 1's reference was raised
from 1.3 to 1.5 mA at 27 C in the same step, for the slow die's gain at 85 C.

## Figures

`make window` and `make trim-table` on commit 2de4668's circuit, then `signoff run
signoff/lna122.toml` with the table, all on the extracted core:

| figure | slow | tt | fast |
|---|---|---|---|
| S21 at code 0, 27 C | 14.79 dB | 20.54 dB | 25.29 dB |
| depth, code 0 less code 7 | 9.34 dB | 10.19 dB | 11.43 dB |
| largest step | 1.41 dB | 1.54 dB | 1.72 dB |
| standard deviation of the reset code's gain, ten samples | 0.55 dB | 0.96 dB | 1.48 dB |

Fast less slow at code 0 is 10.51 dB without mismatch and 11.81 dB over the samples, so the depth
needed is 12.81 dB against 11.43 dB. G_t = 14.24 dB.

| figure | value |
|---|---|
| trimmed gain spread at -40 C | 3.62 dB |
| trimmed gain spread at 85 C | 2.59 dB |
| samples clamped | 3 of 30 |
| lowest of ten samples, slow, 85 C, 2.375 V, code 0 | 11.37 dB |

## Why it fell short

The code-0 spread over the samples fell from 13.4 to 11.8 dB, which shows that part of attempt 3's
mismatch came from the off units' operating point. The hot spread is now within a step of the goal.
The cold spread is set by the slow die, which gains 2.6 dB from 27 to -40 C against 1.0 dB for the
fast die at code 7, and by fast samples above the window, which stay at code 7.
