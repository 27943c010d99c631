non-reciprocal two-port for the S-parameter port convention
* Port 1: EMF vg1 behind rs1 (50 ohm) to p1. Port 2: EMF vg2 behind rs2 (50 ohm) to p2.
vg1 gen1 0 dc 0 ac 1
rs1 gen1 p1 50
vg2 gen2 0 dc 0 ac 0
rs2 gen2 p2 50
* DUT: 100 ohm shunt at p1, 25 ohm and 1 pF shunt at p2, 500 ohm from p1 to p2,
* and 0.1 S drawn out of p2 to ground by v(p1).
r1 p1 0 100
r2 p2 0 25
c2 p2 0 1p
rf p1 p2 500
gm p2 0 p1 0 0.1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 200 0.1e9 20e9
wrdata sp_fwd.txt v(p1) v(p2)
alter @vg1[acmag] = 0
alter @vg2[acmag] = 1
ac lin 200 0.1e9 20e9
wrdata sp_rev.txt v(p1) v(p2)
.endc
.end
