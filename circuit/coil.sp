.subckt coil P N l=1n q=8
* Series loss set from Q at 2.15 GHz and kept at DC, so the coil drops omega L / Q times its current
L1 P loss {l}
R1 loss N {2*3.14159265*2.15e9*l/q}
.ends coil
