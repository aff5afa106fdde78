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
save vcc i(Vcc) @q.xdut.xcore.xs1.xqce.qnpn13g2[ic] @q.xdut.xcore.xs3.xqce.qnpn13g2[ic]

* stage currents at full supply
op
let ic1_op_ma = @q.xdut.xcore.xs1.xqce.qnpn13g2[ic]*1000
let ic3_op_ma = @q.xdut.xcore.xs3.xqce.qnpn13g2[ic]*1000
echo "ic1_op_ma = $&ic1_op_ma"
echo "ic3_op_ma = $&ic3_op_ma"

* start-up: vcc from 0 V with a 100 ns edge, settled from 1.5 us
alter @vcc[pwl] = [ 0 0 100n $&vdd ]
tran 1n 2u
meas tran icc_a avg i(Vcc) from=1.5u to=2u
meas tran vcc_v avg v(vcc) from=1.5u to=2u
meas tran ic1_a avg @q.xdut.xcore.xs1.xqce.qnpn13g2[ic] from=1.5u to=2u
meas tran ic3_a avg @q.xdut.xcore.xs3.xqce.qnpn13g2[ic] from=1.5u to=2u

* figures
let power_mw = -icc_a*vcc_v*1000
let ic1_ma = ic1_a*1000
let ic3_ma = ic3_a*1000
let ic1_error_pct = 100*abs(ic1_ma/op1.ic1_op_ma - 1)
let ic3_error_pct = 100*abs(ic3_ma/op1.ic3_op_ma - 1)
let startup_error_pct = ic1_error_pct
if ic3_error_pct > startup_error_pct
  let startup_error_pct = ic3_error_pct
end
echo "power_mw = $&power_mw"
echo "ic1_ma = $&ic1_ma"
echo "ic3_ma = $&ic3_ma"
echo "ic1_error_pct = $&ic1_error_pct"
echo "ic3_error_pct = $&ic3_error_pct"
echo "startup_error_pct = $&startup_error_pct"
.endc
.end
