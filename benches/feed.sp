* feed: the bias feed of stage 1 (the specification's technique). zfeed_ohm is the feed (TL_F1 with its
* rfcmim short C_f1, R_b1 and the mirror) seen from the CE base at 122 GHz; zin_b_ohm is the base's own
* input impedance (stage biased through an ideal choke). Sizes as in lna122_net_in and lna122_core.
.include cells/lna122_stage.spice
.include cells/lna122_bias.spice
.include cells/lna122_tline.spice
.param code=3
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
* the feed is cut from the base by a 1 H choke for the AC probes, and still carries the base's DC
Lcut bf b 1
Xs b c 0 vcas 0 lna122_stage
Rl vcc c 50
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
