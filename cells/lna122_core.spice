* lna122_core: the drawn core of the 122 GHz LNA: both cascode stages, both mirrors with their trim
* DAC units, R_b, R_c (the CB base networks R_g, C_cb sit in each stage).
* Ports: b1 b3 (CE bases), c2 c4 (stage outputs), e1 e3 (CE emitters, to the emitter return lines),
* f1 f3 (feed-line ends, AC-shorted outside), l1 l2 (load-line ends, AC-shorted outside),
* vcas1 vcas2 (CB base bias), iptat1 iptat2 (PTAT reference inputs, one a mirror), trim2 trim1 trim0
* (static code at vdig), vcc, gnd.
.include lna122_stage.spice
.include lna122_bias.spice
.subckt lna122_core b1 b3 c2 c4 e1 e3 f1 f3 l1 l2 vcas1 vcas2 iptat1 iptat2 trim2 trim1 trim0 vcc gnd
* stage 1: low-noise stage, about 5 mA, narrow trim (R9)
Xs1 b1 c2 e1 vcas1 gnd lna122_stage
* stage 2: gain stage, about 7.5 mA at code 0 down to x0.5 at code 7 (the trim window)
Xs3 b3 c4 e3 vcas2 gnd lna122_stage
* mirrors: iptat_k feeds the mirror diode and its DAC units; lrb must equal R_b's length (R_m = 4 R_b)
Xm1 iptat1 trim2 trim1 trim0 gnd lna122_bias wu=1e-6 lu=15e-6 lrb=2.6e-6
Xm3 iptat2 trim2 trim1 trim0 gnd lna122_bias wu=2e-6 lu=4.8e-6 lrb=2.6e-6
* R_b: rppd 4 x 2.6 um, about 190 ohm: decouples the mirror from the feed short (the published design's
* R1, R2), with I_B*R_b cancelled by R_m in the mirror (R3)
XRb1 iptat1 f1 gnd rppd w=4e-6 l=2.6e-6 b=0
XRb3 iptat2 f3 gnd rppd w=4e-6 l=2.6e-6 b=0
* R_c: rsil 6 x 4 um, about 6 ohm: at 5-7.5 mA it drops <= 50 mV (budget 60 mV) and damps the load-line
* short below its resonance
XRc1 l1 vcc gnd rsil w=6e-6 l=4e-6
XRc2 l2 vcc gnd rsil w=6e-6 l=4e-6
.ends lna122_core
