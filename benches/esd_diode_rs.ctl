* DIODE SERIES RESISTANCE
* The kit's junction diodes divide rs_int by the area in um2 and carry about 1e-10 ohm, so a
* discharge through them has no solution. The kit's ESD diode model puts 1.11 ohm behind its
* junction. We take that for 100 um of junction edge, the edge of the kit's least ESD pad diode,
* and scale it by the edge: a 0.45 x 12 um stripe (24.9 um) gets 4.46 ohm, rs_int = 4.46 x 5.4.
* The 5 x 5 um pin diodes get the same rs_int, 0.96 ohm, which flatters them.
alterparam sky130_fd_pr__diode_pw2nd_05v5 rs_int=24.1
alterparam sky130_fd_pr__diode_pd2nw_05v5 rs_int=24.1
reset
