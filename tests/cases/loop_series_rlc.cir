* Parted node for tests/test_loop.py, probed as benches/loop.sp probes c2. The back side is a
* negative resistor in series with 100 pH and 21 fF (resonant at 109.8 GHz), the forward side
* a plain resistor, so at resonance L = (R - 50)(Rf - 50) / ((R + 50)(Rf + 50)).
*   unstable  -40 ohm against 30 ohm, the series loop holds -10 ohm: L = 2.25, 2 encirclements
*   stable    -40 ohm against 45 ohm, +5 ohm: L = 0.474, none
*   outside   -45 ohm against 60 ohm, +15 ohm: L = -1.727, outside the unit circle, none
Gneg c2b m c2b m -25m
Lb m n 100p
Cb n 0 21f
Rf c2f 0 30
Lsplit c2b c2f 1
Iback 0 c2b dc 0 ac 1
Ifwd  0 c2f dc 0 ac 0
.control
set num_threads=1

* unstable
ac lin 1197 1e9 300e9
let zback = v(c2b)
alter @iback[acmag] = 0
alter @ifwd[acmag] = 1
ac lin 1197 1e9 300e9
wrdata loop_unstable.dat ac1.zback v(c2f)

* stable
alter rf = 45
alter @iback[acmag] = 1
alter @ifwd[acmag] = 0
ac lin 1197 1e9 300e9
let zback = v(c2b)
alter @iback[acmag] = 0
alter @ifwd[acmag] = 1
ac lin 1197 1e9 300e9
wrdata loop_stable.dat ac3.zback v(c2f)

* outside
alter @gneg[gain] = -22.2222222m
alter rf = 60
alter @iback[acmag] = 1
alter @ifwd[acmag] = 0
ac lin 1197 1e9 300e9
let zback = v(c2b)
alter @iback[acmag] = 0
alter @ifwd[acmag] = 1
ac lin 1197 1e9 300e9
wrdata loop_outside.dat ac5.zback v(c2f)
.endc
.end
