stability: Rollett K and Delta from 0.1 to 20 GHz, and the input from 10 to 100 MHz, at every code
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 1

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
set wr_singlescale
set wr_vecnames
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code = $code
  reset

  * FORWARD
  alter @vgen1[acmag] = 1
  alter @vgen2[acmag] = 0
  ac dec 50 0.1e9 20e9
  wrdata stab_fwd_{$code}.txt v(p1) v(p2)
  destroy
  ac dec 50 10e6 100e6
  wrdata stab_low_fwd_{$code}.txt v(p1) v(p2)
  destroy

  * REVERSE
  alter @vgen1[acmag] = 0
  alter @vgen2[acmag] = 1
  ac dec 50 0.1e9 20e9
  wrdata stab_rev_{$code}.txt v(p1) v(p2)
  destroy
  ac dec 50 10e6 100e6
  wrdata stab_low_rev_{$code}.txt v(p1) v(p2)
  destroy
end
.endc
.end
