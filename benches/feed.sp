lna122 feed bench
*---------------------------------------------------------------
* feed.sp               bias feed against the base at 122 GHz
*---------------------------------------------------------------
.include cells/lna122_core.spice
.include cells/lna122_tline.spice
.include cells/lna122_casbias.spice
.param code=3

* the core with both references, the cascode-base network and code 3
Vcc vcc 0 {vdd}
Bp1 vcc iptat1 I = 1.300m*(temper+273.15)/300.15
Bp2 vcc iptat2 I = 1.775m*(temper+273.15)/300.15
Vt2 trim2 0 0
Vt1 trim1 0 {vdig}
Vt0 trim0 0 {vdig}
Xcore b1 b3 c2 c4 e1 e3 f1 f3 l1 l2 vcas1 vcas2 iptat1 iptat2 trim2 trim1 trim0 vcc 0 lna122_core
Xcas  vcas1 vcas2 vcc 0  lna122_casbias

* stage 1's feed line and its short, as in lna122_net_in
XCf1 f1 0 0 cap_rfcmim w=10e-6 l=10e-6
XTf1 bf f1 lna122_tline z0=88 deg=62
XTe1 e1 0  lna122_tline z0=50 deg=2
* A 1 H choke parts the feed from the base for the two AC probes and still carries the base current.
Lcut bf b1 1

* stage 2 biased as in the LNA, every collector into 50 ohm
XCf3 f3 0 0 cap_rfcmim w=10e-6 l=10e-6
XTf3 b3 f3 lna122_tline z0=89 deg=55
XTe3 e3 0  lna122_tline z0=50 deg=3.5
XCl1 l1 0 0 cap_rfcmim w=10e-6 l=10e-6
XCl2 l2 0 0 cap_rfcmim w=10e-6 l=10e-6
Rl1 c2 l1 50
Rl2 c4 l2 50

* probes
Iac1 0 b1 dc 0 ac 1
Iac2 0 bf dc 0 ac 1
.control
op
ac lin 3 121e9 123e9
let zb = mag(v(b1))
let zf = mag(v(bf))
let zb122 = zb[1]
let zf122 = zf[1]
let ratio = zf122/zb122
echo "zin_b_ohm = $&zb122"
echo "zfeed_ohm = $&zf122"
echo "zfeed_ratio = $&ratio"
.endc
.end
