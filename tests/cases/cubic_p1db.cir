cubic compressor on eight 20 ns power steps at 2.15 GHz
* EMF amplitudes for -25.5 to -8 dBm available power in 2.5 dB steps, sqrt(8 * 50 ohm * P),
* each reached over the first 0.1 ns of its step.
vgen1 gen1 tone dc 0
btone tone 0 v = v(envelope)*sin(2*3.14159265358979*2.15e9*time)
venvelope envelope 0 pwl(0 33.58m 20n 33.58m 20.1n 44.77m 40n 44.77m 40.1n 59.71m
+ 60n 59.71m 60.1n 79.62m 80n 79.62m 80.1n 106.2m 100n 106.2m 100.1n 141.6m
+ 120n 141.6m 120.1n 188.8m 140n 188.8m 140.1n 251.8m 160n 251.8m)
rs1 gen1 p1 50
rin p1 0 50
* y = a1 x + a3 x^3 with x = v(p1) = v(gen1) / 2, a1 = 4 and a3 = -58
bout p2 0 v = 4*v(p1) - 58*v(p1)*v(p1)*v(p1)
rl p2 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save gen1 p2
tran 5p 160n 0 10p
wrdata p1db.txt v(gen1) v(p2)
.endc
.end
