# lna122 datasheet

## 1. Description

lna122 is a 122 GHz low-noise amplifier for the receive channel of an imaging-radar sensor chip,
delivered as hard IP on IHP SG13G2. Two single-ended npn13G2 cascode stages follow LNA1 of the
published 122 GHz LNA paper (section II) at a 2.5 V supply. Each common emitter is biased by its own
current mirror through a feed line that is AC-shorted at its far end, so the base sees a high
impedance at 122 GHz. A PTAT reference current feeds each mirror, and a 3-bit current DAC on both
mirror diodes trims the gain. The code is held by a small serial register (lna122_trim) whose
outputs drive the DAC's switches at vdig.

The drawn core (lna122_core) holds both stages, both mirrors with their DAC units, the bias
decoupling resistors, the cascode base capacitors and the collector feed resistors. Each RF branch
leaves it at its own port on the edge, and its drawn wiring is carried as a series R and L between
that port and the networks. The input, inter-stage and output lines are lumped Q 15 ladders and sit
outside the core, with the line-end shorts, the DC blocks, the pads and the cascode-base network.

```
rfin ─ TL_IN ─ C_in ─ b1 ─[Q1 CE / Q2 CB]─ c2 ─ C_is ─ b3 ─[Q3 CE / Q4 CB]─ c4 ─ C_out ─ TL_OUT ─ rfout
                      │                     │           │                     │
                    TL_F1                 TL_L1       TL_F3                 TL_L2
                      │                                 │
iptat1 ─► mirror Q5 + DAC ◄─ trim[2:0] ◄─ lna122_trim ─► mirror Q6 + DAC ◄─ iptat2
```

## 2. Ports

The ports of the LNA (subcircuit lna122 in cells/lna122.spice) are listed below.

| port | direction | description |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC-coupled |
| rfout | output | RF output, 50 ohm, AC-coupled |
| vcc | supply | 2.5 V |
| gnd | supply | ground |
| iptat1 | input | PTAT reference current of stage 1, 1.50 mA at 27 C |
| iptat2 | input | PTAT reference current of stage 2, 1.40 mA at 27 C |
| trim2, trim1, trim0 | input | trim code at vdig levels, from lna122_trim |

The ports of the trim register (module lna122_trim in rtl/lna122_trim.sv) are listed below.

| port | direction | description |
|---|---|---|
| rst_n | input | asynchronous reset, active low, sets code 3 |
| sclk | input | serial clock, up to 50 MHz |
| sen | input | frame enable, high during a frame of three bits |
| sdi | input | serial data, MSB first, sampled on the rising edge of sclk |
| sdo | output | read-back, changed on the falling edge of sclk |
| trim[2:0] | output | trim code to the DAC |

## 3. Operating conditions

The IP is specified over the conditions below. The sign-off corners combine them as tt (2.5 V,
27 C), slow (ss devices, 2.375 V, -40 C), fast (ff devices, 2.625 V, 85 C) and highgain, and every
RF row is also run at -40, 27 and 85 C at each corner. The highgain corner is the crossing of most
gain (ss MOS with vdig at 1.08 V, bcs HBT, wcs resistors and capacitors, 2.625 V, -40 C). The power
and gain-spread rows are held at the corners that the specification names.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vcc | 2.375 | 2.5 | 2.625 | V |
| vdig | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| frequency | 122 | | 123 | GHz |
| sclk | | | 50 | MHz |
| supply lead to the vcc pad | | | 1 | nH |

Every bench feeds vcc through 1 nH and 0.2 ohm, as a bond wire or a probe needle does. The chip
holds 20 pF of cap_cmim behind a 0.5 ohm rsil across vcc (lna122_supply in
cells/lna122_net.spice). Without it the lead resonates with the load shorts and the LNA oscillates
near 60 GHz (mu -3.05 at tt, 27 C, code 0). The lead and the bank resonate near 1.1 GHz, where
the 0.5 ohm damps them.

## 4. Electrical characteristics

The figures below are the worst over the sign-off corners and -40, 27 and 85 C, at the code that
the trim table picks, from `signoff run signoff/lna122.toml` in CI on a fresh clone at commit
caaa134, with vcc fed through a 1 nH, 0.2 ohm lead to its pad and the chip's 20 pF of supply
decoupling (section 3). The source column
says whether a figure comes from the extracted core, the schematic or the model. Extracted figures
come from the core's capacitance-only extraction with each RF branch's drawn lead (series R and L
from the wiring model) in the networks. They leave out the inductance between the pieces of a lead,
the npn13G2 nets' own wiring resistance, which no extraction here gives, and any transition from a
port to a line drawn on another metal (design note, section 6.3).

| parameter | condition | limit | worst | at | source |
|---|---|---|---|---|---|
| S21 after trim | 122 GHz, 50 ohm | at least 10 dB | 10.13 dB | slow, 85 C | extracted |
| S21 after trim, typical | tt, 27 C | at least 10 dB | 12.39 dB | tt, 27 C | extracted |
| noise figure | 122 GHz, source at 290 K | at most 10 dB | 9.97 dB | slow, 85 C | extracted |
| S11 | 122 to 123 GHz | at most -8 dB | -10.91 dB | fast, -40 C | extracted |
| stability factor mu | 1 to 300 GHz, every code, supply lead | above 1 | 1.052 | fast, -40 C, code 1 | extracted |
| power | tt, every code, at the supply | at most 45 mW | 36.82 mW | code 0 | extracted |
| model S21 against the transistors | 122 GHz, trimmed code | within 1 dB | 0.24 dB | slow, 85 C | model and extracted |
| gain spread after trim | -40 C, process, supply, ten samples | at most 2 dB | 3.88 dB | | extracted |
| gain spread after trim | 85 C, process, supply, ten samples | at most 2 dB | 2.92 dB | | extracted |
| voltage gain into the mixer input | 100 ohm and 30 fF, after trim | none | 12.1 to 19.7 dB | | extracted |
| S21 of the slowest die | slow, 85 C, 2.375 V, code 0, ten samples | at least 10.5 dB | 10.70 dB | | extracted |
| feed over base impedance | 122 GHz, every code, stage 1 / stage 2 | at least 4 | 4.62 / 4.12 | highgain / fast, code 7 | extracted |

The slow die's S21 at 85 C after trim has 0.13 dB of margin, because the table takes it to code 1
(the slow die without trim, at code 0, keeps 10.70 dB over its ten samples). The spread after trim
is the schematic's row in the specification and is judged here on the extracted core, which is
stricter. Over the spread rows' samples the least S21 after trim at 85 C is 9.88 dB (slow, 2.375 V,
sample 1), which the locked stretch row at 10 dB prints. The noise figure's stretch row (at most
8 dB) is missed at slow (27 and 85 C) and tt (85 C), and the S11 stretch row (at most -12 dB) at fast
and highgain at -40 C.

## 5. Gain before and after trim

The table below gives S21 at 122 GHz at the reset code (before trim) and at the code that the
table picks (after trim), at each corner's supply, from `make plots` on the extracted core with its
leads (circuit e220fdf, trim table of commit 6b36149). The code is picked at 27 C and 2.5 V and then
held at every temperature.

| corner | supply | code | -40 C before | -40 C after | 27 C before | 27 C after | 85 C before | 85 C after |
|---|---|---|---|---|---|---|---|---|
| slow | 2.375 V | 1 | 11.51 dB | 15.27 dB | 9.17 dB | 12.65 dB | 6.87 dB | 10.09 dB |
| tt | 2.5 V | 4 | 16.03 dB | 14.02 dB | 14.30 dB | 12.36 dB | 12.51 dB | 10.65 dB |
| fast | 2.625 V | 5 | 19.24 dB | 15.07 dB | 18.12 dB | 13.96 dB | 16.91 dB | 12.82 dB |
| highgain | 2.625 V | 7 | 21.38 dB | 13.49 dB | 20.14 dB | 12.37 dB | 18.73 dB | 11.20 dB |

The curves below come from the same run, at 27 C and the trimmed code.

![S21 and NF against frequency](lna122_s21_nf.png)

![S21 against code](lna122_s21_code.png)

## 6. Trim procedure

A tester measures S21 at 122 GHz once, at 27 C, 2.5 V and the reset code 3, and knows no corner. One
fixed table of seven thresholds on that gain gives the code, the same for every die. A gain below
the first threshold gives code 0, and a higher code takes the gain down by about 1.5 to 2 dB a step.
The table is held in model/trim_table.toml and read by model/trim.py.

The committed table is given below. It was generated by `make trim-table` from the model's fits of
tt, slow, fast and highgain (fits of revision e220fdf), with G_t's margin for mismatch from the
window sweeps' ten slow samples (0.944 dB, twice their standard deviation, `make window` at
e220fdf).

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| measured gain at code 3 from | | 9.142 dB | 10.619 dB | 12.315 dB | 14.184 dB | 16.212 dB | 18.316 dB | 20.041 dB |

The target G_t is 13.23 dB at 27 C. With this table the nominal dies take code 1 (slow), 4 (tt),
5 (fast) and 7 (highgain), and none is clamped (trim bench in `signoff run signoff/lna122.toml`,
commit 6b36149). The window on the extracted core is shown below (`make window`, 27 C, 2.5 V,
circuit e220fdf).

| corner | code 0 | code 7 | depth | largest step |
|---|---|---|---|---|
| slow | 14.36 dB | 2.51 dB | 11.85 dB | 1.76 dB |
| tt | 19.98 dB | 6.89 dB | 13.09 dB | 1.96 dB |
| fast | 24.60 dB | 10.10 dB | 14.50 dB | 2.22 dB |
| highgain | 25.66 dB | 12.31 dB | 13.35 dB | 2.03 dB |

Over the samples too, the highgain die at code 0 lies 12.91 dB above the slow die, so a depth of
13.91 dB would take every sample to G_t. Fast has 14.50 dB and highgain 13.35 dB.

## 7. Trim register

The register takes frames on sclk, sen and sdi. A frame starts when sen rises, and while sen is
high sdi is sampled on each rising edge of sclk, MSB first. When sen falls after exactly three
rising edges, the three bits become the code on trim[2:0], which drives the DAC switches. A frame
of any other length leaves the code unchanged. A pulse on sen over a running sclk, such as a frame
for another receiver on a shared bus, is therefore ignored unless it spans exactly three rising
edges. sclk must be low while sen falls, and it may run while sen is low.

sdo changes on each falling edge of sclk to the third-last bit received. The master samples it on
the rising edges, so the first three bits of a frame read back the last three bits received, MSB
first, with half a period of hold. After a loaded frame these bits are the code. After a frame of
another length they are the last bits of that frame, which the code does not hold.

rst_n is asynchronous. It sets the code to 3, sets the bits that read back to 011 and ends a frame
in progress. Bits received after rst_n rises count as a new frame, so the code stays 3 until a
whole frame of three bits arrives.

The frame timing at the 50 MHz limit is listed below.

| parameter | min | unit |
|---|---|---|
| sclk period | 20 | ns |
| sen high before the first rising edge of sclk | 10 | ns |
| last rising edge of sclk before sen falls | 10 | ns |
| sen low between frames | 10 | ns |
| rst_n low | 10 | ns |
| rst_n high before a rising edge of sclk | 5 | ns |
| sdo valid before a rising edge of sclk, at the master | 5 | ns |
| sdo held after a rising edge of sclk, at the master | 5 | ns |

The register was taken through the kit's stock OpenROAD flow and timed at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate by the flow bench
(`signoff sim signoff/lna122.toml flow --corner tt`, commit c86c295). Each trim output is loaded
with its DAC switch gates from the extracted core at tt plus 25 % for the wire and the slow
capacitance corner (0.60, 0.33 and 0.18 pF on trim[2], trim[1] and trim[0]). The clear of the bit
count by sen is held to recovery and removal against sclk. The results are listed below.

| figure | slow | fast | limit |
|---|---|---|---|
| setup slack | 4.220 ns | 4.678 ns | at least 0 ns |
| hold slack | 0.453 ns | 0.191 ns | at least 0 ns |
| routing, antenna and electrical violations | 0 | | 0 |

The routed block holds 53 standard cells in a 140 by 140 um die. The flow places sg13g2_buf_8 on
trim[2] and trim[1], and sg13g2_buf_1 on trim[0] and sdo. Its clock tree is built without latency
balancing, because sen reaches the bit counter's reset pins.

The self-checking testbench (`signoff sim signoff/lna122.toml logic --corner tt`, commit 443186d)
compares the register at every sclk edge with a model written from the description above. Its
directed cases are stray sen pulses over a running sclk, frames of 1, 2 and 4 bits, a reset
inside a frame, a reset released 0.5 ns before sen falls and the read-back of every code bit by
bit. 2000 random frames of 0 to 9 bits from a fixed seed follow, some with a reset inside. The
testbench finds no mismatch in 76635 comparisons. After reset no output is unknown in Icarus
(`signoff sim signoff/lna122.toml reset --corner tt`, 10 checks).

In the register-DAC bench the register runs in Icarus inside ngspice, and its outputs drive the
trim pins through the flow's output cells at vdig. After a reset, codes 4, 1, 0 and 7 are shifted
in through real edges (`signoff run signoff/lna122.toml` at commit 6b36149, extracted core with its
leads). At every corner the pins read 3 after reset and the code sent after each frame, so a
reversed or swapped pin order would show. The stage currents at codes 0 and 7 are listed below.

| corner | stage 1, code 0 | stage 1, code 7 | stage 1 ratio | stage 2, code 0 | stage 2, code 7 | stage 2 ratio |
|---|---|---|---|---|---|---|
| tt | 6.01 mA | 3.00 mA | 0.499 | 5.59 mA | 0.85 mA | 0.152 |
| slow | 4.66 mA | 2.31 mA | 0.497 | 4.33 mA | 0.66 mA | 0.152 |
| fast | 7.24 mA | 3.60 mA | 0.498 | 6.71 mA | 1.02 mA | 0.152 |
| highgain | 5.01 mA | 2.63 mA | 0.524 | 4.65 mA | 0.69 mA | 0.148 |

## 8. Layout

The core measures 332.3 by 43.0 um (14301 um2 in `signoff run signoff/lna122_core.toml` at commit
6e5b4dc). It is drawn by layout/lna122_core.py from the kit's PCells with listed wires, and `signoff
run signoff/lna122_core.toml` finds no DRC error and an LVS match. Each stage sits on its own side
edge. Its CE base and CB collector leave through the side edge, its emitter, feed and load through
the top edge, and the ground of C_cb and C_d (k2, k4) through the bottom edge, each within 2.4 um of
its device. Every RF and stage-current path has via arrays (90 Via2 on each emitter, 126 cuts a
level in each C_cb plate stack). Each mirror diode stands beside its CE with a dummy npn13G2 on its
other side, and the DAC units stand in a row with a dummy unit at each end. The quiet grounds land
on a Metal1 and Metal2 plane with gnd ports along the bottom edge.

The drawn leads that the networks carry are listed below for stage 1 (stage 2's are the same), from
the wiring model and the drawn-lead table that `make leads` writes from the layout.

| port | R | L |
|---|---|---|
| e1 | 0.122 ohm | 0.53 pH |
| b1 | 0.127 ohm | 0.80 pH |
| c2 | 0.133 ohm | 0.82 pH |
| f1 | 0.042 ohm | 0.36 pH |
| l1 | 0.018 ohm | 0.19 pH |
| k2 | 0.413 ohm | 1.70 pH |

![lna122_core layout](lna122_core_layout.png)

## 9. Model

The Python model (model/lna122_model.py) describes each stage as two hybrid-pi devices, each with
its own series emitter resistance, fitted per corner to block simulations of the extracted core at
three currents and three temperatures, and cascades the stages with the Q 15 line ladders and the
corner's passive blocks as scikit-rf networks. The stage currents come from the model's own bias
law, fitted to a DC simulation of the mirrors and the CEs at every code, and the fixture's PTAT
references. doc/model-records.md gives the laws and the fits. The model bench compares the model's
S21 at the trimmed code with the transistors' at each corner and temperature (the model bench
in `signoff run signoff/lna122.toml`, commit 6b36149, extracted core with its leads), as listed
below.

| corner | code | -40 C model / transistors | 27 C model / transistors | 85 C model / transistors | worst error |
|---|---|---|---|---|---|
| slow | 1 | 15.23 / 15.27 dB | 12.53 / 12.65 dB | 9.89 / 10.09 dB | 0.19 dB |
| tt | 4 | 14.10 / 14.02 dB | 12.43 / 12.36 dB | 10.70 / 10.65 dB | 0.08 dB |
| fast | 5 | 15.19 / 15.07 dB | 14.07 / 13.96 dB | 12.91 / 12.82 dB | 0.12 dB |
| highgain | 7 | 13.61 / 13.49 dB | 12.49 / 12.37 dB | 11.32 / 11.20 dB | 0.12 dB |

The same runs give the mirror ratios (CE current over the PTAT reference at code 0 and 27 C),
which the project rows hold between 3.6 and 4.6. They are listed below.

| corner | stage 1 | stage 2 |
|---|---|---|
| slow | 3.908 | 3.906 |
| tt | 4.038 | 4.030 |
| fast | 4.181 | 4.162 |
| highgain | 4.233 | 4.222 |

The model's noise figure reads 0.40 dB below to 0.02 dB above the transistors' (the same runs) and is not used
for any figure in this datasheet. Records too long for CI come from the model (`make model-spread`,
fits of revision e220fdf). Before trim, S21 at 27 C spreads by 11.4 dB over the four corners at
code 0 and by 9.8 dB at code 7, and the worst noise figure at 85 C is 10.0 dB at code 0 and 11.4 dB
at code 7 (model, without trim; the transistors at the table's picks give at most 9.97 dB, as
section 4 lists). The committed trim table is the one that the model generates from the fits of
all four corners together.

## 10. Unmet figures

Every row of signoff/pending is printed below: a locked row not met yet (lna122:spec or lna122:goals), or a part not built yet (a key without a colon). This section is generated by `make datasheet` (scripts/datasheet_misses.py) from signoff/pending.

| item | figure and reason |
|---|---|
| lna122:spec:trim_clamped | unmet, 1 for 3 of 40 samples (tt sample 6, fast sample 10, highgain sample 3) and 0 for the four dies without mismatch (signoff run signoff/lna122.toml at 6b36149, extracted core with its drawn leads, the four-corner table); best 3 of 30 (c899486, other mismatch draws). The kit draws a 10 % area error for every npn13G2, which spreads the step from the reset code to the chosen code, so a sample near a threshold takes the code next to the one nearest G_t (design note, section 5.2); out of reach after six attempts (doc/attempts/spread-1 to spread-6), the row's out_of_reach cites spread-4 to spread-6 |
| lna122:spec:peak_ghz | unmet, 117.86 GHz at slow, code 0 and 131.34 GHz at fast, code 7, against 118 to 130 GHz; the eight cases span 13.5 GHz (signoff run at 6b36149, extracted core with its drawn leads, 27 C, codes 0 and 7), and stage 2's input capacitance, which falls with its current, moves the fast die at code 7 13 GHz above the slow die at code 0 whatever the line sizes; out of reach after four attempts (doc/attempts/peak-1 to peak-4), the row's out_of_reach cites peak-2 to peak-4 |
| lna122:spec:slope | unmet, -0.175 dB/GHz at slow, code 0, 27 C against at least -0.15 (signoff run at 6b36149, extracted core with its drawn leads), the best recorded; the slow die peaks at the window's lower edge, as lna122:spec:peak_ghz, and lower-Q loads that meet it cost the slow die 2.5 dB at 85 C (doc/attempts/peak-3); out of reach after four attempts, the row's out_of_reach cites peak-2 to peak-4 |
| lna122:goals:gain_spread_cold_db | tool: a [[goal]] takes no out_of_reach, so this goal, which the design note's section 5.3 shows out of reach with three bits and the kit's HBT mismatch, would fail --release where a row with its attempt records would stand; signoff computes the spread itself, so no own check stands in. Unmet, 3.80 dB against 2 dB (signoff run at 6b36149, extracted core with its drawn leads); best 3.60 dB (ac825aa, other mismatch draws); six attempts in doc/attempts (spread-1 to spread-6) |
| lna122:goals:gain_spread_hot_db | tool: a [[goal]] takes no out_of_reach, so this goal, which the design note's section 5.3 shows out of reach with three bits and the kit's HBT mismatch, would fail --release where a row with its attempt records would stand; signoff computes the spread itself, so no own check stands in. Unmet, 2.96 dB against 2 dB (signoff run at 6b36149, extracted core with its drawn leads); best 2.59 dB (c899486, other mismatch draws); six attempts in doc/attempts (spread-1 to spread-6); quantisation alone spreads dies by up to a step of 1.76 to 2.22 dB |
| layout-matching | part built: each mirror diode sits beside its CE with a dummy on its other side, and the DAC rows keep their end dummies, but each CE has no dummy on its outer side, because its base and emitter leave the core at the corner within 2.4 um (layout/lna122_core.py at 6e5b4dc); the kit draws HBT mismatch per instance whatever the surroundings, so no run here shows the cost |
| lna122-drawn | part built, not in the tree: layout/lna122.py draws lna122 (lines on TopMetal2 from the line model, mitred meanders, network caps at wfeed 2u, ground-signal-ground and DC pads, slotted Metal1 plane, supply bank) and passes the kit DRC decks with 0 errors on a stand-in core that follows the floor plan (commit 4c1049e, 634.7 x 437.4 um); it stops on the floor-plan core, which departs from that plan (doc/attempts/drawn-1-floorplan-core.md) |
| lines-gds-test | part built, not in the tree: tests/test_lines_gds.py at commit 4c1049e passes on the stand-in core only; no GDS of lna122 can be drawn on the landed core |
| cut-gds-test | part built, not in the tree: tests/test_cut_gds.py at commit 4c1049e (every line, TL_E and the k leads cut) passes on the stand-in core only |
| lna122-drawn-fault | part built, not in the tree: tests/faults/lna122_emitter_on_plane.patch at commit 4c1049e, caught by the cut test on the stand-in core |
| lna122-drawn-signoff | part built: the LVS netlist with every line and lead a short (cells/lna122_lvs.spice, make lvs-netlist) and the DC bench benches/drawn_dc.sp are in the tree; the analog configuration waits for a GDS of lna122 |
| drawn-lengths-recentre | one attempt: the floor-plan core re-centred gives the slow die 9.85 dB S21 and 10.14 dB NF at 85 C, code 0 (doc/attempts/drawn-1-floorplan-core.md); make recentre now takes each line's drawn route from layout/lna122_routes.toml as its lower bound |
| core-floorplan | part built, not in the tree: the core on one RF axis (commit f367907) passes DRC, LVS and its row but costs the slow die 0.85 dB through the TopMetal2 stacks on b and c (doc/failures.md, note 22) |
| pad-capacitance | not built yet: the networks keep 20 fF for each RF pad; the drawn pad's extracted capacitance replaces it once lna122 is drawn on the landed floor plan |
