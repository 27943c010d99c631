oppoint: operating point, stage gains and noise shares at the typical code
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 1

.control
set num_threads=1
.include benches/esd_diode_rs.ctl

* OPERATING POINT
op
let d1_v = v(xdut.d1)
let s2_v = v(xdut.s2)
let d2_v = v(xdut.d2)
let mix_v = v(mix)
let vb1_v = v(xdut.xcore.vb1)
let vb2_v = v(xdut.xcore.vb2)
let vbf_v = v(xdut.xcore.vbf)
let stack_ma = @m.xdut.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
let follower_ma = @m.xdut.xcore.xfollower.xm4.msky130_fd_pr__nfet_01v8[id]*1e3
let supply_ma = -i(vsupply)*1e3
let gm1_ms = @m.xdut.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let gm2_ms = @m.xdut.xcore.xgain.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let gm3_ms = @m.xdut.xcore.xfollower.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let cgg1_ff = @m.xdut.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]*1e15
let vdsat2_v = @m.xdut.xcore.xgain.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat1_v = @m.xdut.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print d1_v s2_v d2_v mix_v vb1_v vb2_v vbf_v stack_ma follower_ma supply_ma gm1_ms gm2_ms gm3_ms cgg1_ff vdsat1_v vdsat2_v
destroy

* STAGE GAINS AT 2.15 GHZ
ac lin 1 2.15e9 2.15e9
let gate_over_emf = mag(v(xdut.xcore.g1))
let stage1 = mag(v(xdut.d1)/v(xdut.xcore.g1))
let stage2 = mag(v(xdut.d2)/v(xdut.d1))
let follower = mag(v(p2)/v(xdut.d2))
let s21_db = db(2*v(p2))
print gate_over_emf stage1 stage2 follower s21_db
destroy

* NOISE SHARES, 2.14 TO 2.16 GHZ
.include benches/source_290k.ctl
noise v(p2) vgen1 lin 3 2.14e9 2.16e9 1
setplot noise2
print all > noise_shares.txt
.endc
.end
