Design review
=============

The plan was broken by reading it, before any circuit was drawn, and fixed as below (R1 to R11). A second reading of the plan and the specification gave cases S1 and S2. A review of the first landing by simulation gave R12 to R20, and a review by simulation of the tracking bias, which changed the plan's DAC reference, gave T1 and T2. A review of the drawn core and the model gave R21 to R27, and a review of the plan for both bands, the ESD and power-down gave P1 to P6, with E1 to E6 for the ESD. A run of the crossings of hot parts with res high gave N1. A reading of the documents against the drawn core gave W1. Each row names the failing case, its severity, the fix, and the test or run that now covers it. Rows R1 to R11 and S1, S2 were covered on the schematic. Unless a row says otherwise, R12 to R20 are covered by `signoff run signoff/lna.toml` on the extracted core (C only) with the coils, bondwires and the drawn gate and wiring resistance attached.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1.0 to 2.0 mA trim span left ss_cold pinned at code 0 near 15 dB.
     - blocker
     - I_stack = 0.85 mA + code x 133 uA. The gain was then set low enough that both cold corners reach 13 dB at code 0 (R2 = 141 ohm).
     - rows trim_landing and trim_mismatch, goal s21_spread_db, ``make sweep`` (runs/code_sweep.csv, all 16 codes at the four corners)
   * - R2
     - Passives paired with process hid hot with res low and cold with res high.
     - serious
     - The locked corners pair passives for the worst gain. The three crossings were run once outside CI.
     - the four locked corners, ``make crossings`` (runs/crossings.csv, every row within its limit)
   * - R3
     - An even gain split put P1dB near -31 dBm at ss_cold.
     - serious
     - R2 stays the large load relative to M2's current. P1dB is set by M2's peak current at the lowest landed code (ss_cold, code 0). The NF and P1dB trade is in doc/design.md with its numbers.
     - row p1db (-24.4 dBm at ss_cold), ``make runs`` at codes 0 and 15 (runs/p1db_codes.csv)
   * - R4
     - A cubic fitted to the compression steps only restates P1dB.
     - serious
     - The model testbench fits the signed cubic at each corner to a transistor two-tone run at 2.15 and 2.155 GHz, -30 dBm a tone, over one 200 ns beat, and the model's own two-tone run gives the row. The compression steps serve P1dB alone.
     - row iip3 (-14.02 dBm at ss_cold, model within 0.02 dB of the extracted core's two-tone run at each corner), the planted fault tests/faults/follower_sink_units.patch, which the iip3 row catches while S21 meets its row, ``make model_wide`` (runs/model_wide.csv, tones from -40 to -20 dBm)
   * - R5
     - The 50 ohm ports at the corner temperature bias NF (a true 4.5 dB reads 3.93 dB at 85 C).
     - serious
     - The input port resistor is held at 290 K through dtemp and the output termination is noiseless.
     - tests/test_noise.py, ``make nf_known_answer`` (runs/nf_known_answer.csv, 6.726 dB for the 6.02 dB pad at 85 C)
   * - R6
     - The loaders had no block and lna_gain had no VDD port.
     - minor
     - Both loaders are in lna_gain, which has a VDD port.
     - circuit/lna_gain.sp, tests/test_design.py
   * - R7
     - The pad capacitance was left out of the match.
     - minor
     - 100 fF to die VSS at RFIN in the fixture, and the match is made at the port.
     - rows s11 and s11_stretch (-10.8 dB at tt)
   * - R8
     - Open TRIM pins left the bias undefined.
     - minor
     - res_high_po pulls of about 500 kohm set code 4, the typical part's code on the extracted core.
     - the project's row open_pins (0.003 dB from code 4 driven at tt, extracted), runs/open_pins.csv
   * - R9
     - A tester that reads at once after a code change picks the wrong code.
     - minor
     - Every simulated step starts from its own operating point, in ngspice and in the tester.
     - benches/trim_search.ctl, quotabias/tester.py, tests/test_trim.py
   * - R10
     - The Q_in argument and the Lo drop were wrong.
     - minor
     - Q_in is argued from the stretch S11. The Lo drop is in the operating point table (43 mV at tt).
     - doc/design.md, runs/oppoint.csv
   * - R11
     - The CPU budget left out the mismatch samples and faults, and Cdec fell short at cap low.
     - minor
     - Cdec is 13 units (20 pF at cap low), with an 18 pF damping branch. With the model testbench in, a whole ``signoff run signoff/lna.toml`` on the extracted core took 16.6 minutes on 8 cores (108 CPU minutes): 821 s for the spec check and 176 s for the two faults. The drawn core's own run takes about 1 minute.
     - row k, ``signoff run signoff/lna.toml``
   * - S1
     - M1's gate resistance is in neither the kit's model nor a C-only extraction. 9 ohm in series with the gate raises NF at ss_hot from 3.77 to 4.14 dB, past the 4.0 dB limit, so the case holds.
     - serious
     - M1's fingers are contacted at both ends, and Rgate (5.2 ohm), Rrfin (0.09 ohm) and Rls (0.63 ohm) in circuit/lna.sp are computed from the drawing. See R13.
     - row nf on the extracted core (3.55 dB at ss_hot)
   * - S2
     - An ideal die VSS hides feedback through its bondwire. With 0.5 nH, S21 rises by 0.56 to 1.20 dB (row vss_feedback) and S11 at 2.2 GHz worsens by about 2 dB (first runs with ideal bias currents). With 1 nH, K falls to 0.86 at ff_cold, so the case holds.
     - serious
     - The fixture has a 0.5 nH VSS bondwire, and the pad capacitance and the mixer load return to die VSS. Every row runs with it. The datasheet states at most 0.5 nH from die VSS to board ground.
     - every row of signoff/lna.toml, the project's row vss_feedback
   * - R12
     - Cin's bottom plate sat on G1 and G1 and G2 had no load estimate. 50 fF at G1 took S11 at ss_cold to -6.80 dB.
     - blocker
     - Cin's and Cc's bottom plates are on the low-impedance side (RFIN and D1), and the input is matched on the extracted core, whose G1 carries 233 fF (33 fF to VSS).
     - row s11 on the extracted core (-10.52 dB at ff_cold, the worst corner), ``signoff extract signoff/lna_core.toml``
   * - R13
     - M1's gate-finger resistance and the RFIN and LS wiring resistance were in no netlist. About 3.3 ohm with 50 fF at G1 took NF at ss_hot from 3.77 to 4.02 dB.
     - serious
     - M1's fingers are contacted at both ends by a poly bar at each end. Rgate, Rrfin and Rls in circuit/lna.sp are noisy resistors computed from the drawn geometry (doc/design.md, Layout), and stay when the core is replaced by its C-only extraction. More stage-1 gain (R1 171 ohm) won the margin back.
     - row nf on the extracted core with the resistors (3.55 dB at ss_hot, against the 3.7 dB aim)
   * - R14
     - The match and both tanks sat below the band, and the coils had no self-capacitance.
     - serious
     - Ld and Lo carry 20.7 fF a nH of shunt capacitance (the kit's planar spiral sky130_fd_pr__ind_05_220) with Q held at 8, and are retuned to 10.35 and 11.5 nH. Cex sets the input on the extracted G1 load.
     - rows s11 and s21 on the extracted core, doc/design.md (Input match, Tanks)
   * - R15
     - The pre-trim spread was 7.0 dB, both cold corners landed on code 0, and 3 of 40 mismatch samples missed 13 dB by more than 1 dB.
     - serious
     - The DAC unit follows a tracking current that rises with temperature and falls at the high-res corner, the fixed leg places the range, and the M1 replica is eight single fingers (1/8 of M1).
     - rows trim_landing and trim_mismatch (0.41 dB over 40 samples, ss_hot sample 7), codes tt 4, ss_hot 7, ss_cold 2, ff_cold 2, ss_hot_caplow 11 after T1.
   * - R16
     - P1dB at ss_cold was -24.36 dBm, 0.64 dB from the limit.
     - moderate
     - Cc divides with Cgs2, so M2 sees less swing for the same D1 swing, and the cold corners land on higher codes.
     - row p1db on the extracted core (-23.49 dBm at ss_cold)
   * - R17
     - No input power rating. M2 passed 1.98 V at -2 dBm and code 15 at ff_cold.
     - moderate
     - The absolute maximum input power is stated from the overload testbench at every corner. Three clamp sets did not raise it (doc/failures.md), so it is not raised by design.
     - ``make runs`` (runs/overload.csv, see doc/design.md, Overload)
   * - R18
     - abs(S11) reached 1.0001 near 30 MHz at high codes, below the 0.1 GHz floor of the stability row.
     - minor
     - Rb1 is split in two with 1.8 pF from its midpoint to VSS, which damps G1 near the bias loop's crossover.
     - the project's rows k_low and s11_low from 10 to 100 MHz at every code (0.9985 at ff_cold)
   * - R19
     - The bias loops had no testbench, and power-up settled in 1.42 us at ss_cold code 0.
     - minor
     - The bias_step testbench steps IREF by 10 % at codes 0 and 15. VB2's level comes from the DAC units, which removed a 10.5 % overshoot at ff_cold. A clamp from VB1 to VB2 holds VB1 at power-up. Power-up settling is recorded and not shortened (doc/failures.md).
     - row bias_loop (0.24 % at ff_cold), ``make runs`` (runs/power_up.csv)
   * - R20
     - The TRIM pins' switching levels were not stated.
     - minor
     - VIL and VIH are recorded at every corner.
     - ``make runs`` (runs/trim_levels.csv, VIL at least 0.63 V, VIH at most 0.99 V)
   * - T1
     - The DAC spans 5.0 to 5.5 dB a corner and its steps shrink to 0.18 dB at the top. On the extracted core ss_hot lands on code 15 with no code above, every ss_hot sample lands on code 14 or 15, the crossings ff_hot_low and ss_cold_low land on code 15 and ff_cold_high on code 0, and ff_hot_low misses 13 dB by 1.09 dB (``make crossings``, runs/crossings.csv). The fifth corner, ss_hot_caplow, lands on code 15 at 1.29 dB from 13 dB.
     - serious
     - The DAC unit is the whole tracking current (one XMdac unit) and the fixed leg is 4 units, with the VB2 level kept by one unit into XMpld of 6 fingers. The fix shown on the schematic (half the tracking current, 7 fixed units) tops out at 11 tracking currents, which gives 11.98 dB at ss_hot_caplow on the extracted core. Every corner and crossing now lands on codes 1 to 11 within 0.51 dB (ff_cold_high, code 1). The steps at codes 0 to 2 are 1.1 to 1.6 dB, which sets the landing error of the cold corners.
     - rows trim_landing and trim_mismatch, ``signoff sim runs/crossings.toml trim --corner C --samples 0`` at the three crossings (extracted)
   * - T2
     - The tracking sink XMts has no cascode, so the stack current moves 4.4 to 7.2 % from 1.62 to 1.98 V at a fixed code and S21 0.60 to 0.69 dB. A part trimmed at 1.98 V and run at 1.62 V reads 0.89 dB off at ss_cold (schematic).
     - minor
     - Open. A cascode has no headroom at ss_cold (-3 mV). Within the 1 dB row, and a part is trimmed at its own supply.
     - not covered by a row, doc/failures.md
   * - R21
     - At the fifth corner, ss_hot_caplow, the tester landed on code 15 at 11.71 dB, and all ten mismatch samples on code 15, nine past 1 dB.
     - blocker
     - As T1: a DAC unit of one tracking current and a fixed leg of 4 units. ss_hot_caplow lands on code 11 at 13.03 dB and its ten samples on codes 9 to 14 within 0.11 dB. ss_cold and ff_cold samples land on codes 2 to 3 within 0.41 dB (``signoff sim signoff/lna.toml trim --corner C --samples 10``, extracted, before the drawn gate resistance of R22). Four fixed-leg units leave room beside them for the units that a band pin will switch.
     - rows trim_landing and trim_mismatch at the five corners, T1's crossing runs
   * - R22
     - Only M1 had a gate resistance, at one typical value. M2's 8.7 ohm and M3's 15.1 ohm were in no netlist.
     - serious
     - M2 is drawn as 64 fingers of 2.5 um, which halves its finger resistance. The gate resistance of M1, M2 and M3 is a kit poly resistor (res_generic_po) of the fingers' equivalent squares and a kit poly contact resistance (mrcp1) in circuit/lna.sp, so that it follows the res corner and temperature and makes noise. The core brings out the D1 end of Cc and the D2 end of Rg, so that M2's and M3's gate resistances sit in series with Cc and Rg outside the C-only extraction. The formula is in the comments of circuit/lna.sp.
     - rows nf and nf_stretch at the five corners, ``signoff run signoff/lna.toml``
   * - R23
     - Magic's antenna check found 33 metal4 errors on the TRIM0 and TRIM1 risers, which signoff's DRC does not check.
     - blocker
     - A pw2nd_05v5 antenna diode beside the DAC switches on each of TRIM0 to TRIM3. ``make antenna`` runs Magic's antenna check on the drawn core in .ci/run and fails on any error or on a check that does not finish. It finds no error.
     - ``make antenna``, the layout fault tests/faults/trim0_diode_missing.patch (caught by the antenna check through signoff/lna_core.toml)
   * - R24
     - S21 peaks at 1.85 GHz and NF is lowest at 1.95 GHz at tt, below band I.
     - serious
     - Open. It goes with the second band, where stage 1 is chosen for both bands.
     - the piece of work on both bands
   * - R25
     - The absolute maximum input power, VIL and VIH and the code-change settling come from the schematic of an earlier cut. The TRIM pins now carry three times the current a finger, and switch at 0.71 and 1.21 V at ss_hot (``signoff sim runs/runs.toml trim_levels --corner ss_hot``, extracted).
     - moderate
     - Open. The ratings are rerun on the final cut with power-down.
     - the piece of work on power-down, views and ratings
   * - R26
     - P1dB took its lowest step as linear without a check. A limiter whose lowest step lies within 10 dB of its P1dB reads about 0.5 dB high.
     - moderate
     - The measurement fails unless its two lowest steps agree within 0.05 dB. A tanh limiter with its lowest step 8 dB below P1dB shows 0.13 dB and would read 0.62 dB high. It now fails, and with ten steps from 20.5 dB below P1dB it reads within 0.05 dB.
     - tests/test_compression.py, row p1db
   * - R27
     - The model's fitted input network is not physical and holds only with the fixture's Lg.
     - minor
     - Open. It goes with the second band, where the model covers both bands.
     - the piece of work on both bands
   * - P1
     - A useful tap needs a stage-1 Q near 3, against 1.1 today, and the larger D1 swing leaves M1 too little headroom at ss_cold.
     - serious
     - Stage 1 is chosen for both bands from a tt trial with a tapped Ld.
     - the piece of work on both bands
   * - P2
     - The S21 peak sits about 4 % below the tanks' centre.
     - moderate
     - The tanks are centred above 2.15 GHz.
     - the piece of work on both bands
   * - P3
     - Band II has about 1 dB more gain at the same code and runs off the bottom code.
     - serious
     - A band pin may switch a few fixed-leg units. The fixed leg is 4 units of one tracking current, and the DAC array and cascode row leave room for more beside them.
     - the piece of work on both bands
   * - P4
     - A band change with its code change settles with the bias, in about 0.7 to 0.85 us, and a 1.2 us transient at 10 ps is costly.
     - moderate
     - The band-change testbench runs at tt and ss_cold only.
     - the piece of work on both bands
   * - P5
     - The clamp's trigger must ride through power-up, and the RFIN diodes add about 0.1 pF to the match.
     - serious
     - circuit/lna_esd.sp, drawn in lna_core: eight pd2nw and four pw2nd stripes at RFIN, a clamp of 3200 um with a trigger of 0.54 us, and a supported VDD ramp of 5.5 us or slower. The power-up testbench feeds VDD through 1 ohm. The fixture's pad is the bond pad alone (40 fF) and Lg is 6.8 nH. S11 is -10.47 dB at worst (ff_cold, extracted).
     - rows s11, s11_stretch and esd_supply, the planted fault tests/faults/esd_trigger_plate.patch (caught by esd_supply), runs/power_up.csv (10 ns ramp: supply peak 324 to 553 mA, clamp on 556 to 849 ns, settled within 0.3 us of a supported ramp, schematic), runs/esd.csv (ESD diodes 56 to 77 fF against 70 to 97 fF for the kit's least ESD pad, schematic)
   * - P6
     - Five corners and two bands take about 28 minutes on 8 cores.
     - moderate
     - The tester measures each code once and runs 10 ns read from 4 ns at the 10 ps step. At ss_cold a tester run takes 56 CPU seconds against 119 before (extracted, ``signoff sim signoff/lna.toml trim --corner ss_cold --samples 0``), and the landed code's gain moves by at most 0.001 dB against the 20 ns run at every corner.
     - ``make tester_step`` (runs/tester_step.csv), tests/test_trim.py. Each tester search now runs in one ngspice session, with the same codes and gains at all five corners (runs/tester_session.csv, about 10 % less CPU a search), tests/test_tester.py. Still open: a clean-clone ``.ci/run`` with the input ESD took 41.5 minutes on 8 cores and 167 CPU-minutes, against the 80 CPU-minutes that the second band needs room for (README).
   * - E1
     - The kit's junction diodes carry about 1e-10 ohm of series resistance, so an HBM transient through them stalls.
     - serious
     - Every testbench of the core gives the diodes a series resistance scaled from the kit's ESD diode model by junction edge (benches/esd_diode_rs.ctl). Without it every transient of the core with the ESD in place stalled at its first step, and the AC solution read abs(S22) above 1 near 10 MHz.
     - benches/esd_hbm.sp, row k_low (80.7 at least, extracted), doc/failures.md
   * - E2
     - G1 follows RFIN through Cin at about 0.88, so the path through the diode and the clamp must stay under about 2.5 ohm at 1.33 A.
     - serious
     - Eight VDD stripes (0.56 ohm), a clamp of 3200 um near the VSS pin and metal5 and metal4 straps from the stripes to the clamp and on to the VSS pin (0.29 ohm by hand, 0.31 ohm from a resistive grid). M1's oxide reads 3.26 V at worst on the schematic (ss_cold), 3.59 V with the straps added by hand, against a bound of 3.96 V. The first drawing ran the discharge along the 2.9 um metal3 rails, about 10 ohm.
     - runs/esd.csv (``signoff sim runs/runs.toml esd_hbm --corner C --schematic``), doc/design.md (Input ESD), doc/failures.md
   * - E3
     - LS, RFOUT and IREF need diodes too.
     - moderate
     - IREF and TRIM0 to TRIM3 get 5 x 5 um diodes to VDD and from VSS, and LS one to VDD, since M1's source junctions serve its VSS side. RFOUT has none: it meets only Cout, and its diodes stalled the p1db testbench at the output swing of the top steps (a fault of the kit's pw2nd model in ngspice, doc/failures.md). No discharge into LS, IREF, the TRIM pins or RFOUT was simulated.
     - circuit/lna_esd.sp, LVS of lna_core
   * - E4
     - The clamp must not fire on the die-supply ripple at -20 dBm in, nor on a 0.2 V step in 1 ns on VDD.
     - moderate
     - The 0.2 V step lifts the clamp gate by at most 36 mV. The ripple was not probed directly. The p1db testbench steps the input to -19 dBm at every corner with the clamp in place, and P1dB holds its row.
     - runs/power_up.csv (schematic), row p1db
   * - E5
     - Clamp leakage at ff, 85 C and 1.98 V counts against the power-down current.
     - moderate
     - The block leaks 1.30 uA at the crossing ff_hot_low, almost all in the clamp driver's PMOS (40 um at l 0.15), and 6.3 nA at tt.
     - runs/esd.csv (``python3 -m quotabias.record esd_cap runs/crossings.toml ...``, schematic), the piece of work on power-down
   * - E6
     - TRIM2's pull-up draws 3.6 uA with the pin driven low, above the 1 uA power-down budget.
     - moderate
     - Power-down must gate the pulls.
     - the piece of work on power-down
   * - N1
     - Hot res-high parts (ss and ff, 1.62 V, 85 C) trimmed to 2 mA, NF 4.30 dB.
     - moderate
     - R2 102 ohm, Cc 0.32 pF, XMpd 36 fingers: 3.88 dB.
     - row nf of signoff/lna_crossings.toml (extracted), doc/failures.md
   * - W1
     - Documents gave a -10 dBm input rating and 0.63 to 1.0 V TRIM levels, and omitted D1_CC, D2_RG and the trim conditions.
     - moderate
     - Stated as the drawn core shows; the rating is withdrawn.
     - extracted hand runs of overload, settle and trim_levels
