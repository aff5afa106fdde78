*---------------------------------------------------------------
* lna122_fixture.spice  the LNA as the chip uses it
*---------------------------------------------------------------
.include cells/lna122.spice
Vcc vcc 0 {vdd}

* PTAT references from vcc, 5.5 and 7.5 mA stage currents at 27 C, code 0
.param i01=1.300m i02=1.775m
Bp1 vcc iptat1 I = {i01}*(temper+273.15)/300.15
Bp2 vcc iptat2 I = {i02}*(temper+273.15)/300.15

* code pins at vdig
Vt2 trim2 0 {vdig*floor(code/4)}
Vt1 trim1 0 {vdig*(floor(code/2)-2*floor(code/4))}
Vt0 trim0 0 {vdig*(code-2*floor(code/2))}

Xdut rfin rfout vcc 0 iptat1 iptat2 trim2 trim1 trim0 lna122
