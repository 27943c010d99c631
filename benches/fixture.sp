* BOARD, PACKAGE AND PORTS AROUND THE MACRO
.param code=4 code_from=code t_switch=1 trim_series=1k
.param ls1=1.5n lg=8n lvdd=1n lvss=0.5n rsupply=1m
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.param from0={code_from-2*floor(code_from/2)} from1={floor(code_from/2)-2*floor(code_from/4)}
.param from2={floor(code_from/4)-2*floor(code_from/8)} from3={floor(code_from/8)}

Xdut rfin ls mix p2 iref trim0 trim1 trim2 trim3 vdd_die vss_die lna

* INPUT PORT AND MATCH
* The noise testbench holds the port resistor rs1 at 290 K.
Rs1 gen1 p1 50
XLg p1 rfin coil l={lg} q=40
* The bond pad alone, 60 x 60 um of metal5 on metal4: 3600 um2 at 8.42 aF/um2 and 240 um at
* 36.68 aF/um, the kit's Magic extraction values for metal4 over substrate. The ESD is in the core.
Cpad rfin vss_die 40f

* BONDWIRES
XLs1 ls 0 coil l={ls1} q=30
XLvss vss_die 0 coil l={lvss} q=30
XLvdd vdd vdd_die coil l={lvdd} q=30
Vsupply supply 0 {vdd}
Rsupply supply vdd {rsupply}                                         ; the power-up testbench sets 1 ohm

* OUTPUT PORT AND MIXER LOAD
Cmix mix vss_die 200f
Rl2 gen2 p2 50 noisy=0
Vgen2 gen2 0 dc 0 ac 0

* REFERENCE CURRENT
Iref vdd iref 50u
Riref vdd iref 1meg

* TRIM DRIVERS
Vtrim0 drive0 0 pwl(0 {from0*vdd} {t_switch} {from0*vdd} {t_switch+1n} {bit0*vdd})
Vtrim1 drive1 0 pwl(0 {from1*vdd} {t_switch} {from1*vdd} {t_switch+1n} {bit1*vdd})
Vtrim2 drive2 0 pwl(0 {from2*vdd} {t_switch} {from2*vdd} {t_switch+1n} {bit2*vdd})
Vtrim3 drive3 0 pwl(0 {from3*vdd} {t_switch} {from3*vdd} {t_switch+1n} {bit3*vdd})
Rtrim0 drive0 trim0 {trim_series}
Rtrim1 drive1 trim1 {trim_series}
Rtrim2 drive2 trim2 {trim_series}
Rtrim3 drive3 trim3 {trim_series}
