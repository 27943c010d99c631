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
* A finger of R = 48.2 x 5 / 0.15 = 1607 ohm fed through Ra = 378 ohm (top) and Rb = 214 ohm
* (bottom) reads (Ra Rb + (Ra + Rb) R / 3 + R^2 / 12) / (Ra + Rb + R) = 279 ohm.
Rrfin RFIN pad_feed 0.09                                             ; metal3 pin and Cin bottom plate, 0.047 ohm/sq grid with the plate's load spread evenly
Rgate pad_feed gate_feed 5.2                                         ; 279 / 64 fingers = 4.36, gate bars 0.49, via3 0.07, Cin strap and top plates 0.29
Rls LS source_feed 0.63                                              ; bare li 13.2 / 32 strips = 0.41, mcon and via1 0.07, via2 and via3 0.02, metal4 strap 0.12

.ends lna
