* Runner test (tests/test_spicerun.py): a clean deck that prints two figures.
* An RC low-pass, R 1 kohm, C 1 pF: pole at 159.15 MHz, -3.01 dB there.
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
ac dec 20 1e6 1e10
meas ac gain_db find vdb(b) at=159.155e6
meas ac f3db_hz when vdb(b)=-3.0103
echo "gain_db = $&gain_db"
echo "f3db_hz = $&f3db_hz"
.endc
.end
