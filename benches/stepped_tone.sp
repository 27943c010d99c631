* STEPPED TONE
* The EMF steps from -40 to -19 dBm available power in 3 dB steps, times tone_scale, which the
* including deck sets. The AC source in series serves the trim search only.
.param f0=2.15e9
Vgen1 gen1 tone dc 0 ac 1
Btone tone 0 v = {tone_scale}*v(envelope)*sin(2*3.14159265358979*f0*time)
Venvelope envelope 0 pwl(0 6.325m 20n 6.325m 20.1n 8.934m 40n 8.934m 40.1n 12.62m 60n 12.62m
+ 60.1n 17.83m 80n 17.83m 80.1n 25.18m 100n 25.18m 100.1n 35.57m 120n 35.57m 120.1n 50.24m
+ 140n 50.24m 140.1n 70.97m 160n 70.97m)
