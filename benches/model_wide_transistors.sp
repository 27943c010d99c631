model_wide_transistors: the fitting runs of the transistors, then the wide runs
.include header.spice
.include netlist.spice
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
.include benches/model_sources.sp

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
set wr_singlescale
set wr_vecnames
.include benches/trim_search.ctl
.include benches/model_sparam.ctl
.include benches/model_noise.ctl
.include benches/model_two_tone.ctl
.include benches/model_wide.ctl
.include benches/model_wide_tones.ctl
.endc
.end
