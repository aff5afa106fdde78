* lna122_casbias: the cascode-base network of the LNA: the CB bases' bias, referenced to gnd (R6).
* Ports: vcas1 (stage 1 CB base, through its stage's decoupling), vcas2 (stage 2 likewise), vcc, gnd.
* vcas = VBE_b + k*VBE_a + I*R2 with k = 1 + Rt/Rb and I = (vcc - vcas)/R1. Two plain diodes at
* 0.2-0.3 mA give VBE about 0.83 V at -0.79 mV/K (this kit, tt), i.e. 1.66 V at -1.6 mV/K, and a
* resistor drop can only flatten that; the plan's 2.05 V at -1.5 mV/K needs k*VBE with k about 1.45
* plus about 0.1 V in R2. The current through R1 rises as vcas falls (x1.5 from -40 to 85 C, as T
* does), so the drop in R2 is PTAT. vcas moves by about 0.3 V per volt of vcc (R2 and the stack
* against R1): referenced to gnd, not tracking vcc. Targets: 2.15 V at -40 C, 2.05 V at 27 C,
* 1.96 V at 85 C, at most 0.4 mA from vcc at every corner.
.subckt lna122_casbias vcas1 vcas2 vcc gnd
* R1: the feed from vcc, about 1.93 kohm: 0.24 mA at tt/27 C, 0.37 mA at fast/85 C/2.625 V (<= 0.4 mA).
XR1 vcc vc gnd rppd w=1e-6 l=7.2e-6 b=0
* R2: about 0.38 kohm, the PTAT drop of about 0.09 V; sets the level with k without steepening the TC much.
XR2 vc a gnd rppd w=1e-6 l=1.2e-6 b=0
* Q_a: the top diode, multiplied by k = 1 + Rt/Rb (about 1.45) so that the stack's TC reaches the plan's;
* Nx=1, the smallest emitter, for the highest VBE at 0.1-0.3 mA; its VCE is k*VBE, 1.07-1.24 V.
XQa a m k gnd npn13G2 Nx=1
* Rt, Rb: the multiplier's divider, about 3.7 and 8.3 kohm: about 0.1 mA in the chain, so Q_a's base
* current (well under 1 uA) moves k by less than 0.1 %; same width, so k holds over rppd corners.
XRt a m gnd rppd w=1e-6 l=14.2e-6 b=0
XRb m k gnd rppd w=1e-6 l=32e-6 b=0
* Q_b: the bottom diode, Nx=1 like Q_a; its VCE is its VBE, 0.76-0.88 V.
XQb k k gnd gnd npn13G2 Nx=1
* Rs1, Rs2: about 0.5 kohm each, one per stage, so the two CB bases share no node at low frequency;
* at 8 uA of CB base current each drops 4 mV.
XRs1 vc vcas1 gnd rppd w=1e-6 l=1.7e-6 b=0
XRs2 vc vcas2 gnd rppd w=1e-6 l=1.7e-6 b=0
.ends lna122_casbias
