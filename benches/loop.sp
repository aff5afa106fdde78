lna122 inter-stage loop bench
*---------------------------------------------------------------
* loop.sp               reflections both ways at the stage junction
*---------------------------------------------------------------
.param code={code}
.include benches/lna122_split.spice
Rs rfin 0 50
Rl rfout 0 50

* A 1 H choke joins the two sides of c2 for bias and parts them from 1 GHz up.
Lsplit c2b c2f 1

* probes, one at a time
Iback 0 c2b dc 0 ac 1
Ifwd  0 c2f dc 0 ac 0
.control
* 500 points a decade. The supply lead resonates with the chip's decoupling near 1.1 GHz, where
* L - 1 turns fast, so the steps there are 6 MHz; at 300 GHz they are 1.4 GHz, where a 0.25 GHz
* sweep showed under 1 degree of turn a step.
save c2b c2f
ac dec 500 1e9 300e9
let zback = v(c2b)
alter @iback[acmag] = 0
alter @ifwd[acmag] = 1
ac dec 500 1e9 300e9
wrdata loop.txt ac1.zback v(c2f)
.endc
.end
