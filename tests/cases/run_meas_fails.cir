* Runner test (tests/test_spicerun.py): a deck whose measure fails (R10).
* The RC low-pass of run_ok.cir never falls to -200 dB below 10 GHz, so f200_hz fails;
* ngspice still exits 0 and echoes an empty value.
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
ac dec 20 1e6 1e10
meas ac gain_db find vdb(b) at=159.155e6
meas ac f200_hz when vdb(b)=-200
echo "gain_db = $&gain_db"
echo "f200_hz = $&f200_hz"
.endc
.end
