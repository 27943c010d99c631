p1db_fixed: input P1dB at 2.15 GHz at the code fixed_code, eight 20 ns power steps
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
.param code={fixed_code}

* STEPPED TONE
* Twice the EMF of the p1db testbench (6 dB higher), so that code 0 at 9 dB of gain still
* compresses inside the steps.
.param tone_scale=2
.include benches/stepped_tone.sp

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
set wr_singlescale
set wr_vecnames
save gen1 p2
tran 5p 160n 0 10p
wrdata p1db.txt v(gen1) v(p2)
.endc
.end
