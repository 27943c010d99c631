.subckt lna RFIN LS MIX RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

Xcore gate_feed source_feed D1 S2 D2 MIX RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS lna_core

* TANK SPIRALS, LUMPED
* Shunt capacitance of 20.7 fF a nH, the ratio of the kit's planar spiral sky130_fd_pr__ind_05_220
* (9.92 nH with 205 fF across its terminals), so both self-resonances sit near 3.1 GHz.
XLd D1 S2 coil l=10.2n q=8 c=211f                                   ; resonates with the D1 node and the Cc to Cgs2 divider
XLo D2 VDD coil l=11.5n q=8 c=238f                                  ; resonates with the D2 node and the follower gate

* INPUT LOOP RESISTANCE OF THE DRAWING
* These stay when the core is replaced by its C-only extraction, which has no resistance. Each is
* noisy and at the corner temperature. M1's gate resistance belongs behind Cin and is lumped here,
* in series with it, because the core ends at RFIN.
Rrfin RFIN pad_feed 0.5                                              ; pad to Cin and Cin to the gate straps
Rgate pad_feed gate_feed 3.3                                         ; M1 gate fingers contacted at both ends
Rls LS source_feed 0.4                                               ; M1 source bus to the LS pad

.ends lna
