* lna122_net: the matching and bias-feed networks of the LNA, outside the drawn core.
* Every line is a Q 15 lumped ladder (lna122_tline); every RF MIM is cap_rfcmim, whose plate, feed
* and skin inductance stays in the bench (R2). Line sizes were set by a Nelder-Mead search over the
* whole LNA at tt, 27 C, reset code (maximise S21 held to 18 dB, S11 <= -15 dB over 122-123 GHz,
* least NF, mu >= 1.15 on a 60-point sweep 1-300 GHz), with TL_F1 held to >= 86 ohm and >= 60 degrees
* for the feed row, then rounded; doc/design-note.md, "Networks".
* Degrees are electrical length at 122 GHz; each line is <= 97 degrees (one ladder).

* Input network. Ports: rfin (pad), b1 (CE base of stage 1), f1 (feed short, to R_b1), e1 (emitter of Q1), gnd.
.subckt lna122_net_in rfin b1 f1 e1 gnd
* pad: 20 fF (the specification's pad model)
Cpad rfin gnd 20f
* shorted ESD stub: 90 ohm, 79 degrees, a shunt inductance that is an ESD path to gnd and
* tunes out the pad and part of Q1's input capacitance
XTesd rfin gnd lna122_tline z0=90 deg=79
* series line to the DC block: 82 ohm, 42 degrees, the main transformation towards Q1's noise match
XTin rfin nin lna122_tline z0=82 deg=42
* C_in: the smallest cap_rfcmim (7 x 7 um, about 75 fF): a DC block that is also a series matching element
XCin nin b1 gnd cap_rfcmim w=7e-6 l=7e-6
* feed line TL_F1: 88 ohm, 62 degrees, shorted at f1: a shunt inductance at the base that still
* looks >= 4x the base's impedance (the feed bench's row)
XTf1 b1 f1 lna122_tline z0=88 deg=62
* C_f1: cap_rfcmim 10 x 10 um, about 150 fF with about 9.5 pH: series-resonant near 130 GHz, an RF
* short at the feed's far end (R2)
XCf1 f1 gnd gnd cap_rfcmim w=10e-6 l=10e-6
* emitter return TL_E1: 50 ohm, 2 degrees (about 2.3 pH): the ground return of the drawn emitter
XTe1 e1 gnd lna122_tline z0=50 deg=2
.ends lna122_net_in

* Inter-stage network. Ports: c2 (stage-1 output), l1 (load-line end, to R_c1), b3 (CE base of stage 2),
* f3 (feed short, to R_b3), e3 (emitter of Q3), gnd.
.subckt lna122_net_is c2 l1 b3 f3 e3 gnd
* load line TL_L1: 88 ohm, 28 degrees, a shunt inductance resonating stage 1's output capacitance
XTl1 c2 l1 lna122_tline z0=88 deg=28
* C_l1: the load line's RF short, as C_f1
XCl1 l1 gnd gnd cap_rfcmim w=10e-6 l=10e-6
* C_is: the smallest cap_rfcmim, DC block and series matching element
XCis c2 nis gnd cap_rfcmim w=7e-6 l=7e-6
* series line TL_IS: 41 ohm, 3 degrees, the wire between the two stages
XTis nis b3 lna122_tline z0=41 deg=3
* feed line TL_F3: 89 ohm, 55 degrees, shorted at f3
XTf3 b3 f3 lna122_tline z0=89 deg=55
XCf3 f3 gnd gnd cap_rfcmim w=10e-6 l=10e-6
* emitter return TL_E3: 50 ohm, 3.5 degrees (about 4 pH)
XTe3 e3 gnd lna122_tline z0=50 deg=3.5
.ends lna122_net_is

* Output network. Ports: c4 (stage-2 output), l2 (load-line end, to R_c2), rfout (pad), gnd.
.subckt lna122_net_out c4 l2 rfout gnd
* load line TL_L2: 71 ohm, 55 degrees
XTl2 c4 l2 lna122_tline z0=71 deg=55
XCl2 l2 gnd gnd cap_rfcmim w=10e-6 l=10e-6
* C_out: cap_rfcmim 25 x 25 um (about 0.95 pF): a DC block, near a short at 122 GHz
XCout c4 nout gnd cap_rfcmim w=25e-6 l=25e-6
* series line TL_OUT: 63 ohm, 56 degrees, to the pad
XTout nout rfout lna122_tline z0=63 deg=56
Cpad rfout gnd 20f
.ends lna122_net_out
