# lna122 design note

## 1. The design

lna122 follows LNA1 of the published 122 GHz LNA paper (section II): two single-ended cascode stages,
each common emitter biased by a current mirror through a transmission line that is AC-shorted at its
far end, with line matching at the input, between the stages and at the output. The paper's stages
run 4.9 mA and 5.4 mA from 3.5 V and give about 7 dB each; its LNA1 measured 13.5 dB of gain and a
9.6 dB noise figure at 122 GHz against 16.1 dB and 8.3 dB in simulation (Table II).

Here the stages run 5.5 mA and 7.5 mA at code 0, 27 C, from 2.5 V. A 3-bit trim on both mirrors
takes the gain of every die to one target at 27 C from a single measurement.

## 2. Changes from the published design

Each change from the published design is listed below with its reason.

| change | reason |
|---|---|
| Supply lowered from 3.5 V to 2.5 V | Each cascode device's collector-emitter voltage must stay clear of the npn13G2 breakdown near 1.6 V. At 2.5 V the highest VCE of Q1 to Q4 is 1.43 V (fast, code 0, 2.625 V). |
| Top-plate ground shield dropped | The kit's stack and rules are used as they are. The ground return of each stage is modelled as a short emitter line (TL_E1, TL_E3) instead. |
| Lumped Q 15 line ladders replace the EM-solved lines | No EM solver is part of the flow. Each line is a ladder of 16 pi sections, each at most 15 degrees at 300 GHz, with a loss that gives a Q of 15 at 122 GHz. |
| 3-bit bias trim added | The HBT corner alone moves S21 by about ±5 dB, far more than the 2 dB gain spread allowed after trim. |
| PTAT reference for each mirror | A current proportional to absolute temperature holds the stages' transconductance over temperature better than a constant one. Each mirror has its own reference pin. |
| RF capacitors are cap_rfcmim sized to series-resonate near 122 GHz | The plate and feed inductance of a large MIM makes it inductive at 122 GHz. A 150 to 250 fF cap_rfcmim is a short there, and a larger cap_cmim behind a resistor decouples at low frequency. |
| A series resistor in each cascode base | An inductive base gives the CB emitter a negative resistance at high frequency. About 11 ohm of rsil keeps it positive up to 300 GHz (21.6 ohm least, signoff run). |
| Cascode-base network referenced to ground | With vcas tracking vcc, the common emitter's VCE grows with the supply. Two npn13G2 diodes and rppd set vcas near 2.05 V at 27 C, falling with temperature. |
| No CE-CB line (the paper's TL4, TL5) | A 50 ohm, 10 degree line gained 0.6 dB at slow, 85 C but 2.5 dB at fast, so it widened the process spread that the trim must absorb by 1.9 dB (schematic runs of the re-centred LNA). |

## 3. Networks

The networks were first sized for the most gain at tt, which left the gain peaking at 101 to 109 GHz
and 122 GHz on the falling slope at every corner. `make recentre` now searches the twelve line
lengths and DC blocks for the most gain of the slow die at 85 C, with the peak held within 118 to
130 GHz, S11, mu and NF targets, at slow, tt and fast, codes 0 and 7. TL_L1 was then shortened by
hand from 16.5 to 16.2 degrees for the slow die's slope. The slow die's gain at 122 GHz, 85 C and
2.375 V rose from 9.9 to 11.4 dB on the schematic.

A sensitivity run (every line ±15 %) showed that each line moves the peaks of all corners and codes
together: the fast die at code 7 peaks 13 GHz above the slow die at code 0 whatever the sizes,
because stage 2's input capacitance falls with its current. On the extracted core the six cases
peak at 116.7 to 129.8 GHz, so the slow die misses the 118 GHz bound (pending).

The noise figure of the slow die at 85 C is 9.68 dB on the extracted core, against 10 dB. The input
network moves it by at most 0.3 dB and stage 1's current by 0.1 dB, so it is set by the device at
that corner.

## 4. Bias feed

The feed of stage 1 is an 88 ohm, 62.7 degree line from the CE base to a 10 x 10 um cap_rfcmim, fed
through R_b (rppd, about 190 ohm) from the mirror. The feed bench gives the feed at the base 5.8 times
the base's own input impedance at 122 GHz on the extracted core (signoff run, tt), against at least 4.

The mirror diode is an Nx=1 npn13G2 against the common emitter's Nx=4. A resistor of 4·R_b in its
base link cancels the drop of the CE's base current in R_b. The block bench (benches/bias_block.sp,
`signoff sim signoff/lna122.toml bias_block --corner tt`, first cut) shows the CE current 7.7 % above
the bias-path equation at code 0. The mirror diode's VCE (0.9 V) is lower than the CE's (1.1 V), and
their Early effect and self-heating differ by that much.

## 5. Trim

### 5.1 DAC

A unit that is on takes current off its mirror diode. Stage 2's gain is flat at high current and
steep at low current, so a linear current law gives steps of 0.5 dB at the top and 2.5 dB at the
bottom. Stage 2's units are therefore npn13G2 diodes of the mirror diode's size with a 20 ohm emitter
resistor, so that the current divides by area and the stage current falls about as 1/(1 + code).
Stage 1's units keep a ΔVBE/R law with 0.6 kohm and take a smaller, linear share, bounded by S11 of
the fast die at -40 C. The window on the extracted core is shown below (`make window`, 27 C, 2.5 V).

| corner | code 0 | code 7 | depth | largest step | code 3 (reset) |
|---|---|---|---|---|---|
| slow | 14.62 dB | 4.70 dB | 9.92 dB | 1.52 dB | 10.72 dB |
| tt | 20.37 dB | 9.55 dB | 10.82 dB | 1.66 dB | 16.15 dB |
| fast | 25.16 dB | 13.01 dB | 12.15 dB | 1.84 dB | 20.32 dB |

Fast less slow at code 0 is 10.54 dB for the corners and 13.36 dB over the ten samples of each, so the
depth needed (that plus 1 dB) is 14.36 dB and the samples at the ends of the window sit at code 0 or 7.

### 5.2 Procedure

The tester measures S21 at 122 GHz once, at 27 C, 2.5 V and code 3. The one table in
model/trim_table.toml, generated by `make trim-table` from the window sweeps of all three corners,
turns that gain into the code with seven thresholds. G_t is 13.55 dB, the slow die's code-0 gain less
twice its standard deviation over the samples. The trim bench applies exactly this table in the same
ngspice run as the measurement, at every corner and sample.

### 5.3 Spread

The goal is at most 2 dB at each temperature extreme over process, supply and mismatch. Three
attempts are recorded in doc/attempts, and the current design gives 3.91 dB at -40 C and 3.82 dB at
85 C (signoff run, extracted). The measured terms are listed below.

| term | size | source |
|---|---|---|
| quantisation, up to one step | 1.5 to 1.8 dB | window |
| different gain slopes over temperature | slow +2.8 dB from 27 to -40 C, fast +1.4 dB | attempt 2 |
| mismatch of the step from the reset code to the chosen code | up to 0.7 dB | attempt 2 |
| samples beyond the window's ends | slow sample 1.6 dB under the slow corner, fast 1.3 dB over | window samples |
| supply | about 0.2 dB | spread rows |

The kit draws a 10 % area error for every npn13G2 instance whatever its size, so no device size
averages the mismatch of the four RF transistors out. An ideal per-die search on the same samples
still leaves 3.2 dB at -40 C and 3.8 dB at 85 C, so the goal is out of reach with three bits. It
stays pending with its figures.

## 6. Layout

layout/lna122_core.py draws the core from the kit's PCells with listed wires (doc/lna122_core_layout.png).
`signoff run signoff/lna122_core.toml` finds no DRC error and an LVS match with 343.8 fF of extracted
wiring. The first layout cost 1.3 dB of S21, mostly through 0.74 fF between the parallel base and
collector port lines. Each stage's port channel now runs b, f, e, so the AC-grounded feed line
screens the base, and the loss is 0.37 dB at tt.

## 7. Crossings

`make crossings` runs the extracted core at codes 0 and 7 where the ranges cross. No block stops
working, and every binding figure holds at the code a die of that kind takes.

| case | code | S21 | S11 | NF | mu | VCE max | VCB min |
|---|---|---|---|---|---|---|---|
| slow, -40 C, 2.375 V | 0 | 17.46 dB | -13.3 dB | 6.50 dB | 1.061 | 1.19 V | 0.18 V |
| fast, 85 C, 2.375 V | 7 | 11.89 dB | -10.9 dB | 7.12 dB | 1.045 | 1.23 V | 0.32 V |
| HBT fast, R and C slow, -40 C, 2.625 V | 7 | 15.98 dB | -9.6 dB | 4.61 dB | 1.055 | 1.32 V | 0.41 V |
| HBT fast, R and C slow, -40 C, 2.625 V | 0 | 27.54 dB | -9.5 dB | 4.07 dB | 1.030 | 1.33 V | 0.33 V |
| HBT slow, R and C fast, 85 C, 2.375 V | 0 | 12.33 dB | -15.1 dB | 9.72 dB | 1.045 | 1.31 V | 0.07 V |

The last case leaves 0.28 dB of NF margin and 0.07 V of VCB, under the 0.1 V target.
