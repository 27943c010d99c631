.subckt lna_esd RFIN LS IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* RFIN DIODES
* Stripes of 0.45 x 12 um give junction edge, which carries the discharge, for little bottom area,
* which sets most of the capacitance. Both sides sit inside the input match.
XDrfinp1 RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=5.4 perim=24.9   ; eight stripes, the positive discharge also crosses the clamp
XDrfinp2 RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=5.4 perim=24.9   ; stripe
XDrfinp3 RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=5.4 perim=24.9   ; stripe
XDrfinp4 RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=5.4 perim=24.9   ; stripe
XDrfinp5 RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=5.4 perim=24.9   ; stripe
XDrfinp6 RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=5.4 perim=24.9   ; stripe
XDrfinp7 RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=5.4 perim=24.9   ; stripe
XDrfinp8 RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=5.4 perim=24.9   ; stripe
XDrfinn1 VSS RFIN sky130_fd_pr__diode_pw2nd_05v5 area=5.4 perim=24.9   ; four stripes, at 0 V so at full zero-bias capacitance
XDrfinn2 VSS RFIN sky130_fd_pr__diode_pw2nd_05v5 area=5.4 perim=24.9   ; stripe
XDrfinn3 VSS RFIN sky130_fd_pr__diode_pw2nd_05v5 area=5.4 perim=24.9   ; stripe
XDrfinn4 VSS RFIN sky130_fd_pr__diode_pw2nd_05v5 area=5.4 perim=24.9   ; stripe

* PIN DIODES
* Pins that reach gates. LS takes its VSS side from M1's source junctions, and the TRIM antenna
* diodes of 1 um2 in lna_bias are too small for a discharge. RFOUT has none: it meets only Cout.
XDlsp LS VDD sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20          ; 5 x 5 um, 20 um of edge, LS is on the board's ground through Ls1
XDirefp IREF VDD sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20      ; 5 x 5 um, a current pin, capacitance free
XDirefn VSS IREF sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20      ; 5 x 5 um, as its VDD side
XDtrim0p TRIM0 VDD sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20    ; 5 x 5 um, logic pins, capacitance free
XDtrim0n VSS TRIM0 sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20    ; 5 x 5 um
XDtrim1p TRIM1 VDD sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20    ; 5 x 5 um
XDtrim1n VSS TRIM1 sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20    ; 5 x 5 um
XDtrim2p TRIM2 VDD sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20    ; 5 x 5 um
XDtrim2n VSS TRIM2 sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20    ; 5 x 5 um
XDtrim3p TRIM3 VDD sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20    ; 5 x 5 um
XDtrim3n VSS TRIM3 sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20    ; 5 x 5 um

* RC TRIGGER
* The constant must outlast the 150 ns decay of the discharge and lie ten times below the slowest
* supported VDD ramp, so the supported ramp is 5.5 us or slower.
XRtrig VDD trigger VSS sky130_fd_pr__res_high_po w=0.35 l=150          ; about 150 kohm, 0.54 us with Ctrig
XCtrig trigger VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2     ; 3.6 pF, bottom plate on VSS

* CLAMP DRIVER
XMdrvp clamp_gate trigger VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 40 um, charges the clamp gate in about 1 ns
XMdrvn clamp_gate trigger VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; holds the clamp off in operation

* CLAMP
XMclampesd VDD clamp_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 mult=400 m=400 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 3200 um, 1.33 A near 1.7 V, room for the rails' resistance

.ends lna_esd
