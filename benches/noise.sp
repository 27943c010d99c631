noise: noise figure over 2.1 to 2.2 GHz after trim, 50 ohm source at 290 K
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
.include benches/source_290k.ctl
noise v(p2) vgen1 lin 11 2.1e9 2.2e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
