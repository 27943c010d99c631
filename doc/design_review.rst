Design review
=============

The plan was broken by reading it, before any circuit was drawn, and fixed as below. A second reading of the plan and the specification gave cases S1 and S2. Each row names the failing case, its severity, the fix, and the test or run that now covers it. Every run is on the schematic.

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
     - The model's cubic is to come from a transistor two-tone run.
     - not built yet, on signoff/pending (lna:spec:iip3)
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
     - res_high_po pulls of about 500 kohm set code 4, the typical part's code.
     - the project's row open_pins (under 0.001 dB from code 4 driven at every corner), runs/open_pins.csv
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
     - Cdec is 13 units (20 pF at cap low), with an 18 pF damping branch. A whole sign-off run takes about 30 s on 8 cores.
     - row k, ``signoff run signoff/lna.toml``
   * - S1
     - M1's gate resistance is in neither the kit's model nor a C-only extraction. 9 ohm in series with the gate raises NF at ss_hot from 3.77 to 4.14 dB, past the 4.0 dB limit, so the case holds.
     - serious
     - M1's fingers are to be contacted at both ends, and the extracted benches are to add the drawn gate, RFIN and LS wiring resistance as noisy resistors.
     - not built yet, on signoff/pending (gate_resistance); the run is in doc/failures.md
   * - S2
     - An ideal die VSS hides feedback through its bondwire. With 0.5 nH, S21 rises by 0.56 to 1.20 dB (row vss_feedback) and S11 at 2.2 GHz worsens by about 2 dB (first runs with ideal bias currents). With 1 nH, K falls to 0.86 at ff_cold, so the case holds.
     - serious
     - The fixture has a 0.5 nH VSS bondwire, and the pad capacitance and the mixer load return to die VSS. Every row runs with it. The datasheet states at most 0.5 nH from die VSS to board ground.
     - every row of signoff/lna.toml, the project's row vss_feedback
