* stability: S-parameters of the whole LNA from 1 to 300 GHz at {code}, written for the post script
* (benches/stability_post.py: mu_min, Edwards-Sinsky, both ports). The CB emitter's input impedance
* (re_zcb_min_ohm, R2) is taken on a copy of stage 2's common-base half (lna122_cb) fed at its emitter by
* the stage's own DC current through a choke: its base network and bias are the product's.
.param code={code}
.include benches/lna122_fixture.spice
.include cells/lna122_stage.spice
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
* the CB copy: collector on vcc through a choke, emitter fed with 6 mA (stage 2 near its reset code) and probed
Lcc vcc ccb 1
Xcbt ccb ecb vcas_t 0 lna122_cb
Vcas_t vcas_t 0 2.05
Iecb ecb 0 6m
Iprobe 0 ecb dc 0 ac 1
.control
sp lin 300 1e9 300e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 300 1e9 300e9
let rz = real(v(ecb))
let rzmin = vecmin(rz)
echo "re_zcb_min_ohm = $&rzmin"
.endc
.end
