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
* 0.25 GHz steps. L - 1 turns by under 1 degree a step, and steps four times finer gave the
* same count and largest |L| at tt (27 C, code 0) and at fast (-40 and 85 C, codes 0 and 7).
save c2b c2f
ac lin 1197 1e9 300e9
let zback = v(c2b)
alter @iback[acmag] = 0
alter @ifwd[acmag] = 1
ac lin 1197 1e9 300e9
wrdata loop.txt ac1.zback v(c2f)
.endc
.end
