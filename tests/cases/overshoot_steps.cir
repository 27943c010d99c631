overshoot of known steps, codes 00 and 15, through the bias_step measurement
.param code=0 r2_00=@R00@ r2_15=@R15@ step=@STEP@
.param r2={code > 7 ? r2_15 : r2_00}
.csparam order = @ORDER@
Vin in 0 pwl(0 0 100n 0 101n {step})

* SECOND ORDER, OMEGA 31.6 MRAD/S, ZETA = R / 63.25 OHM
R2 in mid {r2}
L2 mid out2 1u
C2 out2 0 1n

* FIRST ORDER, TAU 200 NS
R1 in out1 1k
C1 out1 0 200p

.control
set num_threads=1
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
  tran 1n 4u 0 1n
  let supply = 10 + (order eq 2)*v(out2) + (order eq 1)*v(out1)
  let stack = 5 + 0.5*v(out1)
  .include @CTL@
  destroy
end
if invalid eq 0
  echo "overshoot_pct = $&worst"
end
.endc
.end
