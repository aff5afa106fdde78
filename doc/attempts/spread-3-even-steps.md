# Gain spread, attempt 3: even steps on the drawn core

## Change

Aimed at the step. Stage 2's DAC units were made the mirror diode's size (npn13G2 Nx=1) with an
emitter rppd of 10 x 0.5 um (about 20 ohm), so the stage current falls about as 1/(1 + code), and
stage 1's units were given a shorter rppd (1 x 2 um) so that stage 1 takes a larger share of the
first codes. On the schematic this evens the steps at fast to 1.37 to 1.81 dB, against 1.04 to 1.98 dB
in attempt 2. From this attempt on, every figure is taken on the extracted core.

## Figures

`make window`, `make trim-table` and `make ideal-spread` on the extracted core of commit ecd7141's
circuit:

| figure | slow | tt | fast |
|---|---|---|---|
| S21 at code 0, 27 C | 14.62 dB | 20.37 dB | 25.16 dB |
| depth, code 0 less code 7 | 9.92 dB | 10.82 dB | 12.15 dB |
| largest step | 1.52 dB | 1.66 dB | 1.84 dB |
| standard deviation of the reset code's gain, ten samples | 0.70 dB | 1.00 dB | 1.60 dB |

Fast less slow at code 0 is 10.54 dB without mismatch and 13.36 dB over the samples, so the depth
needed is 14.36 dB against the 12.15 dB reached. G_t = 13.55 dB.

| spread over tt, slow, fast, 2.375 and 2.625 V, ten samples | table | ideal per-die search |
|---|---|---|
| -40 C | 3.91 dB | 3.17 dB |
| 85 C | 3.82 dB | 3.82 dB |

## Why it fell short

The steps are even, but the extracted core's samples spread the code-0 gain by 13.4 dB from the
lowest slow sample to the highest fast one, 2.8 dB more than the corners alone. The kit draws a 10 %
area error for every npn13G2 instance whatever its size, so each of the four RF transistors moves
its stage's gain by itself and no device size averages it out. The fast samples above the window sit
at code 7 and the slow samples below it at code 0, so even an ideal search leaves 3.2 to 3.8 dB. A
deeper window would make the steps larger again.
