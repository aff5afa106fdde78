* Runner test (tests/test_spicerun.py): a deck with an ngspice error, an instance of a
* subcircuit that does not exist.
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
x1 a b no_such_cell
.control
set num_threads=1
ac dec 20 1e6 1e10
meas ac gain_db find vdb(b) at=159.155e6
echo "gain_db = $&gain_db"
.endc
.end
