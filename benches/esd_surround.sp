* UNPOWERED PART IN ITS PACKAGE
* VDD, IREF and the TRIM pins float, as in a stress between one pin and VSS. The LS bondwire lands
* on the same ground as VSS, and RFOUT sees the 50 ohm port through a long cable, so it floats too.
.param hbm_v=2000 hbm_rise=10n
Xdut rfin ls mix rfout iref trim0 trim1 trim2 trim3 vdd_die vss_die lna
XLs1 ls 0 coil l=1.5n q=30
XLvss vss_die 0 coil l=0.5n q=30
Cmix mix vss_die 200f
Rrfout rfout 0 1meg
