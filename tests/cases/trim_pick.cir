* Trim pick test (tests/test_trim.py): the table's threshold test in ngspice on a list of gains.
* The test fills in the list of gains and the control lines that the table generates.
v1 a 0 dc 1
r1 a 0 1k
.control
op
let n = 0
foreach g GAINS
  let gmeas = $g
PICK
  echo "code_$&n = $trimcode"
  let n = n + 1
end
.endc
.end
