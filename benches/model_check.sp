model_check: the fitted model in the fixture, in the runs of the transistors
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
.include benches/model_sparam.ctl
.include benches/model_noise.ctl
.include benches/model_two_tone.ctl
.endc
.end
