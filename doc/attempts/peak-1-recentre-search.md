# Peak and slope, attempt 1: networks re-centred by search

## Change

The first networks were sized for the most gain at tt and peaked at 105, 110 and 115 GHz at slow,
tt and fast (27 C, schematic). `make recentre` searched the twelve line lengths and the DC blocks
for the most gain of the slow die at 85 C with the peak held within 118 to 130 GHz at slow, tt and
fast, codes 0 and 7. TL_L1 was then shortened by hand from 16.5 to 16.2 degrees for the slow die's
slope. These are the networks in cells/lna122_net.spice today.

## Figures

`signoff run signoff/lna122.toml` at commit c899486, extracted core, 27 C:

| case | peak | slope at 122 GHz |
|---|---|---|
| slow, code 0 | 116.7 GHz | -0.213 dB/GHz |
| slow, code 7 | 120.4 GHz | -0.062 dB/GHz |
| fast, code 0 | 125.7 GHz | +0.279 dB/GHz |
| fast, code 7 | 129.7 GHz | +0.466 dB/GHz |

On the schematic with estimated wire loads the slow die's slope was -0.138 dB/GHz.

## Why it fell short

The six cases span 13 GHz against a window of 12 GHz. The search could place the span anywhere, but
not shrink it: the fast die's smaller capacitances move its peak 9 GHz above the slow die's, and
code 7 cuts stage 2's current to about an eighth, which lowers its input capacitance and moves the
peak up by a further 4 GHz. Extraction then added capacitance that moved the slow die below 118 GHz.
