* Model test (tests/test_model.py): an extracted core whose stage nets have other names than
* the model reads, so its wiring capacitors cannot be placed.
.subckt lna122_core b1 b3 c2 c4 e1 e3 f1 f3 l1 l2 vcas1 vcas2 iptat1 iptat2 trim2 trim1 trim0 vcc gnd
Xs1_XQce net_7 b1 e1 gnd npn13g2 nx=4
Xs1_Xcb_XQcb c2 net_9 net_7 gnd npn13g2 nx=4
Cw0 b1 e1 7.6e-16
Cw1 c2 net_7 1.87e-15
Cw2 net_7 gnd 1.89e-15
Cw3 net_9 gnd 1.51e-15
.ends lna122_core
