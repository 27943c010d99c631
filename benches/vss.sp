vss: S21 shift at 2.15 GHz from the VSS bondwire, nominal code
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 1

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
setplot const
let s21_bonded = 0
let s21_ideal = 0
let s21_shift = 0
ac lin 1 2.15e9 2.15e9
let s21_bonded = db(2*v(p2))
destroy

* DIE VSS ON BOARD GROUND
alterparam lvss = 1p
reset
ac lin 1 2.15e9 2.15e9
let s21_ideal = db(2*v(p2))
let s21_shift = s21_bonded - s21_ideal
echo "s21_shift_db = $&s21_shift"
.endc
.end
