bias_op: bias nodes and headroom at codes 0 and 15
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 0

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
setplot const
let margin = 0
let level = 0
let current = 0

* HEADROOM
* Each margin is |Vds| - |Vdsat| of the device. Device parameters need the schematic netlist.
foreach code 00 15
  alterparam code = $code
  reset
  op
  let current = i(l.xls1.l1)*1e3
  echo "stack_code{$code}_ma = $&current"
  let current = @m.xdut.xcore.xbias.xmtf.msky130_fd_pr__pfet_01v8[id]*1e6
  echo "track_code{$code}_ua = $&current"
  let level = v(xdut.d1)
  echo "d1_code{$code}_v = $&level"
  let level = v(xdut.xcore.vb2)
  echo "vb2_code{$code}_v = $&level"
  let margin = abs(@m.xdut.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "m1_margin_code{$code}_v = $&margin"
  let margin = abs(@m.xdut.xcore.xbias.xmpco.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbias.xmpco.msky130_fd_pr__pfet_01v8[vdsat])
  echo "vb2_source_margin_code{$code}_v = $&margin"
  let margin = abs(@m.xdut.xcore.xbias.xmpo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbias.xmpo.msky130_fd_pr__pfet_01v8[vdsat])
  echo "vb1_source_margin_code{$code}_v = $&margin"
  let margin = abs(@m.xdut.xcore.xbias.xmts.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbias.xmts.msky130_fd_pr__nfet_01v8[vdsat])
  echo "track_sink_margin_code{$code}_v = $&margin"
  let margin = abs(@m.xdut.xcore.xbias.xmtf.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbias.xmtf.msky130_fd_pr__pfet_01v8[vdsat])
  echo "track_out_margin_code{$code}_v = $&margin"
  let margin = abs(@m.xdut.xcore.xbias.xmb3c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xbias.xmb3c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "dac_cascode_margin_code{$code}_v = $&margin"
  let margin = abs(@m.xdut.xcore.xbias.xm2ra.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xbias.xm2ra.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "replica_cascode_margin_code{$code}_v = $&margin"
  destroy
end
.endc
.end
