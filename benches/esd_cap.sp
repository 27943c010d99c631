esd_cap: capacitance of the ESD at RFIN against the kit's least ESD pad, and the leakage at 1.98 V
.include circuit/lna_esd.sp
.param kit_pad_area=50 kit_pad_perim=102

* ESD CAPACITANCE AT RFIN
* The block alone, RFIN at 0 V and VDD at the corner's supply. Its other pins sit on sources,
* because the kit's pd2nw model fails the operating point behind a bare resistor.
Xesdcap cap_rfin 0 0 0 0 0 0 0 cap_vdd 0 lna_esd
Vcap cap_rfin 0 dc 0 ac 1
Vcapvdd cap_vdd 0 {vdd}

* KIT'S LEAST ESD PAD
* The two 11 V diodes of sky130_ef_io__analog_minesd_pad, at the same bias.
XDkitn 0 kit_rfin sky130_fd_pr__diode_pw2nd_11v0 area={kit_pad_area} perim={kit_pad_perim}
XDkitp kit_rfin cap_vdd sky130_fd_pr__diode_pd2nw_11v0 area={kit_pad_area} perim={kit_pad_perim}
Vkit kit_rfin 0 dc 0 ac 1

* LEAKAGE AT 1.98 V
Xesdleak 0 0 0 0 0 0 0 0 leak_vdd 0 lna_esd
Vleak leak_vdd 0 1.98

.control
set num_threads=1
op
let leak = -i(vleak)*1e9
let current = @m.xesdleak.xmclampesd.msky130_fd_pr__nfet_01v8[id]*1e9
echo "esd_leak_1v98_na = $&leak"
echo "clamp_leak_1v98_na = $&current"
ac lin 1 2.15e9 2.15e9
let esd_cap = -imag(i(vcap))/(2*pi*2.15e9)*1e15
let kit_cap = -imag(i(vkit))/(2*pi*2.15e9)*1e15
echo "esd_cap_rfin_ff = $&esd_cap"
echo "kit_pad_cap_ff = $&kit_cap"
destroy

.endc
.end
