lna122 gain bench
*---------------------------------------------------------------
* gain.sp               S21 at 122 GHz at one code, no trim
*---------------------------------------------------------------
.param code={code}
.include benches/lna122_fixture.spice
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
sp lin 3 121e9 123e9
let s21 = db(s_2_1)
let s21_db = s21[1]
echo "s21_db = $&s21_db"
.endc
.end
