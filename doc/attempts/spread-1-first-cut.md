# Gain spread, attempt 1: the first cut

## Change

The first cut as built: stage 1 at 5.5 mA and stage 2 at 7.5 mA at code 0, each mirror with seven
DAC units (npn13G2 Nx=1 with an rppd emitter resistor) that take a ΔVBE/R current off the mirror
diode. Stage 1's units take about 19 % of its current at code 7 and stage 2's about half. The code was
picked by a search over the eight codes for the one nearest G_t = 18.5 dB at 27 C and 2.5 V.

## Figures

From `signoff run signoff/lna122.toml` at commit 94d8007 (schematic core, no wire loads):

| figure | value |
|---|---|
| S21 at code 0, 27 C, slow / tt / fast | 13.2 / 18.5 / 22.5 dB |
| S21 moved by the eight codes at tt, 27 C | 1.3 dB |
| trimmed gain spread at -40 C | 10.48 dB |
| trimmed gain spread at 85 C | 11.53 dB |
| lowest of ten samples, slow, 85 C, 2.375 V | 9.40 dB |

## Why it fell short

The DAC's window was a sliver of the process spread. Stage 2 sat on the flat top of its gain
against current, so halving its current bought 1.3 dB while the HBT corner moved S21 by 10 dB.
Every slow die and every fast die sat clamped at an end of the code, so the trim removed almost
none of the process spread. The gain also peaked at 105 to 115 GHz, below the band.
