# Peak and slope, attempt 2: every line 1.5 % shorter

## Change

Every line length in cells/lna122_net.spice was scaled by 0.985, to lift all peaks by about 1.5 %
and bring the slow die at code 0 above 118 GHz. Not kept.

## Figures

`signoff sim signoff/lna122.toml stability --corner slow,fast --at code=0,7 --at temp=27` on the
extracted core of commit 4d72a95, with the scaled networks in a working copy:

| case | peak, as built | peak, 0.985 | slope, as built | slope, 0.985 |
|---|---|---|---|---|
| slow, code 0 | 116.73 GHz | 117.43 GHz | -0.213 dB/GHz | -0.183 dB/GHz |
| slow, code 7 | 120.42 GHz | 121.18 GHz | -0.062 dB/GHz | -0.031 dB/GHz |
| fast, code 0 | 125.73 GHz | 126.55 GHz | +0.279 dB/GHz | +0.319 dB/GHz |
| fast, code 7 | 129.72 GHz | 130.60 GHz | +0.466 dB/GHz | +0.480 dB/GHz |

## Why it fell short

A 1.5 % shorter network moved the peaks by only 0.7 to 0.9 GHz, because the devices' capacitances
set much of each resonance. The span stayed at 13.2 GHz. The slow die still missed 118 GHz and the
slope limit, and the fast die at code 7 left the window at the top.
