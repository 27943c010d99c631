trim_levels: DC switching levels of each TRIM pin, the other pins at the typical code
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 0
.csparam supply_level = {vdd}

.control
set num_threads=1
.include benches/esd_diode_rs.ctl

* Each meas line goes to /dev/null, because signoff would read its printed result as a figure.
* Failures still reach the log.
setplot const
let low_level = 0
let high_level = 0

* PIN SWEEPS
* The driver sweeps from 0 V to VDD through its 1 kohm. VIL and VIH are the pin voltages at
* which the stack current has made 10 % and 90 % of its step.
foreach pin 0 1 2 3
  dc vtrim$pin 0 $&supply_level 2m
  let stack = i(l.xls1.l1)
  let stack_low = stack[0]
  let stack_high = stack[length(stack) - 1]
  let stack_10 = stack_low + 0.1*(stack_high - stack_low)
  let stack_90 = stack_low + 0.9*(stack_high - stack_low)
  meas dc pin_low find v(trim$pin) when stack=stack_10 > /dev/null
  meas dc pin_high find v(trim$pin) when stack=stack_90 > /dev/null
  let low_level = pin_low
  let high_level = pin_high
  echo "vil_trim{$pin}_v = $&low_level"
  echo "vih_trim{$pin}_v = $&high_level"
  destroy
end
.endc
.end
