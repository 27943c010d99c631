power_up: stack current settling and largest VB1 after VDD ramps of 1 us and 10 ns, IREF 200 ns late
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
let settle = 0
let vb1_peak = 0
let drift = 0

* SUPPLY AND IREF WAVEFORMS
* The sources are turned into PWL sources after each reset. IREF rises in 10 ns, 200 ns after
* VDD has reached its level.
foreach code 00 15
  foreach ramp_ns 1000 10
    alterparam code = $code
    reset
    let ramp = $ramp_ns*1e-9
    let iref_start = ramp + 200e-9
    let iref_end = iref_start + 10e-9
    alter @vsupply[pwl] = [ 0 0 $&ramp $&supply_level ]
    alter @iref[pwl] = [ 0 0 $&iref_start 0 $&iref_end 50e-6 ]
    save l.xls1.l1#branch xdut.xcore.vb1
    tran 2n 8u 0 2n
    let stack = i(l.xls1.l1)

    * SETTLING TO 1 % AND PEAK VB1
    meas tran stack_final avg stack from=7.5u to=8u > /dev/null
    meas tran stack_late avg stack from=6.5u to=7u > /dev/null
    let error = abs(stack/stack_final - 1)
    meas tran last_out when error=0.01 cross=last > /dev/null
    meas tran vb1_max max v(xdut.xcore.vb1) > /dev/null
    let settle = (last_out - ramp)*1e6
    let vb1_peak = vb1_max
    let drift = 100*(stack_final - stack_late)/stack_final
    echo "settle_code{$code}_ramp{$ramp_ns}ns_us = $&settle"
    echo "vb1_max_code{$code}_ramp{$ramp_ns}ns_v = $&vb1_peak"
    echo "late_drift_code{$code}_ramp{$ramp_ns}ns_pct = $&drift"
    destroy
  end
end
.endc
.end
