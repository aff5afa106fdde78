*---------------------------------------------------------------
* lna122_sources.spice  supply, PTAT references and code pins
*---------------------------------------------------------------
* supply through a bond wire or probe needle to the vcc pad
Vcc  vsup 0     {vdd}
Rsup vsup vlead 0.2
Lsup vlead vcc  1n

* PTAT references from vcc
* I0 is the reference at 27 C. Each reference needs 0.3 V across it, as a PMOS output does, and
* gives proportionally less below that, so it can never lift its mirror above vcc while vcc
* comes up.
.param i01=1.500m i02=1.400m vhead=0.3
Bp1 vcc iptat1 I = {i01}*(temper+273.15)/300.15*min(1, max(0, v(vcc,iptat1)/{vhead}))
Bp2 vcc iptat2 I = {i02}*(temper+273.15)/300.15*min(1, max(0, v(vcc,iptat2)/{vhead}))

* code pins at vdig
Vt2 trim2 0 {vdig*floor(code/4)}
Vt1 trim1 0 {vdig*(floor(code/2)-2*floor(code/4))}
Vt0 trim0 0 {vdig*(code-2*floor(code/2))}
