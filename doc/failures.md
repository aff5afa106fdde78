# lna122 design failures

Each entry gives the failure as it was seen, its cause and its fix.

## 1. The trim cannot reach its target

The trim bench clamps at tt: G_t = 18.5 dB lies on the top edge of the window of the eight codes
(17.2 to 18.5 dB at 27 C). Cause: the DAC takes at most about 19 % of stage 1's current and half of
stage 2's, and stage 2 sits on the flat top of its gain against current, so the codes move S21 by
1.3 dB against ±5 dB of process spread. Fix: open. The trim is revised with the corners, with both
stages following the code and the depth taken mainly from stage 2.

## 2. The gain peaks below the band

S21 peaks at 105, 110 and 115 GHz at slow, tt and fast (27 C, code 0; `make sim` shows 110 GHz at tt),
so 122 GHz sits on the falling
slope, where the HBT corner moves it most. Cause: the networks were sized for the most gain at tt and
122 GHz alone. Fix: open. The networks are re-centred with lower Q.

## 3. The main job read the wrong noise plot

`make sim` stopped with "no such plot named noise1". Cause: ngspice numbers plots in the order that
analyses make them, and after a multi-point noise analysis the current plot is the integrated noise.
Fix: the deck selects the spectral plot with `setplot previous`.
