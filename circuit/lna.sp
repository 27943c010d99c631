.subckt lna RFIN LS MIX RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

Xcore RFIN LS D1 S2 D2 MIX RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS lna_core

* TANK SPIRALS, LUMPED
XLd D1 S2 coil l=14n q=8                                            ; resonates with the D1 node
XLo D2 VDD coil l=22n q=8                                           ; resonates with the D2 node

.ends lna
