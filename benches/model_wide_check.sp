model_wide_check: the wide runs of the fitted model
.include corner.spice
.include lna_fit.mod
.include circuit/coil.sp
.include model/lna.sp
.include benches/fixture.sp
.include benches/model_sources.sp

.control
pre_osdi lna.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/model_wide.ctl
.include benches/model_wide_tones.ctl
.endc
.end
