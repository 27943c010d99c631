* TWO TONES AND SOURCE REACTANCE
* Two sources in series give the two tones. The AC source serves the trim search, the
* S-parameters and the noise runs. Lsrc adds source reactance for the noise parameters only.
.param f1=2.15e9 f2=2.155e9 tone_emf=20m
Vgen1 gen1 tone2 dc 0 ac 1 sin(0 {tone_emf} {f1})
Vtone2 tone2 src dc 0 sin(0 {tone_emf} {f2})
Lsrc src 0 1p
