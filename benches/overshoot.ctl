* OVERSHOOT OF ONE IREF STEP
* Reads the vectors supply and stack of a transient that runs to 4 us with the step at 100 ns,
* and the variable code. The overshoot is taken beyond the final value in the direction of the
* step and reads 0 for a response that only creeps up to it. A step under 1 % of the current
* marks the run invalid, so that no figure is printed. A meas prints its result under its own
* name, which signoff would read as a figure, so that line goes to /dev/null. Failures still
* reach the log.
meas tran supply_before avg supply from=50n to=100n > /dev/null
meas tran supply_final avg supply from=3.8u to=4u > /dev/null
meas tran supply_late avg supply from=3.4u to=3.6u > /dev/null
meas tran supply_high max supply from=100n to=4u > /dev/null
meas tran supply_low min supply from=100n to=4u > /dev/null
meas tran stack_before avg stack from=50n to=100n > /dev/null
meas tran stack_final avg stack from=3.8u to=4u > /dev/null
meas tran stack_high max stack from=100n to=4u > /dev/null
meas tran stack_low min stack from=100n to=4u > /dev/null

let supply_step = supply_final - supply_before
let stack_step = stack_final - stack_before
let supply_extreme = (supply_step gt 0)*supply_high + (supply_step le 0)*supply_low
let stack_extreme = (stack_step gt 0)*stack_high + (stack_step le 0)*stack_low
let overshoot = 100*(supply_extreme - supply_final)/supply_step
let overshoot = abs(overshoot*(overshoot gt 0))
let stack_overshoot = 100*(stack_extreme - stack_final)/stack_step
let stack_overshoot = abs(stack_overshoot*(stack_overshoot gt 0))
let step_pct = 100*supply_step/supply_before
let stack_step_pct = 100*stack_step/stack_before
let drift = 100*(supply_final - supply_late)/supply_step

if abs(step_pct) lt 1
  let invalid = 1
  echo "overshoot: the supply current at code $code stepped by only $&step_pct percent"
else
  echo "overshoot_code{$code}_pct = $&overshoot"
  echo "stack_overshoot_code{$code}_pct = $&stack_overshoot"
  echo "supply_step_code{$code}_pct = $&step_pct"
  echo "stack_step_code{$code}_pct = $&stack_step_pct"
  echo "late_drift_code{$code}_pct = $&drift"
  if overshoot gt worst
    let worst = overshoot
  end
end
