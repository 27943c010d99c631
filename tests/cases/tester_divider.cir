resistive divider for the tester session
* gen1 to p2 gives 20 log10(2 * 50 / (100 + 50 * code)) dB, so -3.52 dB at code 1 and -6.02 dB at code 2.
.param code=4
Vgen1 gen1 0 dc 0 sin(0 6.324555e-03 2.15e9)
Rs1 gen1 p1 50
Rseries p1 p2 {50*code}
Rl2 p2 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
