# quotabias-lna datasheet

quotabias-lna is a 2.15 GHz current-reuse low-noise amplifier for the receive path of an IMT-2000-band transceiver on SKY130. It is delivered as a hard macro, lna_core, with its tank spirals Ld and Lo modelled as lumped coils outside it. A 4-bit bias trim on pins TRIM3 to TRIM0 lets the tester set the gain of each part to 13 dB.

Every figure here comes from the transistors of the extracted core (C only) with the coils, bondwires and drawn gate and wiring resistance attached, from `signoff run signoff/lna.toml`, unless it names another run. The Verilog-A model is not built, so no figure comes from the model.

## Ports

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input, matched to 50 ohm at the pad through the board inductor Lg |
| LS | passive | M1 source, to board ground through the Ls1 bondwire |
| RFOUT | output | 50 ohm test port, through the on-chip Cout |
| MIX | output | follower output to the on-chip mixer (200 fF) |
| IREF | input | 50 uA reference current into the pin |
| TRIM0 to TRIM3 | input | trim code, CMOS levels, TRIM3 the MSB. Open pins read code 8. A 0 must be below 0.63 V and a 1 above 1.0 V (runs/trim_levels.csv) |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | die ground |
| D1, S2 | passive | the spiral Ld, from D1 to S2 |
| D2 | passive | the spiral Lo, from D2 to VDD |

## Parts outside the macro

| Part | Value | Note |
|---|---|---|
| Lg | 8 nH, Q 40 | board inductor in series with RFIN |
| Ls1 | 1.5 nH, Q 30 | bondwire from LS to board ground |
| VDD bondwire | 1 nH, Q 30 | |
| VSS connection | at most 0.5 nH | two bondwires or a downbond. 1 nH gives K = 0.86 at ff_cold |
| RFIN pad | about 100 fF to die VSS | estimate, included in the match |
| Ld, Lo | 10.35 nH and 11.5 nH, Q 8 | lumped spiral models with 214 fF and 238 fF of self-capacitance |
| IREF source | 50 uA | output resistance of 1 Mohm assumed |
| TRIM drivers | 0 V or VDD | 1 kohm source resistance assumed |

## Operation

The stack current is I_stack = 2 x 8 x (I_track / 3) x (16 + code), where I_track is a 15.4 uA tracking current at tt that rises with temperature and falls at the high-res corner. The follower runs at 2.5 mA at every code. The supply power is 9.02 mW at tt and the trimmed code 8.

The tester drives a -40 dBm tone at 2.15 GHz into RFIN and reads the fundamental at RFOUT over whole cycles. It sets the bits MSB first and keeps a bit while the gain stays at or below 13 dB. It then compares the found code with the next one up and takes the one nearer 13 dB. After each code change a tester must wait 1 us before it reads, and 2.5 us after power-up (runs/settle.csv from the schematic of an earlier cut, and runs/power_up.csv, extracted, 1.7 to 2.3 us).

| Corner | Process | VDD | Temperature | Res, cap | Trim code | Gain after trim |
|---|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | 8 | 13.08 dB |
| ss_hot | ss | 1.62 V | 85 C | low, high | 15 | 12.82 dB |
| ss_cold | ss | 1.62 V | -40 C | high, high | 2 | 12.87 dB |
| ff_cold | ff | 1.98 V | -40 C | high, low | 3 | 12.92 dB |

ss_hot lands on the top code, so a hotter or lower-res part than ss_hot can end short of 13 dB.

## Results

The table summarises the last `signoff run signoff/lna.toml`.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| S21 at 2.15 GHz after trim | at least 11 dB | 12.85 dB | ss_hot |
| NF over 2.1 to 2.2 GHz | at most 4.0 dB | 3.55 dB | ss_hot |
| S11 over 2.1 to 2.2 GHz | at most -7 dB | -10.52 dB | ff_cold |
| Input P1dB at 2.15 GHz | at least -25 dBm | -23.49 dBm | ss_cold |
| Spread of S21 after trim | at most 2 dB | 0.11 dB | |
| Spread of S21 before trim | printed | 2.95 dB | |
| Supply power at tt | at most 15 mW | 9.02 mW | tt |
| K from 0.1 to 20 GHz | above 1 | 1.138 | ss_hot |
| abs(Delta) from 0.1 to 20 GHz | below 1 | 0.983 | ff_cold |
| Trim landing | within 1 dB | 0.18 dB | ss_hot |
| Trim landing over 10 mismatch samples a corner | within 1 dB | 0.41 dB | ss_hot |
| NF at tt (stretch) | at most 3.0 dB | 3.29 dB, missed | tt |
| S11 at tt (stretch) | at most -10 dB | -11.82 dB | tt |

The input IP3 and the model's S21 check are not measured, because the model is not built. The absolute maximum input power is 0 dBm at the trimmed code and -10 dBm at ff_cold and code 15, from the schematic of the cut before the drawn core (runs/overload.csv). It was not rerun on the extracted core.

## Plots

- doc/plots/sparam.png: S21 and S11 after trim from 1.5 to 3 GHz at the four corners (runs/curves.csv).
- doc/plots/noise.png: noise figure after trim from 1.5 to 3 GHz (runs/curves.csv).
- doc/plots/compression.png: gain against input power at ss_cold, the worst P1dB corner.
- doc/plots/trim_sweep.png: S21 at 2.15 GHz and supply current over the 16 codes (runs/code_sweep.csv).
- doc/plots/layout.png: the drawn core, made by `make layout_plot`.
