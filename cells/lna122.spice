*---------------------------------------------------------------
* lna122.spice          122 GHz LNA, top level
*---------------------------------------------------------------
.include lna122_core.spice
.include lna122_net.spice
.include lna122_tline.spice
.include lna122_casbias.spice

.subckt lna122 rfin rfout vcc gnd iptat1 iptat2 trim2 trim1 trim0
Xcore  b1 b3 c2 c4 e1 e3 f1 f3 l1 l2 vcas1 vcas2 iptat1 iptat2 trim2 trim1 trim0 vcc gnd  lna122_core
Xin    rfin b1 f1 e1 gnd       lna122_net_in
Xis    c2 l1 b3 f3 e3 gnd      lna122_net_is
Xout   c4 l2 rfout gnd         lna122_net_out
Xcas   vcas1 vcas2 vcc gnd     lna122_casbias
.ends lna122
