# lna122 design note

## 1. The design

lna122 follows LNA1 of the published 122 GHz LNA paper (section II): two single-ended cascode stages,
each common emitter biased by a current mirror through a transmission line that is AC-shorted at its
far end, with line matching at the input, between the stages and at the output. The paper's stages
run 4.9 mA and 5.4 mA from 3.5 V and give about 7 dB each; its LNA1 measured 13.5 dB of gain and a
9.6 dB noise figure at 122 GHz against 16.1 dB and 8.3 dB in simulation (Table II).

Here the stages run 6.0 mA and 5.6 mA at code 0, tt, 27 C, from 2.5 V (6.01 and 5.59 mA in the register-DAC bench of `signoff run signoff/lna122.toml` at commit 6b36149, extracted with the drawn leads). A 3-bit trim on both mirrors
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
| RF capacitors are cap_rfcmim sized for their series resonance | The plate and feed inductance of a large MIM makes it inductive at 122 GHz. A 100 to 250 fF cap_rfcmim is a short there, and a larger cap_cmim behind a resistor decouples at low frequency. C_cb (8.5 um, 112 fF) is sized with its drawn lead of 1.70 pH, because a more inductive CB base makes the LNA unstable (section 6.2). |
| A series resistor in each cascode base | An inductive base gives the CB emitter a negative resistance at high frequency. About 11 ohm of rsil keeps it positive up to 300 GHz (11.4 ohm least at either CB emitter, probed in the circuit, signoff run at 6b36149). |
| Cascode-base network referenced to ground | With vcas tracking vcc, the common emitter's VCE grows with the supply. Two npn13G2 diodes and rppd set vcas near 2.05 V at 27 C, falling with temperature. |
| No CE-CB line (the paper's TL4, TL5) | A 50 ohm, 10 degree line gained 0.6 dB at slow, 85 C but 2.5 dB at fast, so it widened the process spread that the trim must absorb by 1.9 dB (schematic runs of the re-centred LNA). |

## 3. Networks

The networks were first sized for the most gain at tt, which left the gain peaking at 101 to 109 GHz
and 122 GHz on the falling slope at every corner. `make recentre` searches the twelve line lengths
and DC blocks for the most gain of the slow die at 85 C, with the peak held within 118 to 130 GHz,
S11, mu, NF and both bias feeds as targets, at slow, tt, fast and highgain, codes 0 and 7. Today's
sizes come from its run on the extracted core with the drawn leads (300 evaluations, commit
6e5b4dc). The search lengthened TL_F3 from 52.7 to 64.2 degrees for stage 2's feed and TL_L2 and
TL_OUT by 5.4 and 7.5 degrees, and left stage 2's emitter return at 2.8 pH with its lead.

A sensitivity run (every line ±15 %) showed that each line moves the peaks of all corners and codes
together: the fast die at code 7 peaks about 13 GHz above the slow die at code 0 whatever the sizes,
because stage 2's input capacitance falls with its current. On the extracted core with its leads the
eight cases peak at 117.9 to 131.3 GHz (signoff run at 6b36149), so both ends miss the window
(signoff/pending).

The noise figure of the slow die at 85 C is 9.97 dB on the extracted core, against 10 dB. After the
re-centring it was 10.035 dB at code 0. The input network and stage 1's reference moved it by at
most 0.02 dB, and stage 2's reference set it: 1.40 mA at 27 C in place of 1.775 mA gives 9.974 dB at
code 0 (doc/failures.md, note 20). The table now takes the slow die to code 1, where the noise
figure is 9.97 dB and S21 10.09 dB.

## 4. Bias feed

The feed of stage 1 is an 88 ohm, 63.0 degree line from the CE base to a 10 x 10 um cap_rfcmim, fed
through R_b (rppd, about 190 ohm) from the mirror, and stage 2's is an 89 ohm, 64.2 degree line. The
feed bench builds the LNA from the cells with each base node parted three ways by chokes (the base's
lead, the feed, the driving network) and probes each in the circuit. Over every corner and code the
feed is at least 4.62 (stage 1) and 4.12 (stage 2) times the base's own input impedance at 122 GHz
(signoff run at 6b36149, extracted), against at least 4.

The mirror diode is an Nx=1 npn13G2 against the common emitter's Nx=4. A resistor of 4·R_b in its
base link cancels the drop of the CE's base current in R_b. The block bench (benches/bias_block.sp
probes the core's own devices, `signoff sim signoff/lna122.toml bias_block --corner tt --schematic`
at commit 6b36149) shows the CE currents 6.8 % and 6.5 % above the bias-path equation at code 0. The
mirror diode's VCE (0.9 V) is lower than the CE's (1.1 V), and their Early effect and self-heating
differ by that much.

## 5. Trim

### 5.1 DAC

A unit that is on takes current off its mirror diode. Stage 2's gain is flat at high current and
steep at low current, so a linear current law gives steps of 0.5 dB at the top and 2.5 dB at the
bottom. Stage 2's units are therefore npn13G2 diodes of the mirror diode's size with a 20 ohm emitter
resistor, so that the current divides by area and the stage current falls about as 1/(1 + code).
Stage 1's units keep a ΔVBE/R law with 0.6 kohm and take a smaller, linear share, bounded by S11 of
the fast die at -40 C. Every unit has an 18 kohm rhigh bleed beside its switch. An off unit then
keeps about 10 uA, because the npn13G2 model's self-heating stalls at zero current and the extracted
netlist carries no selft=0. The window on the extracted core is shown below (`make window`, 27 C,
2.5 V, circuit ba38e05).

| corner | code 0 | code 7 | depth | largest step | code 3 (reset) |
|---|---|---|---|---|---|
| slow | 14.71 dB | 5.42 dB | 9.29 dB | 1.40 dB | 10.99 dB |
| tt | 20.44 dB | 10.31 dB | 10.13 dB | 1.53 dB | 16.40 dB |
| fast | 25.21 dB | 13.84 dB | 11.37 dB | 1.71 dB | 20.59 dB |

Fast less slow at code 0 is 10.50 dB for the corners and 12.49 dB over the ten samples of each, so the
depth needed (that plus 1 dB) is 13.49 dB. The fast samples above the window sit at code 7.

### 5.2 Procedure

The tester measures S21 at 122 GHz once, at 27 C, 2.5 V and code 3. The one table in
model/trim_table.toml turns that gain into the code with seven thresholds. It is generated by
`make trim-table` from the model's fits of all four corners (fits of revision 3d81af5, model records,
section 4). G_t is 13.91 dB, the model's slow die's code-0 gain less 0.652 dB, twice the standard
deviation of that gain over the window samples. The trim bench applies exactly this table in the
same ngspice run as the measurement, at every corner and sample. The nominal dies take code 1
(slow, measured at 10.991 dB against a first threshold of 10.864 dB), code 5 (tt, 16.402 dB
against a fifth threshold of 16.127 dB) and code 7 (fast), and none is clamped (trim bench in
`signoff run signoff/lna122.toml`, commit 875e5c0, nominal runs). The highgain die measures
21.952 dB and takes code 7, which leaves it 1.90 dB above G_t at 27 C, so it is clamped
(`signoff sim signoff/lna122.toml trim --corner highgain`, commit a3a2c97).

A die is clamped when the code that the table picks leaves its 27 C gain more than half a step from
G_t, which happens when the die's own step from code 3 to the chosen code differs from the table's
by more than the die's distance from the nearest threshold. The window samples (`make window`, ten
samples at each corner, circuit ba38e05) give the standard deviation of that difference below.

| code | 0 | 1 | 2 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| slow | 0.26 dB | 0.19 dB | 0.10 dB | 0.17 dB | 0.25 dB | 0.25 dB | 0.33 dB |
| tt | 0.32 dB | 0.22 dB | 0.12 dB | 0.19 dB | 0.28 dB | 0.29 dB | 0.38 dB |
| fast | 0.42 dB | 0.28 dB | 0.13 dB | 0.21 dB | 0.29 dB | 0.27 dB | 0.33 dB |

Circuit 2de4668, before the dummies beside the CEs, gave 0.16 to 0.51 dB from another draw of
the same seeds (doc/failures.md, note 16): ten samples fix σ only to about a quarter of itself.

With a step of 1.4 to 1.7 dB and a die's distance from the nearest threshold spread evenly over
half a step, a prediction error of standard deviation σ clamps a die with a probability of about
0.8·σ/step, 5 to 24 % here. The signoff run at commit 875e5c0 clamps 6 of 30 samples, and earlier
runs clamped 3 and 4. No clamp in 30 samples would need σ near 0.01 dB, ten to forty times less
than the 10 % area draw of each npn13G2 in the DAC and the stages gives, so the clamped row stays
pending with its figure.

### 5.3 Spread

The goal is at most 2 dB at each temperature extreme over process, supply and mismatch. Five
attempts are recorded in doc/attempts. The best figures are 3.60 dB at -40 C (signoff run at commit
ac825aa) and 2.59 dB at 85 C (commit c899486), and the current design gives 4.32 dB and 4.28 dB
(commit 875e5c0, extracted core with its dummies). Between these runs the dummies re-drew every
mismatch sample, and the extreme samples set both figures: at 85 C a fast sample that measures
1.6 dB above the fast corner at the reset code and stays 2.1 dB above G_t at code 7, at -40 C a
slow sample at code 0 and a clamped fast sample. The measured terms are listed below.

| term | size | source |
|---|---|---|
| quantisation, up to one step | 1.4 to 1.7 dB | window |
| different gain slopes from 27 to -40 C | slow +2.75 dB at code 1, fast +1.01 dB at code 7 | signoff run, nominal dies |
| fast samples above the window | up to 1.3 dB over the fast corner at code 0 (window samples), 1.6 dB at the reset code (spread rows) | window samples, signoff run |
| mismatch of the step from the reset code to the chosen code | clamps 3 to 6 of 30 samples | signoff runs |
| supply | about 0.2 dB | spread rows |

The kit draws a 10 % area error for every npn13G2 instance whatever its size, so no device size
averages the mismatch of the four RF transistors out. With three bits the cold spread cannot close:
the slope difference alone takes 1.74 dB of the 2 dB before any step is counted. Both goals stay
pending with their figures. On the redrawn core with its leads and the four-corner table (signoff
run at 6b36149) the spreads are 3.80 dB at -40 C and 2.96 dB at 85 C, and 3 of 40 samples are
clamped (doc/attempts/spread-6).

## 6. Layout and wiring

### 6.1 The drawn core

layout/lna122_core.py draws the core from the kit's PCells with listed wires
(doc/lna122_core_layout.png). It measures 332.3 by 43.0 um (14301 um2 at 6e5b4dc), and `signoff run
signoff/lna122_core.toml` finds no DRC error and an LVS match. Each stage sits on its own side edge,
stage 2 mirrored. Q_ce and Q_cb stand in the outer column above C_cb, with C_d beside C_cb, and
Q_ce's base and Q_cb's collector leave through the side edge within 2.4 um. The emitter, feed and
load ports are on the top edge, and C_cb's lower plate is the k port on the bottom edge. The DAC
rows fill the middle with R_c1, vcc and R_c2 above them, and the quiet grounds of the mirrors, the
DAC and the substrate ties land on a Metal1 and Metal2 plane with gnd ports along the bottom edge.

Every RF and stage-current path has via arrays: 90 Via2 on each emitter, 90 Via1 under each CE
collector, 126 cuts a level and 35 TopVia1 in each C_cb plate stack, and arrays on the DAC units'
straps, resistor pins and switch fingers. Each mirror diode stands beside its CE with a dummy on its
other side, and the DAC rows keep a dummy at each end. The CE has no dummy on its outer side,
because its base and emitter leave the core at that corner (signoff/pending, layout-matching).

### 6.2 Leads in the benches

The sign-off extraction carries capacitance only. Magic extracts no inductance, and with
parasitics "rc" signoff gives an npn13G2's nets no resistance. The drawn wiring of each RF branch
therefore reaches the benches as a series R and L between the core's port and the network node it
meets, in the top level (cells/lna122.spice). The layout script writes each branch's strips and via
arrays into layout/lna122_leads.toml, and `make leads` turns that table into cells/lna122_leads.spice
with model/wiring.py. The wiring model takes per-cut and sheet resistance, heights and thicknesses
from the kit's parasitic technology file (typical corner), gives a strip the inductance of a
Hammerstad and Jensen microstrip over its plane (here the substrate) and a via stack that of a round
bar of its height, and adds the pieces of a branch in series. tests/test_wiring_gds.py reads the GDS
that `make layout` draws and fails when a strip's length or width or a via level's cut count differs
from the table. The branches of stage 1 are listed below; stage 2's are the same.

| branch | drawn lead | R | L |
|---|---|---|---|
| e1, CE emitter | 90 Via2, Metal3 1.9 x 7.4 um to the top edge | 0.122 ohm | 0.53 pH |
| b1, CE base | Metal1 2.4 x 2.1 um to the side edge | 0.127 ohm | 0.80 pH |
| c2, CB collector | Metal1 2.4 x 2.0 um to the side edge | 0.133 ohm | 0.82 pH |
| f1, feed end | Metal1 1.5 x 4.0 um to the top edge | 0.042 ohm | 0.36 pH |
| l1, load end | Metal1 1.0 x 6.0 um to the top edge | 0.018 ohm | 0.19 pH |
| k2, C_cb branch | Q_cb base to R_g on Metal1, R_g to the plate on one stack, lower plate as the port | 0.413 ohm | 1.70 pH |

Each emitter line TL_E was shortened by its drawn lead, so that lead and line together give 2.2 pH
(stage 1) and 2.8 pH (stage 2), the values that the re-centring settled on. The emitter's 0.122 ohm
is under the 0.15 ohm at which its drop would shift the mirror by 1 mV. The C_cb branch adds 1.70 pH
to the cap_rfcmim model, more than the 1 pH that would leave C_cb's sizing alone, so C_cb was
re-sized with its lead. At 10.25 um, which keeps the old series resonance, mu at highgain, -40 C,
code 0 was 0.716 at 122 GHz. At 8.5 um it is 1.053 (doc/failures.md, note 19). The branch's series
elements are lumped at the k port, although R_g to the plate lies between node g and the plate, so
the lumped lead also stands in series with R_d's path, which carries no RF current of note.

### 6.3 What the view leaves out

The ports sit on Metal1, Metal3 and Metal5 at the core's edge. The lines outside the core are
lumped, so their own transition to a line drawn on TopMetal2 belongs to the line and is in no bench.
A Metal1 to TopMetal2 stack on 2 x 2 um is 4.25 pH by the wiring model. Adding 4.25 pH to every b,
c, f and l lead moved the tt die's peak from 122.0 to 120.4 GHz, left S21 at tt, code 0 at 20.7 dB
at the peak and kept mu at 1.048 or more at highgain, -40 C, codes 0 and 7 (stability bench, a
working copy at e220fdf). The mutual inductance between pieces is not counted, and no EM solver has
checked the wiring model.

### 6.4 Cross-check with resistance

`make rc-check` extracts the same GDS with parasitics "rc" (outside CI) and runs the stability
bench and a bench of S21, S11, NF and the stage currents on both views, in the same networks with
the same leads. The table below gives the cases at code 0 and code 7 (build/rc_check/rc_check.md,
circuit e220fdf, drawn core at 6e5b4dc).

| case | S21, sign-off / RC | NF, sign-off / RC | mu, sign-off / RC | stage 2 current, sign-off / RC |
|---|---|---|---|---|
| tt, 27 C, code 0 | 19.98 / 20.04 dB | 6.75 / 6.72 dB | 1.058 / 1.060 | 5.585 / 5.566 mA |
| tt, 27 C, code 7 | 6.89 / 7.50 dB | 7.93 / 7.82 dB | 1.058 / 1.060 | 0.847 / 0.886 mA |
| fast, -40 C, code 0 | 26.03 / 25.93 dB | 4.31 / 4.30 dB | 1.042 / 1.045 | 4.584 / 4.579 mA |
| fast, -40 C, code 7 | 11.26 / 11.81 dB | 5.16 / 5.10 dB | 1.042 / 1.045 | 0.662 / 0.695 mA |
| highgain, -40 C, code 0 | 27.51 / 27.54 dB | 4.23 / 4.22 dB | 1.055 / 1.052 | 4.646 / 4.640 mA |
| highgain, -40 C, code 7 | 13.49 / 14.12 dB | 4.82 / 4.77 dB | 1.062 / 1.059 | 0.686 / 0.720 mA |

S11 moves by at most 0.25 dB. The views differ most at code 7, where the DAC units' drawn wiring,
which only the RC view holds, raises stage 2's code-7 current by 4.6 to 5.0 % and its ratio to code
0 from 0.152 to 0.159 at tt, within 10 % of the sign-off view's law. Stage 1's ratio moves by 1.8 %.
The first drawn core, with single cuts, lost 6.1 dB of S21 at tt, code 0 in the same comparison.
Neither view carries inductance, and the RC view gives the npn13G2 nets no resistance, so the
leads in the networks carry those, and the RC view counts the lead strips' resistance twice, once
in the extraction and once in the lead.

### 6.5 Supply, lines and the drawn LNA

Every bench feeds vcc through 1 nH and 0.2 ohm to the chip, where 20 pF of cap_cmim behind a
0.5 ohm rsil decouples it (lna122_supply). Without the bank mu at tt, 27 C, code 0 was -3.05 at
60 GHz. With it mu is at least 1.052 over every corner, code and temperature (signoff run in CI at
caaa134), and the lead and bank resonate near 1.1 GHz, which the loop bench resolves with 500
points a decade.

The line model (model/lines.py) solves the kit's cross-section by finite differences. The table
below gives its lines at 122 GHz (`python model/lines.py`, commit 1c5078b, 6 % of the plane slit).

| Z0 | width | length per degree | eps_eff | R at 1 GHz | R at 122 GHz | Q |
|---|---|---|---|---|---|---|
| 41 ohm | 22.25 um | 3.695 um | 3.413 | 1.95 ohm/mm | 5.55 ohm/mm | 34.9 |
| 50 ohm | 15.09 um | 3.723 um | 3.362 | 2.31 ohm/mm | 6.99 ohm/mm | 33.5 |
| 63 ohm | 8.58 um | 3.747 um | 3.319 | 2.96 ohm/mm | 9.52 ohm/mm | 30.8 |
| 71 ohm | 5.90 um | 3.753 um | 3.308 | 3.57 ohm/mm | 11.50 ohm/mm | 28.7 |
| 82 ohm | 3.26 um | 3.750 um | 3.313 | 5.09 ohm/mm | 15.18 ohm/mm | 25.1 |
| 88 ohm | 2.20 um | 3.743 um | 3.325 | 6.71 ohm/mm | 17.94 ohm/mm | 22.9 |

The 2 um TopMetal2 floor draws at most 89.3 ohm, so TL_ESD was moved from 90 to 88 ohm at its
length; the slow die's S21 at 85 C, code 0 stayed at 10.70 dB. The core redrawn on one RF axis, with
its ports on TopMetal2, lost the slow die 0.85 dB through the stacks on b and c and is kept out of
the tree (doc/attempts/drawn-1-floorplan-core.md). The whole LNA is therefore not drawn yet, and
the view still leaves out coupling between lines, their bends, the plane's own inductance and any
EM solution.

## 7. Crossings

`make crossings` runs the extracted core at codes 0 and 7 where the ranges cross (commit c899486).
No block stops working, and every binding figure holds at the code a die of that kind takes.

| case | code | S21 | S11 | NF | mu | VCE max | VCB min |
|---|---|---|---|---|---|---|---|
| slow, -40 C, 2.375 V | 0 | 17.65 dB | -13.0 dB | 6.46 dB | 1.061 | 1.19 V | 0.18 V |
| fast, 85 C, 2.375 V | 7 | 12.73 dB | -10.9 dB | 6.83 dB | 1.045 | 1.24 V | 0.30 V |
| HBT fast, R and C slow, -40 C, 2.625 V | 7 | 16.79 dB | -9.5 dB | 4.43 dB | 1.054 | 1.32 V | 0.39 V |
| HBT fast, R and C slow, -40 C, 2.625 V | 0 | 27.77 dB | -9.5 dB | 4.05 dB | 1.030 | 1.33 V | 0.33 V |
| HBT slow, R and C fast, 85 C, 2.375 V | 0 | 12.44 dB | -14.9 dB | 9.69 dB | 1.045 | 1.32 V | 0.09 V |

The last case leaves 0.31 dB of NF margin and 0.09 V of VCB, under the 0.1 V target.

The highgain corner's own cases were run later, at commit ea2f25f on circuit 3d81af5, by the two
steps of `make crossings` with its pool held to two simulations. The highgain die takes code 7, and code 0 is listed for mu.

| case | code | S21 | S11 | NF | mu | VCE max | VCB min |
|---|---|---|---|---|---|---|---|
| highgain, -40 C, 2.625 V | 7 | 17.05 dB | -9.5 dB | 4.42 dB | 1.054 | 1.32 V | 0.39 V |
| highgain, -40 C, 2.625 V | 0 | 27.67 dB | -9.5 dB | 4.05 dB | 1.036 | 1.33 V | 0.33 V |
| highgain, 85 C, 2.375 V | 7 | 14.43 dB | -10.7 dB | 6.55 dB | 1.070 | 1.25 V | 0.28 V |
