overload: largest terminal voltages of M1, M2 and M3 and the die supply against input power at the code fixed_code
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
.param code={fixed_code}

* STEPPED TONE
* The EMF steps from -20 to +10 dBm available power in 2 dB steps of 20 ns.
.param f0=2.15e9
Vgen1 gen1 tone dc 0 ac 1
Btone tone 0 v = v(envelope)*sin(2*3.14159265358979*f0*time)
Venvelope envelope 0 pwl(0 0.06325 20n 0.06325 20.1n 0.07962 40n 0.07962 40.1n 0.1002 60n 0.1002
+ 60.1n 0.1262 80n 0.1262 80.1n 0.1589 100n 0.1589 100.1n 0.2 120n 0.2 120.1n 0.2518 140n 0.2518
+ 140.1n 0.317 160n 0.317 160.1n 0.3991 180n 0.3991 180.1n 0.5024 200n 0.5024 200.1n 0.6325 220n 0.6325
+ 220.1n 0.7962 240n 0.7962 240.1n 1.002 260n 1.002 260.1n 1.262 280n 1.262 280.1n 1.589 300n 1.589
+ 300.1n 2 320n 2)

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
save xdut.xcore.g1 xdut.source_feed xdut.d1 xdut.xcore.g2 xdut.s2 xdut.d2 xdut.xcore.xfollower.g3 mix vdd_die vss_die
tran 5p 320n 0 10p

* TERMINAL PAIRS
let m1_gs = abs(v(xdut.xcore.g1) - v(xdut.source_feed))
let m1_gd = abs(v(xdut.xcore.g1) - v(xdut.d1))
let m1_ds = abs(v(xdut.d1) - v(xdut.source_feed))
let m2_gs = abs(v(xdut.xcore.g2) - v(xdut.s2))
let m2_gd = abs(v(xdut.xcore.g2) - v(xdut.d2))
let m2_ds = abs(v(xdut.d2) - v(xdut.s2))
let m3_gs = abs(v(xdut.xcore.xfollower.g3) - v(mix))
let m3_gd = abs(v(xdut.xcore.xfollower.g3) - v(vdd_die))
let m3_ds = abs(v(vdd_die) - v(mix))
let supply = abs(v(vdd_die) - v(vss_die))

* HIGHEST STEP BELOW THE LIMIT
* A step counts from its first sample, so the edge of each power step is judged too. The
* maxima come from masked vectors, because every meas would print a figure of its own.
let limit = 1.98
let step = 0
let pmax = -22
let failed = 0
let m1_v = 0
let m2_v = 0
let m3_v = 0
let supply_v = 0
while step < 16
  let t0 = step*20e-9
  let t1 = t0 + 20e-9
  let window = (time ge t0) * (time le t1)
  let m1 = vecmax(window * m1_gs)
  let candidate = vecmax(window * m1_gd)
  if candidate > m1
    let m1 = candidate
  end
  let candidate = vecmax(window * m1_ds)
  if candidate > m1
    let m1 = candidate
  end
  let m2 = vecmax(window * m2_gs)
  let candidate = vecmax(window * m2_gd)
  if candidate > m2
    let m2 = candidate
  end
  let candidate = vecmax(window * m2_ds)
  if candidate > m2
    let m2 = candidate
  end
  let m3 = vecmax(window * m3_gs)
  let candidate = vecmax(window * m3_gd)
  if candidate > m3
    let m3 = candidate
  end
  let candidate = vecmax(window * m3_ds)
  if candidate > m3
    let m3 = candidate
  end
  let rail = vecmax(window * supply)
  let power = -20 + 2*step
  echo "step at $&power dBm: M1 $&m1 V, M2 $&m2 V, M3 $&m3 V, supply $&rail V"
  if failed eq 0
    if m1 > limit | m2 > limit | m3 > limit
      let failed = 1
    else
      let pmax = power
      let m1_v = m1
      let m2_v = m2
      let m3_v = m3
      let supply_v = rail
    end
  end
  let step = step + 1
end
echo "pmax_dbm = $&pmax"
echo "m1_max_v = $&m1_v"
echo "m2_max_v = $&m2_v"
echo "m3_max_v = $&m3_v"
echo "supply_max_v = $&supply_v"
.endc
.end
