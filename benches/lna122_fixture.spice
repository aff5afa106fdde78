* lna122_fixture: the LNA as the chip uses it, for every bench. Needs .param code before it.
* vcc from {vdd}; PTAT references I(T) = I0*T/300.15 K drawn from vcc (B sources of temper, so they
* follow every temperature change in a run); I0 from the mirror's block bench (benches/bias_block.sp,
* tt 27 C: stage 1 5.5 mA and stage 2 7.5 mA at code 0); trim pins at vdig levels.
.param i01=1.300m i02=1.775m
.include cells/lna122.spice
Vcc vcc 0 {vdd}
Bp1 vcc iptat1 I = {i01}*(temper+273.15)/300.15
Bp2 vcc iptat2 I = {i02}*(temper+273.15)/300.15
Vt2 trim2 0 {vdig*floor(code/4)}
Vt1 trim1 0 {vdig*(floor(code/2)-2*floor(code/4))}
Vt0 trim0 0 {vdig*(code-2*floor(code/2))}
Xdut rfin rfout vcc 0 iptat1 iptat2 trim2 trim1 trim0 lna122
