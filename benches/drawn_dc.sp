lna122 drawn bias bench
*---------------------------------------------------------------
* drawn_dc.sp           stage currents of the drawn LNA
*---------------------------------------------------------------
.param code={code}
.include cells/lna122_lvs.spice
.include cells/lna122_casbias.spice
.include benches/lna122_sources.spice

* the drawn cell with its lines as wires, the cascode-base network beside it
Xdut rfout vcc 0 iptat1 iptat2 trim2 trim1 trim0 vcas1 vcas2 vdig lna122
Xcas vcas1 vcas2 vcc 0 lna122_casbias
Vdig vdig 0 {vdig}
Rl   rfout 0 50
.control
op

* Each stage's collector current is read as the drop across its collector feed R_c, from vcc to
* the load line's net, which the lines join to the collector.
let drop1_mv = (v(vcc) - v(xdut.c2))*1000
let drop3_mv = (v(vcc) - v(xdut.c4))*1000
echo "drop1_mv = $&drop1_mv"
echo "drop3_mv = $&drop3_mv"
echo "drop_mv = $&drop1_mv"
echo "drop_mv = $&drop3_mv"
.endc
.end
