* lna122_bias: the mirror diode of one LNA stage with its 3-bit binary trim DAC.
* Ports: vref (the PTAT reference pin and the mirror's output, to R_b and the CE base), trim2 trim1 trim0
* (code bits at vdig: a 1 turns its unit on), gnd.
* One subckt serves both stages through its parameters:
*   wu, lu  width and length of each DAC unit's rppd emitter resistor, which sets the unit current;
*           stage 1 (narrow range, about -19 % at code 7, R9): wu=1u lu=15u (about 3.9 kohm);
*           stage 2 (x0.5 range, R7): wu=2u lu=4.8u (about 0.66 kohm).
*   lrb     length of the stage's R_b, drawn as rppd w=4u l=lrb b=0 in the core (2.6u: about 186 ohm);
*           R_m here is rppd w=1u of the same length, so R_m = 4*R_b (the contacts scale with 1/w
*           too) and cancels the CE's base-current drop: I_B,m*R_m = (I_B,ce/4)*(4*R_b) (R3).
* Code = 4*trim2 + 2*trim1 + trim0; each unit on takes its current off the mirror diode, so a higher
* code gives less CE current. Units are separate instances (never m=): one mismatch draw each.
.subckt lna122_bias vref trim2 trim1 trim0 gnd wu=1e-6 lu=15e-6 lrb=2.6e-6
* Q_m: the mirror diode, Nx=1 against the CE's Nx=4 (ratio 4), at the CE's current per emitter
* (0.7-2.3 mA per emitter over codes, corners and temperature) so both run one density; self-heating kept on, as
* in the CE; its VCE is its VBE (0.82-0.96 V), within 0.3 V of the CE's 1.1 V.
XQm vref bm gnd gnd npn13G2 Nx=1
* R_m: Q_m's base link, 4*R_b (same length as R_b at a quarter of its 4 um width), cancelling I_B*R_b (R3).
XRm vref bm gnd rppd w=1e-6 l={lrb} b=0
* DAC units: weight 1 is unit 0, weight 2 units 1a 1b, weight 4 units 2a-2d, all alike.
* Each unit: an npn13G2 Nx=1 diode on vref (the smallest emitter; at its tens to hundreds of uA its VBE
* falls short of Q_m's by VT*ln(I_m/I_u), which the rppd takes, so the unit current is dVBE/R, PTAT-like);
* selft=0, because a unit switched off carries no current and its self-heating node would stall; then the
* rppd; then an sg13_lv_nmos switch, 40 um / 0.13 um in 8 fingers: about 15 ohm at vdig 1.2 V, under 3 %
* of stage 2's unit resistor, its drain at 1-5 mV when on and below 0.65 V when off.
XQu0 vref vref e0 gnd npn13G2 Nx=1 selft=0
XRu0 e0 d0 gnd rppd w={wu} l={lu} b=0
XMs0 d0 trim0 gnd gnd sg13_lv_nmos w=40e-6 l=0.13e-6 ng=8
XQu1a vref vref e1a gnd npn13G2 Nx=1 selft=0
XRu1a e1a d1a gnd rppd w={wu} l={lu} b=0
XMs1a d1a trim1 gnd gnd sg13_lv_nmos w=40e-6 l=0.13e-6 ng=8
XQu1b vref vref e1b gnd npn13G2 Nx=1 selft=0
XRu1b e1b d1b gnd rppd w={wu} l={lu} b=0
XMs1b d1b trim1 gnd gnd sg13_lv_nmos w=40e-6 l=0.13e-6 ng=8
XQu2a vref vref e2a gnd npn13G2 Nx=1 selft=0
XRu2a e2a d2a gnd rppd w={wu} l={lu} b=0
XMs2a d2a trim2 gnd gnd sg13_lv_nmos w=40e-6 l=0.13e-6 ng=8
XQu2b vref vref e2b gnd npn13G2 Nx=1 selft=0
XRu2b e2b d2b gnd rppd w={wu} l={lu} b=0
XMs2b d2b trim2 gnd gnd sg13_lv_nmos w=40e-6 l=0.13e-6 ng=8
XQu2c vref vref e2c gnd npn13G2 Nx=1 selft=0
XRu2c e2c d2c gnd rppd w={wu} l={lu} b=0
XMs2c d2c trim2 gnd gnd sg13_lv_nmos w=40e-6 l=0.13e-6 ng=8
XQu2d vref vref e2d gnd npn13G2 Nx=1 selft=0
XRu2d e2d d2d gnd rppd w={wu} l={lu} b=0
XMs2d d2d trim2 gnd gnd sg13_lv_nmos w=40e-6 l=0.13e-6 ng=8
.ends lna122_bias
