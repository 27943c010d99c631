.subckt lna RFIN LS MIX RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

Xcore gate_feed source_feed D1 S2 D2 MIX RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS lna_core

* TANK SPIRALS, LUMPED
* Shunt capacitance of 20.7 fF a nH, the ratio of the kit's planar spiral sky130_fd_pr__ind_05_220
* (9.92 nH with 205 fF across its terminals), so both self-resonances sit near 3.1 GHz.
XLd D1 S2 coil l=10.35n q=8 c=214f                                  ; resonates with the D1 node and the Cc to Cgs2 divider
XLo D2 VDD coil l=11.5n q=8 c=238f                                  ; resonates with the D2 node and the follower gate

* INPUT LOOP RESISTANCE OF THE DRAWING
* These stay when the core is replaced by its C-only extraction, which has no resistance. Sheet
* and contact values are the kit's typical ones (rescap/res_typical__cap_typical.spice). M1's gate
* resistance belongs behind Cin and is lumped here, in series with it, because the core ends at RFIN.
Rrfin RFIN pad_feed 0.5                                              ; met5 20 x 20 um to Cin, met4 30 x 15 um to the straps, 40-cut via arrays
Rgate pad_feed gate_feed 3.3                                         ; 48.2 x 5 / (12 x 0.15 x 64) + (145.28 + 9.3) / 128, both finger ends contacted
Rls LS source_feed 0.4                                               ; met2 source bus, 40-cut via arrays to met5, met5 40 x 20 um to the pad

.ends lna
