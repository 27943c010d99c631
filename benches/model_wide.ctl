* S-PARAMETERS FROM 0.1 TO 20 GHZ
* A two-tone run before may leave a save list of p2 only.
delete all
ac dec 40 0.1e9 20e9
wrdata wide_fwd.txt v(p1) v(p2)
destroy
alter @vgen1[acmag] = 0
alter @vgen2[acmag] = 1
ac dec 40 0.1e9 20e9
wrdata wide_rev.txt v(p1) v(p2)
destroy
alter @vgen1[acmag] = 1
alter @vgen2[acmag] = 0

* NF FROM 1.5 TO 3 GHZ
.include benches/source_290k.ctl
destroy all
noise v(p2) vgen1 lin 31 1.5e9 3e9
setplot noise1
wrdata wide_noise.txt inoise_spectrum
setplot const
destroy all
