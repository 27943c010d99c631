open: S21 at 2.15 GHz with the TRIM pins left open, against the nominal code driven
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 1

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
setplot const
let s21_driven = 0
let s21_open = 0
let pull_error = 0
ac lin 1 2.15e9 2.15e9
let s21_driven = db(2*v(p2))
destroy

* PINS OPEN
* A teraohm in place of each driver's 1 kohm leaves only the on-chip pulls.
alterparam trim_series = 1e12
reset
ac lin 1 2.15e9 2.15e9
let s21_open = db(2*v(p2))
let pull_error = abs(s21_open - s21_driven)
echo "s21_open_db = $&s21_open"
echo "pull_error_db = $&pull_error"
.endc
.end
