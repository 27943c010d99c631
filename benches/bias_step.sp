bias_step: overshoot of the supply current after IREF steps from 50 to 55 uA, codes 0 and 15
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 0

* IREF STEP
* The extra 5 uA rises in 1 ns at 100 ns, after the transient has run from its operating point.
Istep vdd iref pwl(0 0 100n 0 101n 5u)

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
setplot const
let worst = 0
let invalid = 0
let overshoot = 0
let stack_overshoot = 0
let step_pct = 0
let stack_step_pct = 0
let drift = 0

foreach code 00 15
  alterparam code = $code
  reset
  save vsupply#branch l.xls1.l1#branch
  tran 1n 4u 0 1n
  let supply = -i(vsupply)
  let stack = i(l.xls1.l1)
  .include benches/overshoot.ctl
  destroy
end

if invalid eq 0
  echo "overshoot_pct = $&worst"
end
.endc
.end
