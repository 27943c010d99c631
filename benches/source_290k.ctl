* INPUT PORT AT 290 K
* @rs1[temp] reads zero before the first analysis, so an operating point comes first. The
* temp instance parameter of a resistor acts as an offset in ngspice, so dtemp is set instead.
op
let source_dtemp = 16.85 - @rs1[temp]
alter @rs1[dtemp] = source_dtemp
