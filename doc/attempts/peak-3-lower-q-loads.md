# Peak and slope, attempt 3: lower-Q load lines

## Change

An rsil resistor was put in series with each load-line short (C_l1 and C_l2), 6 ohm (w 6 um, l 4 um)
and then 12 ohm (l 8 um), to lower the Q of both load resonators and flatten the gain near the peak.
Not kept.

## Figures

`signoff sim signoff/lna122.toml stability --corner slow,fast --at code=0,7 --at temp=27` on the
extracted core of commit 4d72a95, with the resistors in a working copy:

| case | peak, 6 ohm | peak, 12 ohm | slope, 6 ohm | peak S21, 6 ohm |
|---|---|---|---|---|
| slow, code 0 | 118.19 GHz | 118.32 GHz | -0.101 dB/GHz | 12.75 dB |
| slow, code 7 | 121.47 GHz | 121.40 GHz | -0.013 dB/GHz | 3.02 dB |
| fast, code 0 | 127.21 GHz | 127.46 GHz | +0.200 dB/GHz | 23.45 dB |
| fast, code 7 | 131.00 GHz | 131.14 GHz | +0.319 dB/GHz | 13.62 dB |

The slow die's peak gain at code 0 fell from 15.24 to 12.75 dB. With 6 ohm, the gain bench at slow,
85 C, 2.375 V and code 0 (`signoff sim signoff/lna122.toml gain --corner slow`, ten samples) gave
8.82 to 9.55 dB, against at least 10.5 dB for the slow-die row and 10 dB for S21.

## Why it fell short

Lower Q met the slow die's peak and slope, but the span between the slow die at code 0 and the fast
die at code 7 stayed at 12.8 GHz, so the fast die at code 7 left the window at 131 GHz. The cost of
2.5 dB of the slow die's gain breaks the binding S21 row at slow, 85 C. The rows on the peak and the
slope cannot hold at both ends while stage 2 is trimmed to an eighth of its current.
