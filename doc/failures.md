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

## 4. The first layout lost 1.3 dB

The extracted core gave 1.3 dB less S21 at tt than the schematic with its wire-load estimates. Cause:
0.74 fF of coupling between the parallel base and collector port lines of each stage, which feeds the
output back to the input. Fix: each stage's port channel runs base, feed, emitter, so the AC-grounded
feed line screens the base. The loss is now 0.37 dB.

## 5. Extraction dropped the DAC units' selft=0

The off DAC units carry no current, and the schematic gave them selft=0 because the npn13G2 model's
self-heating stalls at zero current. The extracted netlist carries no instance parameters, so the off
units' operating point was reached only through gmin stepping, and one mismatch sample at tt failed
it outright. Fix: an 18 kohm rhigh bleed from every unit's switch node to ground keeps about 10 uA
in an off unit, and the units keep their self-heating in the schematic too. The code-0 gain spread
over the samples fell from 13.4 to 11.8 dB with it, so the stalled units had also moved the gain.

## 6. The slow die's peak fell below 118 GHz on the extracted core

The slow die peaked at 118 GHz on the schematic and at 116.7 GHz extracted, and its slope at 122 GHz
fell to -0.21 dB/GHz. Cause: the drawn wiring adds capacitance at every RF node, about what the
removed wire-load estimates had carried but placed differently. Fix: open. Moving the peak up moves
the fast die at code 7 above 130 GHz, so both rows cannot hold together.

## 7. Every DAC row failed the core's current row

The core's own row bounded each stage's current at codes 0 and 7 by 2 to 10 mA. With the area-ratio
DAC, stage 2 runs 0.87 mA at code 7 at slow, by design. Fix: the row holds code 0, where the 10 mA
bound keeps the drop in R_c within 60 mV.

## 8. A stray sen pulse moved the trim code

The first register (commit d78b1b4) loaded the shadow register into trim on every falling edge of
sen. In an Icarus case written for the register's review, a sen pulse across one sclk rise, meant for another receiver on a shared bus, moved the code from 3 to 7, and a
frame cut after two bits loaded leftover bits. The testbench missed it because its reference model
copied the RTL. Fix: a count of the frame's bits, cleared while sen or rst_n is low, and a valid flag
that lets only a frame of exactly three bits load. The testbench's model is now written from the
datasheet's description.

## 9. The register-DAC bench counted one edge twice

With codes 4 and 1 shifted in, frames were lost at slow and fast. Cause: the input bridge's band
between 0.4 and 0.6 of vdig reached Icarus as x, and 0 to x to 1 is two rising edges. Codes 0 and 7
read the same after a double shift, so the first bench hid it. Fix: one threshold at vdig/2. An
image path with capitals was lowercased by ngspice in the same bench, Icarus loaded nothing, and the
pins read 0 without an error. The bench now passes the bare file name and fails on ngspice's
"Unable to open input file".

## 10. The clock tree delayed sen behind a gate

The bit count's clear is gated by sen, and the clock-tree step treated the AND gate as a clock gate
and balanced it with 43 delay buffers, which missed setup by 0.07 ns (flow bench on the RTL of
commit 443186d). Fix: CTS_ARGS with
-no_insertion_delay in the flow's settings.

## 11. Fitted stages without wiring read 1.5 dB low

The model's stages fitted without the extracted wiring capacitances left the LNA's S21 up to 1.5 dB
low (development runs of the model bench before commit 7e2fe09, whose scripts are not kept). Cause: 1 to 4 fF on the cascode node, the CB base and C_cb's plate shape the stage's output
admittance, to which the resonant load line is most sensitive. Fix: the model reads those
capacitances from the extracted netlist and places them between its nodes.

## 12. The register's block failed the density rules

The routed register broke each of the 15 density and fill rules of the platform's KLayout deck, and
the kit's filler at its default shapes reached only 30 % Activ and 24 % Metal1 against 35 %
(trial runs of the flow on commit a4f1e54). Cause: a block this small has no room for the kit's
default fill patterns outside its rows. Fix: flow/lna122_trim/fill.drc fills the block's outline
with the kit's patterns at a closer pitch, and the flow runs the deck itself, because ORFS's make
drc rebuilds 6_final.gds and drops the fill.

## 13. The model's emitter as a series impedance read 1.6 dB high

Emitter degeneration added as a series impedance on the stage's two-port overstated S21 by 1.6 dB
(development runs before commit 7e2fe09). Cause: the cascode-base network returns its current to
ground, not through the emitter line. Fix: the block bench has a port on each emitter, and the
model closes the emitter line inside its nodal stage.

## 14. An sp analysis with ten ports never finished

The model's first passive deck held all ten two-ports (20 ports) and did not finish in 40 s, where
eight ports took 5.6 s. Fix: each passive block has its own two-port deck.

## 15. The window sweeps named their circuit by the schematic alone

`make window` and `make plots` labelled their figures with the last commit of cells/ and the
fixture, but every RF bench simulates the extracted core, so a change to the layout alone kept an
old label (the window after the dummies of commit ba38e05 still read circuit 2de4668). Fix: the
label counts layout/ too.

## 16. Four dummy devices re-drew every mismatch sample

The dummies beside each CE and mirror diode (commit ba38e05) add npn13G2 instances to the extracted
netlist, which changes the order in which ngspice takes its mismatch draws. With the same seeds every
sample is a new die: the hot-spread row's fast sample 2 now reads 22.20 dB at the reset code, 1.6 dB
above the fast corner, and stays 2.1 dB above G_t at code 7. The spread rows and the clamped row
moved with it (signoff run at commit ac825aa: hot spread 4.28 dB, against 2.74 dB before). No fix:
ten samples a corner give figures that move by this much from one draw to the next, and the
design note's section 5.3 says so.

## 17. The drawn core's wiring was in no bench

With the core extracted with resistance, S21 at tt, 27 C, code 0 fell from 20.44 to 14.36 dB and the
trim depth from 10.1 to 2.3 dB, and the port strips' inductance alone took S21 at tt, code 0 to
13.0 dB. Cause: the sign-off extraction carries capacitance only, and the core was drawn with single
via cuts (9 ohm each on Via1 to Via4) and 22 to 38 um TopMetal2 strips from each device to a port on
the far edge. Fix: the core is redrawn with via arrays and each RF branch on its own port at the
edge, and the drawn leads reach every bench as series elements between the core's ports and the
networks, from the wiring model (model/wiring.py).

## 18. The feed of stage 2 loads its base

On the networks' own cells, stage 2's feed measures 2.8 to 3.4 times the base's own input impedance
at tt on the schematic with the drawn leads, against at least 4. Cause: the feed bench held stage 1
alone, on a copy of the networks whose lines had drifted from the cells (62 and 55 degrees against
62.7 and 52.7). Fix: the feed bench now builds from the cells and measures both stages, a row each,
and `make recentre` holds both feeds at 4.3 or more. TL_F3 went from 52.7 to 64.2 degrees, and
stage 2's feed measures 4.49 to 4.79 in the search's cases (extracted core with its leads).

## 19. The C_cb branch's drawn lead made the LNA unstable

With the redrawn core and its leads, mu at the highgain corner, -40 C, code 0 was 0.716 at 122 GHz
(stability bench, extracted). With the C_cb branch's 1.6 pH taken out it was 1.02. Cause: C_cb had
been re-sized from 11 to 10.25 um to keep its series resonance with the lead where it was, which
left the branch more inductive at 122 GHz, and the CB base then shows the CB emitter a negative
resistance. The schematic, without the extracted 38 fF on k2, stayed at 1.06 at every size, so only
the extracted view showed it. Fix: C_cb is 8.5 um. A sweep on the extracted core gave mu 1.023,
1.040, 1.053 and 1.054 at 9.5, 9.0, 8.5 and 8.0 um, for 1.2 dB less peak gain at 8.5 um.

## 20. NF at slow, 85 C sat above 10 dB after the re-centring

The re-centred networks gave NF 10.035 dB at slow, 85 C, 2.375 V, code 0 (extracted core with its
leads). A second search with a steep NF penalty moved it by less than 0.01 dB. Cause: the noise of
stage 2 at its full current. Stage 1's reference at 1.3 to 1.6 mA moved NF by at most 0.02 dB,
while stage 2's at 1.6, 1.4, 1.3 and 1.2 mA gave 10.003, 9.974, 9.964 and 9.957 dB. Fix: stage 2's
PTAT reference is 1.40 mA at 27 C (1.775 mA before), which also lowers the power.

## 21. The LNA oscillated near 60 GHz through its supply lead

Every bench fed vcc from an ideal source. Fed through 1 nH and 0.2 ohm, as a bond wire or a probe
needle feeds the pad, mu at tt, 27 C, code 0 was -3.05 at 60 GHz (stability bench, extracted core
with its leads, commit 6dba579 with the lead added). Cause: the chip had no supply decoupling, so
the lead resonated with the load shorts and the stages' output capacitance, and both stages shared
it. Fix: a 20 pF cap_cmim bank behind a 0.5 ohm rsil across vcc on the chip (lna122_supply in
cells/lna122_net.spice), and every bench feeds vcc through the lead. mu is then 1.067 (tt), 1.055
(highgain), 1.052 (fast) and 1.083 (slow), least over codes 0 to 7 and -40, 27 and 85 C.

## 22. The floor-plan core lost the slow die's gain

The core redrawn on one RF axis (two islands, ports b, c, f and l on TopMetal2 through via
stacks) passed DRC, LVS and its stage-current row, but on re-centred networks the slow die at
85 C, 2.375 V, code 0 read 9.85 dB S21 and 10.14 dB NF (make recentre, 240 evaluations), against
10.70 dB and 9.97 dB on the landed core. Cause: each stack adds about 2.5 pH in series with a
base or collector, 2.7 and 3.6 pH in all against 0.8 pH, where the slow die has least gain to
spare. Fix: open. The landed core stays in the tree, and the floor-plan core is recorded in the
history (commit f367907) with its attempt record (doc/attempts/drawn-1-floorplan-core.md).

## 23. The loop bench refused its own sweep with the supply lead

With vcc fed through its 1 nH lead, the loop bench's post script stopped at 37 of 96 runs: L - 1
turned by more than 30 degrees between 1 and 1.25 GHz (signoff run at commit 4bde94f). Cause: the
lead resonates with the 20 pF bank near 1.1 GHz, and the bench stepped 0.25 GHz from 1 GHz. Fix:
the bench sweeps 500 points a decade (6 MHz steps at 1.1 GHz); the row then holds 0 encirclements
at tt, slow, fast and highgain, every code and temperature.
