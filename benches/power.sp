* power: supply power from a transient's settled current at {code}; the PTAT references are drawn from
* vcc in the fixture, so they are counted. The transient starts from the operating point; the mean over 1.5-2 us is taken.
.param code={code}
.include benches/lna122_fixture.spice
Vp1 rfin 0 0
Rl rfout 0 50
.control
tran 5n 2u
meas tran icc avg i(Vcc) from=1.5u to=2u
meas tran vsup avg v(vcc) from=1.5u to=2u
let p = -icc*vsup*1000
echo "power_mw = $&p"
.endc
.end
