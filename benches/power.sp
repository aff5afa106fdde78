lna122 power bench
*---------------------------------------------------------------
* power.sp              supply power and bias start-up
*---------------------------------------------------------------
.param code={code}
.csparam vdd={vdd}
.include benches/lna122_fixture.spice
Vp1 rfin 0 0
Rl rfout 0 50
.control
* Each stage's current is read as the drop across its collector feed R_c (between vcc and l1, l2),
* because the core's devices are renumbered once it is extracted.
save vsup vcc i(Vcc) xdut.l1 xdut.l2

* stage currents at full supply
op
let drop1_op_mv = (v(vcc) - v(xdut.l1))*1000
let drop3_op_mv = (v(vcc) - v(xdut.l2))*1000
echo "drop1_op_mv = $&drop1_op_mv"
echo "drop3_op_mv = $&drop3_op_mv"

* start-up: vcc from 0 V with a 100 ns edge, settled from 1.5 us
alter @vcc[pwl] = [ 0 0 100n $&vdd ]
tran 1n 2u
meas tran icc_a avg i(Vcc) from=1.5u to=2u
meas tran vcc_v avg v(vsup) from=1.5u to=2u
let drop1 = v(vcc) - v(xdut.l1)
let drop3 = v(vcc) - v(xdut.l2)
meas tran drop1_v avg drop1 from=1.5u to=2u
meas tran drop3_v avg drop3 from=1.5u to=2u

* figures
let power_mw = -icc_a*vcc_v*1000
let drop1_mv = drop1_v*1000
let drop3_mv = drop3_v*1000
let ic1_error_pct = 100*abs(drop1_mv/op1.drop1_op_mv - 1)
let ic3_error_pct = 100*abs(drop3_mv/op1.drop3_op_mv - 1)
let startup_error_pct = ic1_error_pct
if ic3_error_pct > startup_error_pct
  let startup_error_pct = ic3_error_pct
end
echo "power_mw = $&power_mw"
echo "drop1_mv = $&drop1_mv"
echo "drop3_mv = $&drop3_mv"
echo "ic1_error_pct = $&ic1_error_pct"
echo "ic3_error_pct = $&ic3_error_pct"
echo "startup_error_pct = $&startup_error_pct"
.endc
.end
