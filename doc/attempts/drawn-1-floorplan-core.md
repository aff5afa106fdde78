# Drawn LNA, attempt 1: the core on one RF axis, networks re-centred

## Change

The core was redrawn as two islands with a 50 um gap (commit f367907 on the floor-plan branch):
each stage's CE base on its island's west edge and CB collector on its east edge at one height,
C_cb north of Q_cb with its ground k on the north edge, the mirror and DAC rows south. Ports b, c,
f and l moved up to TopMetal2 through via stacks, so the drawn lines can start on them, and each
stack (2.51 pH) is in its lead. `signoff run signoff/lna122_core.toml` passed (DRC 0, LVS match,
stage_current, both faults caught), and the code law held (stage 1 0.4996, stage 2 0.1519 of code 0
at tt). `make recentre` (240 evaluations, six workers) then searched the line lengths, the DC
blocks and TL_IS's Z0 on that core, with TL_IS held at 7 degrees or more for the gap.

## Figures

Leads of stage 1 on the floor-plan core, from `make leads`:

| lead | R | L | on the landed core |
|---|---|---|---|
| e1 | 0.141 ohm | 0.44 pH | 0.53 pH |
| b1 | 0.596 ohm | 2.69 pH | 0.80 pH |
| c2 | 0.721 ohm | 3.59 pH | 0.82 pH |
| f1 | 0.607 ohm | 2.65 pH | 0.36 pH |
| l1 | 0.981 ohm | 3.80 pH | 0.19 pH |
| k2 | 0.772 ohm | 2.71 pH | 1.70 pH |

The search's best point, extracted core with its leads, supply through its 1 nH lead:

| case | S21 | NF | S11 | mu |
|---|---|---|---|---|
| slow, 85 C, 2.375 V, code 0 | 9.85 dB | 10.14 dB | -13.98 dB | |
| tt, 27 C, code 0 | 18.09 dB | 6.86 dB | -13.27 dB | 1.060 |
| fast, 27 C, code 0 | 22.80 dB | 5.54 dB | -11.60 dB | 1.041 |
| highgain, -40 C, code 0 | 25.88 dB | 4.25 dB | -10.81 dB | 1.037 |

Before the search the slow die at 85 C, code 0 read 9.83 dB (lowest of ten samples, gain bench)
against 10.70 dB on the landed core.

## Why it fell short

The slow die sits at code 0, so nothing in the trim can give back what its RF path loses. The
stacks that carry b and c up to TopMetal2 add about 2.5 pH each to the base and collector leads,
and at slow and 85 C, where the stages have least gain, the search could move the peak back into
the band but not recover the 0.85 dB. NF at slow, 85 C rose above 10 dB with it. The floor plan
also departs from the drawn LNA's plan: each island is T-shaped (its DAC row overhangs the RF
column by 64 um west and 100 um east), e is 30 um south of k, and f is 12.7 um below b, so the
feed lines cannot leave b southward and the drawn LNA's script stops on it.

## Next

Keep the ports on Metal1 to Metal3 and let the drawn LNA make each transition to TopMetal2 with a
wide array at the line's start, so the stack sits in a line's first section rather than in series
with the device; narrow the DAC rows (two rows a mirror) so each island is a rectangle under its
RF column; bring e beside k through a wide Metal1 and Metal2 return and re-size C_cb with it.
