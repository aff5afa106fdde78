lna122 stability bench
*---------------------------------------------------------------
* stability.sp          S-parameters 1-300 GHz, CB emitter probe
*---------------------------------------------------------------
.param code={code}
.include benches/lna122_fixture.spice
.include cells/lna122_stage.spice
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* CB-emitter probe on a copy of the common-base half, fed with stage 2's 6 mA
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
