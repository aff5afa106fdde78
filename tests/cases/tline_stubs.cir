* lna122_tline stubs against the closed-form Q 15 line (tests/test_tline.py)
* A 1 A AC current into each stub's port a: v(aN) is its input impedance in ohm.
* Stubs: 50 ohm 90 deg (a quarter wave at 122 GHz) and 70 ohm 35 deg, each shorted and open.
.include ../../cells/lna122_tline.spice
i1 0 a1 dc 0 ac 1
x1 a1 0 lna122_tline z0=50 deg=90
i2 0 a2 dc 0 ac 1
x2 a2 b2 lna122_tline z0=50 deg=90
rdc2 a2 0 1e15                ; DC path for the open stub's operating point; 1e15 ohm is not seen
i3 0 a3 dc 0 ac 1
x3 a3 0 lna122_tline z0=70 deg=35
i4 0 a4 dc 0 ac 1
x4 a4 b4 lna122_tline z0=70 deg=35
rdc4 a4 0 1e15
.control
set num_threads=1
ac lin 179 122e9 300e9              ; 1 GHz steps: 122 and 300 GHz are points
wrdata tline_stubs.dat v(a1) v(a2) v(a3) v(a4)
.endc
.end
