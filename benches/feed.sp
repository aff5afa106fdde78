lna122 feed bench
*---------------------------------------------------------------
* feed.sp               bias feeds against the bases at 122 GHz
*---------------------------------------------------------------
.param code={code}
.include cells/lna122_core.spice
.include cells/lna122_leads.spice
.include cells/lna122_net.spice
.include cells/lna122_tline.spice
.include cells/lna122_casbias.spice
.include benches/lna122_sources.spice

* The top level of cells/lna122.spice with each base node parted three ways: the base's lead
* (nb1, nb3), its feed (bf1, bf3) and the network that drives it (bin1, bis3). The chokes carry
* the bias and part the three at 122 GHz.
Xcore  b1 b3 c2 c4 e1 e3 f1 f3 l1 l2 k2 k4 vcas1 vcas2 iptat1 iptat2 trim2 trim1 trim0 vcc 0  lna122_core
XLb1   b1   nb1   lna122_lead_b1
XLe1   e1   ne1   lna122_lead_e1
XLf1   f1   nf1   lna122_lead_f1
XLk2   k2   0     lna122_lead_k2
XLc2   c2   nc2   lna122_lead_c2
XLl1   l1   nl1   lna122_lead_l1
XLb3   b3   nb3   lna122_lead_b3
XLe3   e3   ne3   lna122_lead_e3
XLf3   f3   nf3   lna122_lead_f3
XLk4   k4   0     lna122_lead_k4
XLc4   c4   nc4   lna122_lead_c4
XLl2   l2   nl2   lna122_lead_l2
Xin    rfin bin1 ne1 0          lna122_net_in
Xf1    bf1  nf1 0               lna122_net_f1
Xis    nc2  nl1 bis3 ne3 0      lna122_net_is
Xf3    bf3  nf3 0               lna122_net_f3
Xout   nc4  nl2 rfout 0         lna122_net_out
Xcas   vcas1 vcas2 vcc 0        lna122_casbias
Xsup   vcc  0                    lna122_supply
Lf1  bf1  nb1  1
Lin1 bin1 nb1  1
Lf3  bf3  nb3  1
Lis3 bis3 nb3  1
Rs rfin 0 50
Rl rfout 0 50

* probes, one at a time
Ib1 0 nb1 dc 0 ac 0
If1 0 bf1 dc 0 ac 0
Ib3 0 nb3 dc 0 ac 0
If3 0 bf3 dc 0 ac 0
.control
op
alter ib1 acmag=1
ac lin 3 121e9 123e9
let z = mag(v(nb1))
let z122 = z[1]
set zb1 = "$&z122"
alter ib1 acmag=0
alter if1 acmag=1
ac lin 3 121e9 123e9
let z = mag(v(bf1))
let z122 = z[1]
set zf1 = "$&z122"
alter if1 acmag=0
alter ib3 acmag=1
ac lin 3 121e9 123e9
let z = mag(v(nb3))
let z122 = z[1]
set zb3 = "$&z122"
alter ib3 acmag=0
alter if3 acmag=1
ac lin 3 121e9 123e9
let z = mag(v(bf3))
let zf3 = z[1]
let zb3 = $zb3
let zf1 = $zf1
let zb1 = $zb1
let ratio1 = zf1/zb1
let ratio3 = zf3/zb3
echo "zin_b1_ohm = $&zb1"
echo "zfeed1_ohm = $&zf1"
echo "zfeed1_ratio = $&ratio1"
echo "zin_b3_ohm = $&zb3"
echo "zfeed3_ohm = $&zf3"
echo "zfeed3_ratio = $&ratio3"
.endc
.end
