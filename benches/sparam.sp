sparam: two-port S-parameters before and after trim
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 1

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
set wr_singlescale
set wr_vecnames

* UNTRIMMED, NOMINAL CODE
ac lin 21 2.05e9 2.25e9
wrdata untrimmed_fwd.txt v(p1) v(p2)
destroy

.include benches/trim_search.ctl

* TRIMMED, BOTH DIRECTIONS
ac lin 21 2.05e9 2.25e9
wrdata sp_fwd.txt v(p1) v(p2)
destroy
alter @vgen1[acmag] = 0
alter @vgen2[acmag] = 1
ac lin 21 2.05e9 2.25e9
wrdata sp_rev.txt v(p1) v(p2)
.endc
.end
