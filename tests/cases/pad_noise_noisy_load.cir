6.02 dB pad into a noisy 50 ohm load, source held at 290 K
vg1 gen1 0 dc 0 ac 1
rs1 gen1 p1 50
.include pad_pi.inc
* No noisy=0 here: the load adds its own noise.
rl p2 0 50
.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include ../../benches/source_290k.ctl
noise v(p2) vg1 lin 11 2.1e9 2.2e9
* noise leaves the integrated plot current; the spectra are in the one before.
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
