esd_hbm: 2 kV human-body discharge into RFIN with VSS grounded, both polarities
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/esd_surround.sp

* HUMAN-BODY MODEL
* Vclose starts at minus the charge and ramps to zero, so the loop current rises in 10 ns.
Chbm hbm 0 100p
Vclose hbm closed pwl(0 {hbm_v} {hbm_rise} 0)
Rhbm closed rfin 1.5k
.ic v(hbm)={hbm_v}

.control
set num_threads=1
setplot const
let oxide = 0
let worst = 0
let peak = 0
let current = 0

.include benches/esd_diode_rs.ctl

* BOTH POLARITIES
foreach polarity 1 -1
  alterparam hbm_v = $polarity*2000
  reset
  save rfin xdut.gate_feed vdd_die vss_die mix rfout iref trim0 vclose#branch
  save xdut.xcore.g1 xdut.source_feed xdut.d1 xdut.s2 xdut.xcore.g2 xdut.d2 xdut.xcore.vb1 xdut.xcore.vb2
  save xdut.xcore.xesd.trigger xdut.xcore.xesd.clamp_gate
  save @d.xdut.xcore.xesd.xdrfinp1.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xdut.xcore.xesd.xdrfinn1.dsky130_fd_pr__diode_pw2nd_05v5[id]
  save @m.xdut.xcore.xesd.xmclampesd.msky130_fd_pr__nfet_01v8[id]
  tran 0.1n 1u 0 0.5n uic
  if $polarity > 0
    set name = pos
  else
    set name = neg
  end

  * M1 GATE OXIDE
  let gate = v(xdut.xcore.g1)
  let oxide = vecmax(abs(gate - v(xdut.source_feed)))
  let peak = vecmax(abs(gate - v(xdut.d1)))
  if peak > oxide
    let oxide = peak
  end
  let peak = vecmax(abs(gate - v(vss_die)))
  if peak > oxide
    let oxide = peak
  end
  echo "m1_oxide_{$name}_v = $&oxide"

  * ANY TWO NETS
  * The worst pair of these nets bounds the voltage across every device between them. The
  * schematic lumps M1's gate resistance ahead of the core's RFIN (gate_feed), so the pad node
  * rfin reads several volts high in a discharge and is left out.
  let worst = 0
  set worst_pair = none
  foreach a xdut.gate_feed xdut.xcore.g1 xdut.source_feed xdut.d1 xdut.s2 xdut.xcore.g2 xdut.d2 mix rfout vdd_die xdut.xcore.vb1 xdut.xcore.vb2 iref trim0 xdut.xcore.xesd.trigger xdut.xcore.xesd.clamp_gate
    foreach b xdut.gate_feed xdut.xcore.g1 xdut.source_feed xdut.d1 xdut.s2 xdut.xcore.g2 xdut.d2 mix rfout vdd_die xdut.xcore.vb1 xdut.xcore.vb2 iref trim0 xdut.xcore.xesd.trigger xdut.xcore.xesd.clamp_gate vss_die
      let peak = vecmax(abs(v($a) - v($b)))
      if peak > worst
        let worst = peak
        set worst_pair = "$a to $b"
      end
    end
  end
  echo "device_max_{$name}_v = $&worst"
  echo "device_max_{$name}_pair: $worst_pair"

  * PEAK CURRENTS
  * Stripes of one side carry equal currents, so one stripe times the count is the side.
  let current = vecmax(abs(i(vclose)))
  echo "hbm_peak_{$name}_a = $&current"
  let current = 8*vecmax(abs(@d.xdut.xcore.xesd.xdrfinp1.dsky130_fd_pr__diode_pd2nw_05v5[id]))
  echo "diode_rfin_vdd_{$name}_a = $&current"
  let current = 4*vecmax(abs(@d.xdut.xcore.xesd.xdrfinn1.dsky130_fd_pr__diode_pw2nd_05v5[id]))
  echo "diode_vss_rfin_{$name}_a = $&current"
  let current = vecmax(abs(@m.xdut.xcore.xesd.xmclampesd.msky130_fd_pr__nfet_01v8[id]))
  echo "clamp_{$name}_a = $&current"
  let current = vecmax(abs(v(vdd_die)))
  echo "vdd_peak_{$name}_v = $&current"
  let current = vecmax(abs(v(xdut.gate_feed)))
  echo "rfin_core_peak_{$name}_v = $&current"

  * CLAMP ON-TIME
  * The clamp counts as on while it carries more than 10 mA.
  let clamp_on = time*(abs(@m.xdut.xcore.xesd.xmclampesd.msky130_fd_pr__nfet_01v8[id]) gt 0.01)
  let current = vecmax(clamp_on)*1e9
  echo "clamp_on_{$name}_ns = $&current"
  destroy
end
.endc
.end
