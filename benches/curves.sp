curves: S21, S11 and noise figure from 1.5 to 3 GHz after trim, 50 ohm source at 290 K
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 1

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
set wr_singlescale
set wr_vecnames
.include benches/trim_search.ctl

* S-PARAMETERS, FORWARD DRIVE
ac lin 31 1.5e9 3e9
wrdata curves_fwd.txt v(p1) v(p2)
destroy

* NOISE
.include benches/source_290k.ctl
noise v(p2) vgen1 lin 31 1.5e9 3e9
setplot noise1
wrdata curves_noise.txt inoise_spectrum
.endc
.end
