divider that can't be built at code 3
* Rseries is 50 / (code - 3), which is infinite at code 3. Code 4 gives 20 log10(100 / 150) dB.
.param code=4
Vgen1 gen1 0 dc 0 sin(0 6.324555e-03 2.15e9)
Rs1 gen1 p1 50
Rseries p1 p2 {50/(code-3)}
Rl2 p2 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
