# lna122 design note

## 1. The design

lna122 follows LNA1 of the published 122 GHz LNA paper (section II): two single-ended cascode stages,
each common emitter biased by a current mirror through a transmission line that is AC-shorted at its
far end, with line matching at the input, between the stages and at the output. The paper's stages
run 4.9 mA and 5.4 mA from 3.5 V and give about 7 dB each; its LNA1 measured 13.5 dB of gain and a
9.6 dB noise figure at 122 GHz against 16.1 dB and 8.3 dB in simulation (Table II).

## 2. Changes from the published design

Each change from the published design is listed below with its reason.

| change | reason |
|---|---|
| Supply lowered from 3.5 V to 2.5 V | Each cascode device's collector-emitter voltage must stay clear of the npn13G2 breakdown near 1.6 V. At 2.5 V the highest VCE of Q1 to Q4 is 1.42 V (fast, code 0, 2.625 V). |
| Top-plate ground shield dropped | The kit's stack and rules are used as they are. The ground return of each stage is modelled as a short emitter line (TL_E1, TL_E3) instead. |
| Lumped Q 15 line ladders replace the EM-solved lines | No EM solver is part of the flow. Each line is a ladder of 16 pi sections, each at most 15 degrees at 300 GHz, with a loss that gives a Q of 15 at 122 GHz. |
| 3-bit bias trim added | The HBT corner alone moves S21 by about ±5 dB, far more than the 2 dB gain spread allowed after trim. |
| PTAT reference for each mirror | A current proportional to absolute temperature holds the stages' transconductance over temperature better than a constant one. Each mirror has its own reference pin. |
| RF capacitors are cap_rfcmim sized to series-resonate near 122 GHz | The plate and feed inductance of a large MIM makes it inductive at 122 GHz. A 150 to 250 fF cap_rfcmim is a short there, and a larger cap_cmim behind a resistor decouples at low frequency. |
| A series resistor in each cascode base | An inductive base gives the CB emitter a negative resistance at high frequency. About 11 ohm of rsil keeps it positive up to 300 GHz. |
| Cascode-base network referenced to ground | With vcas tracking vcc, the common emitter's VCE grows with the supply. Two npn13G2 diodes and rppd set vcas near 2.05 V at 27 C, falling with temperature. |

## 3. Stage

Each stage is an npn13G2 with Nx=4 as common emitter under an Nx=4 common base, at 5 to 7.5 mA
(1.25 to 1.9 mA per emitter). The common-base device has the common emitter's size, so both run at
one current density.

## 4. Bias feed

The feed of stage 1 is an 88 ohm, 62 degree line from the CE base to a 10 x 10 um cap_rfcmim, fed
through R_b (rppd, about 190 ohm) from the mirror. The feed bench gives the feed at the base 5.3 times
the base's own input impedance at 122 GHz (signoff run, tt, schematic), against at least 4.

The mirror diode is an Nx=1 npn13G2 against the common emitter's Nx=4. A resistor of 4·R_b in its
base link cancels the drop of the CE's base current in R_b. The block bench (benches/bias_block.sp,
`signoff sim signoff/lna122.toml bias_block --corner tt`) shows the CE current 7.7 % (stage 1) and
8.7 % (stage 2) above the bias-path equation at code 0, 5.7 % above the ratio without base currents.
The VCE of the mirror diode (0.9 V) is lower than the CE's (1.1 V), and the Early effect and self-heating of the two differ by that much; the error is carried into the corners work.

## 5. Trim

Code 0 leaves every DAC unit off. A unit that is on takes a PTAT ΔVBE/R current off the mirror diode.
In the first cut the eight codes move S21 by 1.3 dB at tt, 27 C, while S21 at code 0 is 13.3, 18.5
and 23.7 dB at slow, tt and fast. The trim bench searches the eight codes at 27 C and 2.5 V for the
code nearest G_t = 18.5 dB, which sits on the top edge of the tt window, so the trim clamps. The
spread after trim is 10.5 dB at -40 C and 11.5 dB at 85 C against 2 dB (signoff run, schematic).
