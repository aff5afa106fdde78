* Non-reciprocal two-port for tests/test_rfx.py, the ports of twoport_amp_sp.cir swapped: port 2 at the input p1, port 1 at the output p2.
* A transconductance of 20 mS from p1 to p2, 50 ohm at each node and 10 kohm from p1 to p2:
* forward transmission is near 0.5, reverse near 0.0025.
v1 p1 0 dc 0 ac 1 portnum 2 z0 50
v2 p2 0 dc 0 ac 1 portnum 1 z0 50
r1 p1 0 50
r2 p2 0 50
r3 p1 p2 10k
g1 0 p2 p1 0 20m
.control
set num_threads=1
sp lin 3 121e9 123e9
wrdata twoport_amp_swapped_sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
