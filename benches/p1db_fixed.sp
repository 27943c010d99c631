p1db_fixed: input P1dB at 2.15 GHz at the code fixed_code, eight 20 ns power steps
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
.param code={fixed_code}

* STEPPED TONE
* The EMF steps from -34 to -13 dBm available power in 3 dB steps, 6 dB above the p1db
* testbench, so that code 0 at 9 dB of gain still compresses inside the steps.
.param f0=2.15e9
Vgen1 gen1 tone dc 0 ac 1
Btone tone 0 v = v(envelope)*sin(2*3.14159265358979*f0*time)
Venvelope envelope 0 pwl(0 0.01262 20n 0.01262 20.1n 0.01783 40n 0.01783 40.1n 0.02518 60n 0.02518
+ 60.1n 0.03557 80n 0.03557 80.1n 0.05024 100n 0.05024 100.1n 0.07096 120n 0.07096 120.1n 0.1002
+ 140n 0.1002 140.1n 0.1416 160n 0.1416)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save gen1 p2
tran 5p 160n 0 10p
wrdata p1db.txt v(gen1) v(p2)
.endc
.end
