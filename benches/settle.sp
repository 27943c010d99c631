settle: tone gain after the TRIM pins step from code 0 to code 15
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 sin(0 6.325m 2.15e9)

* CODE STEP
* The pins start at code 0 and move to code 15 with 1 ns edges at 20 ns.
.param code=15 code_from=0 t_switch=20n

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
set wr_singlescale
set wr_vecnames
save gen1 p2
tran 10p 1.5u 0 20p
wrdata settle.txt v(gen1) v(p2)
.endc
.end
