.subckt coil P N l=1n q=8 c=0
* Series loss set so that the coil with its shunt capacitance has exactly Q at 2.15 GHz, and
* kept at DC, so the coil drops its series R times its current
L1 P loss {l}
R1 loss N {2*3.14159265*2.15e9*l*(1-(2*3.14159265*2.15e9)**2*l*c)/q}
C1 P N {c}
.ends coil
