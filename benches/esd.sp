esd: 2 kV human-body discharge into VDD with VSS grounded, largest die supply
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/esd_surround.sp

* HUMAN-BODY MODEL AT THE VDD PIN
* Vclose starts at minus the charge and ramps to zero, so the loop current rises in 10 ns.
XLvdd vdd vdd_die coil l=1n q=30
Chbm hbm 0 100p
Vclose hbm closed pwl(0 {hbm_v} {hbm_rise} 0)
Rhbm closed vdd 1.5k
.ic v(hbm)={hbm_v}

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
save vdd_die
tran 0.1n 60n 0 0.5n uic
meas tran vdd_peak max v(vdd_die) > /dev/null
echo "vdd_peak_v = $&vdd_peak"
.endc
.end
