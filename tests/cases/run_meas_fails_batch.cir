* Runner test (tests/test_spicerun.py): a .meas outside .control that fails (R10).
* ngspice reports 'failed!' for f200_hz, prints gain_db, and exits 0.
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.ac dec 20 1e6 1e10
.meas ac gain_db find vdb(b) at=159.155e6
.meas ac f200_hz when vdb(b)=-200
.print ac vm(b)
.end
