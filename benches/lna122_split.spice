*---------------------------------------------------------------
* lna122_split.spice    the fixture with the stage junction parted
*---------------------------------------------------------------
.include cells/lna122.spice
.include benches/lna122_sources.spice

* the top level of cells/lna122.spice, with the stage junction parted at the network's end
* of the c2 lead, into stage 1's side (c2b) and the inter-stage network's (c2f)
.subckt lna122_split rfin rfout vcc gnd iptat1 iptat2 trim2 trim1 trim0 c2b c2f
Xcore  b1 b3 c2 c4 e1 e3 f1 f3 l1 l2 k2 k4 vcas1 vcas2 iptat1 iptat2 trim2 trim1 trim0 vcc gnd  lna122_core

* drawn leads, core port to network node
XLb1   b1   nb1   lna122_lead_b1
XLe1   e1   ne1   lna122_lead_e1
XLf1   f1   nf1   lna122_lead_f1
XLk2   k2   gnd   lna122_lead_k2
XLc2   c2   c2b   lna122_lead_c2
XLl1   l1   nl1   lna122_lead_l1
XLb3   b3   nb3   lna122_lead_b3
XLe3   e3   ne3   lna122_lead_e3
XLf3   f3   nf3   lna122_lead_f3
XLk4   k4   gnd   lna122_lead_k4
XLc4   c4   nc4   lna122_lead_c4
XLl2   l2   nl2   lna122_lead_l2

* networks
Xin    rfin nb1 ne1 gnd         lna122_net_in
Xf1    nb1  nf1 gnd             lna122_net_f1
Xis    c2f  nl1 nb3 ne3 gnd     lna122_net_is
Xf3    nb3  nf3 gnd             lna122_net_f3
Xout   nc4  nl2 rfout gnd       lna122_net_out
Xcas   vcas1 vcas2 vcc gnd      lna122_casbias
Xsup   vcc  gnd                  lna122_supply
.ends lna122_split

Xdut rfin rfout vcc 0 iptat1 iptat2 trim2 trim1 trim0 c2b c2f lna122_split
