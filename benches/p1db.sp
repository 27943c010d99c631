p1db: input P1dB at 2.15 GHz after trim, eight 20 ns power steps
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp

.param tone_scale=1
.include benches/stepped_tone.sp

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
set wr_singlescale
set wr_vecnames
.include benches/trim_search.ctl
save gen1 p2
tran 5p 160n 0 10p
wrdata p1db.txt v(gen1) v(p2)
.endc
.end
