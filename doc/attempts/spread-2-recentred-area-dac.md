# Gain spread, attempt 2: re-centred networks, area-ratio DAC, one table

## Change

- The networks were re-sized by `make recentre` so that S21 peaks near 122 GHz at every corner
  (slow die at code 0: 118 GHz), for the most gain of the slow die at 85 C.
- Stage 2's DAC units were made area-ratio units: npn13G2 Nx=2 against the Nx=1 mirror diode, with
  a small rppd (2.5 x 0.5 um) in each emitter, so the stage current falls about as 1/(1 + 1.5 code).
  Stage 2's gain is flat at high current and steep at low current, and this hyperbolic law keeps the
  steps in dB roughly even where a linear law gives 0.5 dB at the top and 2.5 dB at the bottom.
- The code is picked by the one fixed table of seven thresholds (`make trim-table`) from the gain
  measured once at the reset code, the same table at every corner and sample.

## Figures

`make window`, `make trim-table` and `make ideal-spread` on circuit d6b1b56 (schematic with
estimated wire loads):

| figure | slow | tt | fast |
|---|---|---|---|
| S21 at code 0, 27 C | 14.36 dB | 19.69 dB | 24.14 dB |
| depth, code 0 less code 7 | 9.21 dB | 10.43 dB | 11.97 dB |
| largest step | 1.57 dB | 1.77 dB | 1.98 dB |

The depth needed is the fast-less-slow spread at code 0 over the samples plus 1 dB: 11.94 dB,
against 11.97 dB at fast. G_t = 13.96 dB.

| spread over tt, slow, fast, 2.375 and 2.625 V, ten samples | table | ideal per-die search |
|---|---|---|
| -40 C | 3.01 dB | 2.91 dB |
| 85 C | 3.80 dB | 2.66 dB |

## Why it fell short

Even an ideal per-die search leaves 2.7 to 2.9 dB. The largest step, 2.0 dB at fast, spreads dies by
up to a full step. The slow die gains 2.8 dB from 27 to -40 C and the fast die 1.4 dB, so dies that
match at 27 C part by 1.4 dB when cold. The table adds 1.1 dB at 85 C because the kit's HBT mismatch
(a 10 % area draw for every instance, whatever its size) moves the step from the reset code to the
chosen code by up to 0.7 dB, so a sample near a threshold takes the code next to the best one.
