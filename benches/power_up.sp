power_up: stack current settling, largest VB1 and the ESD clamp after VDD ramps of 5.5 us, 1 us and 10 ns from a 1 ohm supply, IREF 200 ns late, then a 0.2 V supply step
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 0
.csparam supply_level = {vdd}

.control
set num_threads=1

* Each meas line goes to /dev/null, because signoff would read its printed result as a figure.
* Failures still reach the log.
setplot const
let ramp = 0
let iref_start = 0
let iref_end = 0
let step_start = 0
let step_end = 0
let stop = 0
let settle = 0
let vb1_peak = 0
let drift = 0
let figure = 0
let stepped = 0

* SUPPLY WITH ITS SOURCE RESISTANCE
* A bench supply and its leads. A clamp that holds the die supply down shows up in the settling.
alterparam rsupply = 1
.include benches/esd_diode_rs.ctl

* SUPPLY AND IREF WAVEFORMS
* The sources are turned into PWL sources after each reset. IREF rises in 10 ns, 200 ns after
* VDD has reached its level. 8 us after the ramp the supply steps up by 0.2 V in 1 ns.
foreach code 00 15
  foreach ramp_ns 5500 1000 10
    alterparam code = $code
    reset
    let ramp = $ramp_ns*1e-9
    let iref_start = ramp + 200e-9
    let iref_end = iref_start + 10e-9
    let step_start = ramp + 8e-6
    let step_end = step_start + 1e-9
    let stepped = supply_level + 0.2
    let stop = step_start + 0.5e-6
    alter @vsupply[pwl] = [ 0 0 $&ramp $&supply_level $&step_start $&supply_level $&step_end $&stepped ]
    alter @iref[pwl] = [ 0 0 $&iref_start 0 $&iref_end 50e-6 ]
    .include benches/esd_diode_php.ctl
    save l.xls1.l1#branch vsupply#branch xdut.xcore.vb1 xdut.xcore.xesd.clamp_gate
    tran 2n $&stop 0 2n
    let stack = i(l.xls1.l1)
    let supply = -i(vsupply)
    let gate = v(xdut.xcore.xesd.clamp_gate)

    * SETTLING TO 1 % AND PEAK VB1
    let late = step_start - 0.5e-6
    let final = step_start - 1e-9
    meas tran stack_final avg stack from=$&late to=$&final > /dev/null
    let early = late - 1e-6
    meas tran stack_late avg stack from=$&early to=$&late > /dev/null
    let error = abs(stack/stack_final - 1)
    meas tran last_out when error=0.01 cross=last to=$&final > /dev/null
    meas tran vb1_max max v(xdut.xcore.vb1) to=$&final > /dev/null
    let settle = (last_out - ramp)*1e6
    let vb1_peak = vb1_max
    let drift = 100*(stack_final - stack_late)/stack_final
    echo "settle_code{$code}_ramp{$ramp_ns}ns_us = $&settle"
    echo "vb1_max_code{$code}_ramp{$ramp_ns}ns_v = $&vb1_peak"
    echo "late_drift_code{$code}_ramp{$ramp_ns}ns_pct = $&drift"

    * ESD CLAMP
    * The clamp counts as on while its gate is above 0.5 V.
    meas tran supply_peak max supply to=$&final > /dev/null
    let figure = supply_peak*1e3
    echo "supply_peak_code{$code}_ramp{$ramp_ns}ns_ma = $&figure"
    let on_until = time*(gate gt 0.5)*(time lt final)
    let figure = vecmax(on_until)*1e9
    echo "clamp_on_code{$code}_ramp{$ramp_ns}ns_ns = $&figure"
    meas tran gate_max max gate to=$&final > /dev/null
    echo "clamp_gate_max_code{$code}_ramp{$ramp_ns}ns_v = $&gate_max"

    * SUPPLY STEP
    meas tran step_gate max gate from=$&step_start to=$&stop > /dev/null
    echo "clamp_gate_step_code{$code}_ramp{$ramp_ns}ns_v = $&step_gate"
    destroy
  end
end
.endc
.end
