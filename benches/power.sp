lna122 power bench
*---------------------------------------------------------------
* power.sp              supply power from a settled transient
*---------------------------------------------------------------
.param code={code}
.include benches/lna122_fixture.spice
Vp1 rfin 0 0
Rl rfout 0 50
.control
tran 5n 2u
meas tran icc avg i(Vcc) from=1.5u to=2u
meas tran vsup avg v(vcc) from=1.5u to=2u
let p = -icc*vsup*1000
echo "power_mw = $&p"
.endc
.end
