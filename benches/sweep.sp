sweep: S21 at 2.15 GHz and supply current at every code, no trim
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 1

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code = $code
  reset

  * SUPPLY CURRENT
  * The fixture's IREF source hangs from VDD, so its 50 uA is counted. A failed operating point
  * falls back to a transient one without an error, so the post reads the log for it.
  op
  let idd = -i(vsupply)*1e3
  echo "idd_code{$code}_ma = $&idd"
  destroy

  * S21
  ac lin 1 2.15e9 2.15e9
  let s21 = db(2*v(p2))
  echo "s21_code$code = $&s21"
  destroy
end
.endc
.end
