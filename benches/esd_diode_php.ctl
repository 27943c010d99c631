* SIDEWALL POTENTIAL OF THE PW2ND DIODES
* The kit's pw2nd_05v5 has a sidewall potential of 0.2 V, and its forward sidewall capacitance
* stalls the step control near 0.1 V, where a die VSS that bounces above RFIN or RFOUT puts it.
* 0.7 V moves that point out of reach. With a grading of 0.0009 the capacitance in reverse bias
* changes by under 0.2 %. The names are the schematic's, so a run with this file is on the
* schematic. It must follow every reset.
foreach esd_diode xdrfinn1 xdrfinn2 xdrfinn3 xdrfinn4 xdrfoutn xdirefn xdtrim0n xdtrim1n xdtrim2n xdtrim3n
  altermod xdut.xcore.xesd.$esd_diode:ndiode php=0.7
end
foreach esd_diode xdtrim0 xdtrim1 xdtrim2 xdtrim3
  altermod xdut.xcore.xbias.$esd_diode:ndiode php=0.7
end
