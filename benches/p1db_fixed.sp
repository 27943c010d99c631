p1db_fixed: input P1dB at 2.15 GHz at the code fixed_code, eight 20 ns power steps
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp

.include benches/stepped_tone.sp
.param code={fixed_code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save gen1 p2
tran 5p 160n 0 10p
wrdata p1db.txt v(gen1) v(p2)
.endc
.end
