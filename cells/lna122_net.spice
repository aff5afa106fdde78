*---------------------------------------------------------------
* lna122_net.spice      matching and bias-feed networks
*---------------------------------------------------------------
* Line lengths are degrees at 122 GHz. The sizes come from make recentre on the extracted core
* with its drawn leads (peak within 118-130 GHz, S11, mu, NF and both feeds held, most slow-die
* gain at 85 C).

* input network
.subckt lna122_net_in rfin b1 e1 gnd
Cpad  rfin gnd  20f                                        ; pad
XTesd rfin gnd  lna122_tline z0=88 deg=87.8                ; shorted ESD stub, tunes the pad, 88 ohm at the 2 um TopMetal2 floor
XTin  rfin nin  lna122_tline z0=82 deg=45.3                ; towards Q1's noise match
XCin  nin  b1   gnd  cap_rfcmim w=7.0e-6 l=7.0e-6          ; 75 fF, DC block in the match
XTe1  e1   gnd  lna122_tline z0=50 deg=1.5                 ; emitter return, 2.2 pH with its drawn lead
.ends lna122_net_in

* bias feeds, each shorted at its far end
.subckt lna122_net_f1 b1 f1 gnd
XTf1  b1   f1   lna122_tline z0=88 deg=63.0                ; bias feed TL_F1
XCf1  f1   gnd  gnd  cap_rfcmim w=10e-6 l=10e-6            ; 150 fF + 9.5 pH, short near 130 GHz
.ends lna122_net_f1

.subckt lna122_net_f3 b3 f3 gnd
XTf3  b3   f3   lna122_tline z0=89 deg=64.2                ; bias feed TL_F3
XCf3  f3   gnd  gnd  cap_rfcmim w=10e-6 l=10e-6
.ends lna122_net_f3

* inter-stage network
.subckt lna122_net_is c2 l1 b3 e3 gnd
XTl1  c2   l1   lna122_tline z0=88 deg=15.4                ; load line, tunes stage 1's output
XCl1  l1   gnd  gnd  cap_rfcmim w=10e-6 l=10e-6            ; load-line short
XCis  c2   nis  gnd  cap_rfcmim w=7.0e-6 l=7.0e-6          ; DC block in the match
XTis  nis  b3   lna122_tline z0=41 deg=2.5                 ; wire between the stages
XTe3  e3   gnd  lna122_tline z0=50 deg=2.0                 ; emitter return, 2.8 pH with its drawn lead
.ends lna122_net_is

* output network
.subckt lna122_net_out c4 l2 rfout gnd
XTl2  c4   l2    lna122_tline z0=71 deg=55.6               ; load line
XCl2  l2   gnd   gnd  cap_rfcmim w=10e-6 l=10e-6
XCout c4   nout  gnd  cap_rfcmim w=25e-6 l=25e-6           ; 0.95 pF, near a short at 122 GHz
XTout nout rfout lna122_tline z0=63 deg=78.5               ; to the pad
Cpad  rfout gnd  20f                                       ; pad
.ends lna122_net_out

* supply decoupling at the vcc pad
.subckt lna122_supply vcc gnd
XRdec  vcc  vdec gnd  rsil     w=36e-6 l=2e-6          ; 0.5 ohm, damps the bank against the supply lead
XCdec1 vdec gnd       cap_cmim w=58e-6 l=58e-6         ; 5 pF each, 20 pF in all
XCdec2 vdec gnd       cap_cmim w=58e-6 l=58e-6
XCdec3 vdec gnd       cap_cmim w=58e-6 l=58e-6
XCdec4 vdec gnd       cap_cmim w=58e-6 l=58e-6
.ends lna122_supply
