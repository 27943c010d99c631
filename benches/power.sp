power: supply power at the trimmed code, from a transient with a -40 dBm tone
.include circuit/coil.sp
.include circuit/lna.sp
.include benches/fixture.sp
Vgen1 gen1 0 dc 0 ac 1 sin(0 6.325m 2.15e9)

.control
set num_threads=1
.include benches/esd_diode_rs.ctl
.include benches/trim_search.ctl
save vdd vsupply#branch
tran 10p 60n 0 10p
meas tran supply_current avg i(vsupply) from=20n to=60n
meas tran supply_voltage avg v(vdd) from=20n to=60n
let supply_power = -supply_current*supply_voltage*1e3
echo "supply_mw = $&supply_power"
.endc
.end
