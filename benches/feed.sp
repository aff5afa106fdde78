lna122 feed bench
*---------------------------------------------------------------
* feed.sp               bias feed against the base at 122 GHz
*---------------------------------------------------------------
.include cells/lna122_stage.spice
.include cells/lna122_bias.spice
.include cells/lna122_tline.spice
.param code=3

* stage 1 and its feed, as in the core and lna122_net_in
Vcc vcc 0 {vdd}
Vcas vcas 0 2.05
Vt2 trim2 0 0
Vt1 trim1 0 {vdig}
Vt0 trim0 0 {vdig}
Bp1 vcc vref I = 1.300m*(temper+273.15)/300.15
Xm vref trim2 trim1 trim0 0 lna122_bias wu=1e-6 lu=15e-6 lrb=2.6e-6
XRb vref f 0 rppd w=4e-6 l=2.6e-6 b=0
XCf f 0 0 cap_rfcmim w=10e-6 l=10e-6
XTf f bf lna122_tline z0=88 deg=62
* A 1 H choke parts the feed from the base for the two AC probes and still carries the base current.
Lcut bf b 1
Xs b c 0 vcas 0 lna122_stage
Rl vcc c 50

* probes
Iac1 0 b dc 0 ac 1
Iac2 0 bf dc 0 ac 1
.control
op
ac lin 3 121e9 123e9
let zb = mag(v(b))
let zf = mag(v(bf))
let zb122 = zb[1]
let zf122 = zf[1]
let ratio = zf122/zb122
echo "zin_b_ohm = $&zb122"
echo "zfeed_ohm = $&zf122"
echo "zfeed_ratio = $&ratio"
.endc
.end
