* Known two-port for tests/test_rfx.py: series 50 ohm from port 1 to port 2, shunt 50 ohm at port 2.
* By hand, z = Z/50 = [[2,1],[1,1]], S = (z-1)(z+1)^-1 = [[0.2, 0.4], [0.4, -0.2]] at every frequency.
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 p2 50
r2 p2 0 50
.control
set num_threads=1
sp lin 3 121e9 123e9
wrdata twoport_lnet_sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
