* Known two-port for tests/test_rfx.py: the network of twoport_lnet_sp.cir driven from a
* noiseless 50 ohm source. Its available gain is 1/6, so F = 1 + 5*T/T0 with T the
* simulation's temperature (27 C here, 300.15 K): F = 6.175, NF = 7.907 dB.
vs in 0 dc 0 ac 1
rs in p1 50 noisy=0           ; the source's noise enters in the extraction, at T0 = 290 K
r1 p1 p2 50
r2 p2 0 50
.control
set num_threads=1
noise v(p2) vs lin 3 121e9 123e9
setplot noise1
wrdata twoport_lnet_noise.dat inoise_spectrum
.endc
.end
