# ulm_andp4_x1 sizing

ulm_andp4_x1 is the P-block AND of the pipeline, the dual of ulm_orp8_x1 in the style of A Gate Array Architecture For Pipeline Structures (Sections 2 and 3). While CLK = 1, MN0 holds the dynamic node x at 0 and the latch holds its node l. While CLK = 0, the clocked header MP0 opens and the four parallel input devices MP1 to MP4 pull x up when any input is 0, so x is the NAND of the inputs, and the P-latch sets l to the AND. Two static inverters drive Y from l. Y = A0 & A1 & A2 & A3 therefore appears after the falling edge, is held while CLK = 1 and has a driver in both phases (second review, R1). The cell has 13 devices, all sg13_lv with L = 0.13 um and a single finger.

MN1 (gated by x) pulls l down, and MP6 (gated by CLK) and MP5 (gated by x) in series pull it up, but MP5 returns to the header node head instead of VDD. This is the dual of the M3 of ulm_orp8_x1 and our answer to row C5. While an input is 0 during the hold, head is pulled down through it towards x, which MN0 holds at 0, and it reaches about 0.5 V within 1 ns. At the falling edge MP0 has to charge head and x together, and the pull-up of l, which starts at head, has almost no drive until x has risen and turned MP5 off. A held 0 on l therefore stays within 0.05 V of VSS. With all inputs at 1, head is at VDD and l rises through three PMOS in series, 72 ps later at tt than with the pull-up on VDD. The paper keeps its M3 out of the AND gate because series PMOS are slow, but at 10 MHz the delay costs nothing that matters. MP6 is placed next to l, so that while CLK = 1 it cuts l off from mid and from head. A plain P-latch starts its pull-up at VDD, and the row C5 bench below shows why ours does not.

| Device | Role | W (um) | Reason |
| --- | --- | --- | --- |
| MP0 | clocked header | 0.30 | At 0.84 um it gains 15% of the rising delay for 29% more energy with Y held at 0 and 53% more with Y held at 1. |
| MP1 to MP4 | inputs | 0.30 | Wider inputs raise the input charge and the charge of x and head with Y held at 0, and gain no speed. |
| MN0 | pre-discharge of x | 0.30 | The least pre-discharge width is 70 ps or less at tt and ss, so a wider device only adds clock charge. |
| MN1 | latch pull-down | 0.30 | A wider device only loads x. |
| MP5 | latch pull-up gated by x, returned to head (dual of M3) | 0.30 | A wider device loads x for a faster rise of l that is not needed. |
| MP6 | clocked latch device | 0.30 | A wider device adds clock charge. |
| MP7, MN2 | first inverter | 0.30, 0.30 | It drives only the output inverter. The rise of a held 0 on l stays below 0.05 V, so it needs no sizing against row C5. |
| MP8, MN3 | output inverter | 0.42, 0.30 | Same as ulm_inv_x1, so Y rises in 133 ps and falls in 106 ps at tt. |

## Bench

The main bench runs the cell at 10 MHz with a 50% duty clock whose edges are linear ramps of 100 ps (10% to 90%). Each input is driven by a copy of ulm_inv_x1 from an ideal 20 ps edge and changes 1 ns after the rising clock edge, early in the hold, as it would from a register or an N-block. Each input net also carries one more ulm_andp4_x1 and 2 fF, and Y drives the A0 inputs of three ulm_orp8_x1 and 2 fF, which is the load of block f10. The cell under test has its own supply. An input at 0 is the active one here. Over nine cycles the bench holds all inputs at 1, then A0 at 0 for two cycles, then all at 1, then all four at 0 for two cycles, then all at 1 again.

Delays run from the 50% point of the falling clock edge to the 50% point of Y. The energy of a cycle is the sum of three shares, each a charge times VDD. They are the charge drawn from the cell's supply over the 100 ns cycle, the charge delivered by the clock source during its rising edge, and the charge delivered into the input pins during their rising edges (second review, R4). Leakage is the supply current of an unloaded copy, with ideal sources on its inputs, averaged over the last 10 ns of four held 50 ns phases. The corners are tt at 1.20 V and 25 C and ss at 1.08 V and 125 C, and the row C5 bench adds ff at 1.32 V, at -40 C and at 125 C. All figures come from schematic simulation with the kit's PSP models and their default junction areas, with no layout parasitics.

The dynamic benches drive the inputs in the same way but replace the load cells by capacitors that take the same charge, 2.3 fF on each input net and 2.75 fF on Y. These values are the wire plus the input capacitances, taken as the input share of the main benches divided by VDD squared (0.29 fF for an input of ulm_andp4_x1, 0.25 fF for one of ulm_orp8_x1).

## Choice of widths

At 10 MHz a half period of 50 ns leaves every delay far behind, so the widths were chosen for least energy with correct function at tt and ss. Starting from every device at 0.30 um, one width at a time was raised to 0.42 and 0.60 um, and the header also to 0.84 um, at tt and ss in the main bench. Nothing fails at the smallest widths, and every step costs energy. The table gives the tt results. A held cycle has all inputs at 1 (Y = 1) or A0 held at 0 (Y = 0), and the toggling figure is the mean of a cycle in which Y falls and one in which it rises. Every energy includes the clock and input shares.

| Device | W (um) | Held Y = 1 (fJ) | Held Y = 0 (fJ) | Toggling (fJ) | CLK to Y fall (ps) | CLK to Y rise (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| chosen cell | | 2.05 | 6.90 | 11.13 | 238 | 248 |
| MP0 | 0.42 | 2.28 | 7.36 | 11.68 | 230 | 233 |
| MP0 | 0.60 | 2.64 | 8.02 | 12.08 | 209 | 219 |
| MP0 | 0.84 | 3.13 | 8.88 | 13.25 | 195 | 210 |
| MP1 to MP4 | 0.42 | 2.06 | 7.78 | 11.80 | 241 | 250 |
| MP1 to MP4 | 0.60 | 2.07 | 9.19 | 12.77 | 245 | 251 |
| MN0 | 0.42 | 2.32 | 7.59 | 11.52 | 241 | 246 |
| MN0 | 0.60 | 2.73 | 8.57 | 12.10 | 244 | 242 |
| MN1 | 0.42 | 2.10 | 7.17 | 11.52 | 239 | 255 |
| MP5 | 0.42 | 2.08 | 7.11 | 11.25 | 240 | 240 |
| MP6 | 0.42 | 2.32 | 7.07 | 11.54 | 239 | 251 |
| MP7 | 0.42 | 2.04 | 6.92 | 11.39 | 231 | 257 |
| MN2 | 0.42 | 2.04 | 6.90 | 11.39 | 242 | 252 |
| MP8 | 0.30 | 2.04 | 6.90 | 11.01 | 234 | 256 |
| MP8 | 0.60 | 2.01 | 6.90 | 11.34 | 244 | 244 |
| MN3 | 0.42 | 2.05 | 6.90 | 11.48 | 237 | 254 |

The header is the only device that buys much speed, and it does so at the cost of clock charge in every cycle. The output inverter keeps the 0.42 um PMOS of ulm_inv_x1. A 0.30 um PMOS saves 1.1% of the toggling energy but lets Y rise in 143 ps against a fall of 99 ps. At ss every step costs energy in the same way, and a 0.30 um MP8 is again the only saving. The sweep figures differ from the results below by up to 1%, from the different set of nodes in the generated decks.

## Results

| Figure | tt | ss |
| --- | --- | --- |
| CLK to Y, Y falling with A0 at 0 | 238 ps | 356 ps |
| CLK to Y, Y rising after A0 | 248 ps | 361 ps |
| CLK to Y, Y falling with all four at 0 | 210 ps | 319 ps |
| CLK to Y, Y rising after all four | 233 ps | 339 ps |
| Y rise and fall, 10% to 90% | 133 ps, 106 ps | 157 ps, 143 ps |
| Energy per cycle, all inputs held at 1 (VDD + clock) | 0.23 + 1.88 = 2.10 fJ | 0.32 + 1.41 = 1.73 fJ |
| Energy per cycle, A0 held at 0 | 4.86 + 2.09 = 6.95 fJ | 4.16 + 1.60 = 5.76 fJ |
| Energy per cycle, all four held at 0 | 5.29 + 2.09 = 7.38 fJ | 4.43 + 1.65 = 6.08 fJ |
| Energy per cycle, Y falls with A0 | 7.52 + 1.84 = 9.36 fJ | 6.64 + 1.39 = 8.03 fJ |
| Energy per cycle, Y rises after A0 (VDD + clock + input) | 10.43 + 2.11 + 0.41 = 12.96 fJ | 9.47 + 1.60 + 0.32 = 11.38 fJ |
| Energy per cycle, Y toggling (mean of the two) | 11.16 fJ | 9.71 fJ |
| Energy per cycle, Y falls with all four | 8.94 + 1.92 = 10.87 fJ | 7.13 + 1.45 = 8.58 fJ |
| Energy per cycle, Y rises after all four | 9.63 + 2.12 + 1.52 = 13.27 fJ | 9.13 + 1.63 + 1.16 = 11.91 fJ |
| Highest l and Y at the start of evaluation, A0 held at 0 | 0.012 V, 0.003 V | 0.010 V, 0.003 V |
| Least CLK low width (evaluation) | 120 ps | 170 ps |
| Least CLK high width (pre-discharge) | 70 ps or less | 70 ps or less |
| Leakage, mean of four held phases | 296 pA | 713 pA |

The least widths come from a bench with 50 ps clock edges, so that pulses down to 70 ps keep a flat top. For the low width the inputs settle in a long high phase, and the cell evaluates all inputs at 1, A0 at 0, all at 1, all at 0, all at 1 and A0 at 0 in turn, with Y checked against 10% of VDD just before the next falling edge. For the high width A0 rises in the long low phase after x has charged, so the short high phase only has to discharge x before an evaluation with all inputs at 1. The cell passes all six checks at the stated low width and above and fails one to three of them one step below. At ss a low phase of 120 ps, 30% short of 170 ps, fails three checks. The pre-discharge passes at 70 ps, the narrowest pulse of the bench, at both corners.

Leakage per held phase is 330 pA and 58 pA with all inputs at 1 (hold and evaluation) and 502 pA and 293 pA with A0 at 0 at tt, and 779, 311, 1139 and 624 pA at ss. At 10 MHz it is a small part of the energy of a cycle (296 pA at 1.2 V over 100 ns is 0.04 fJ).

### Row C5, the rise of a held 0 on l

The bench holds l at 0 and evaluates again with one input at 0, with four input timings. A0 stays at 0 through the hold, or A0 is replaced by A1 early in the hold, or A0 and A1 fall 0.3 ns and 0.1 ns before the clock's 50% point at the driver's input (with 0.1 ns the pin crosses 47 to 71 ps before the clock). The cell is compared with the same cell whose latch pull-up starts at VDD, with either device next to l. The table gives the highest l and Y over the four timings and the CLK to Y delay of a rising Y in the same bench. Row C5 asks for Y below 10% of VDD, 0.108 V at ss and 0.132 V at ff, under the slowest clock edge, which we take as 300 ps.

| Latch pull-up | Clock edge (10% to 90%) | tt, l / Y (V) | ss, l / Y (V) | ff -40 C, l / Y (V) | ff 125 C, l / Y (V) | Y rise, tt / ss (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| returned to head (the cell) | 100 ps | 0.03 / 0.000 | 0.04 / 0.000 | 0.03 / 0.001 | 0.05 / 0.001 | 220 / 341 |
| returned to head (the cell) | 300 ps | 0.02 / 0.000 | 0.03 / 0.000 | 0.02 / 0.000 | 0.03 / 0.000 | 284 / 408 |
| returned to head (the cell) | 1 ns | 0.01 / 0.000 | 0.01 / 0.000 | 0.01 / 0.000 | 0.02 / 0.000 | 444 / 624 |
| from VDD, clocked device at l | 100 ps | 0.83 / 0.035 | 0.77 / 0.044 | 0.84 / 0.031 | 0.86 / 0.158 | 148 / 221 |
| from VDD, clocked device at l | 300 ps | 0.78 / 0.039 | 0.75 / 0.039 | 0.83 / 0.106 | 0.88 / 0.997 | 196 / 283 |
| from VDD, x device at l | 100 ps | 0.61 / 0.003 | 0.60 / 0.004 | 0.64 / 0.003 | 0.71 / 0.015 | 154 / 230 |
| from VDD, x device at l | 300 ps | 0.65 / 0.005 | 0.61 / 0.005 | 0.75 / 0.014 | 0.88 / 0.842 | 195 / 289 |

With the pull-up on VDD the held 0 on l rises to between 0.60 and 0.88 V, as row C5 found. At ff and 125 C with a 300 ps edge this turns Y to 1.00 V with the clocked device at l and to 0.84 V with the x device at l, a wrong output, and with a 100 ps edge Y still reaches 0.16 V. The cell keeps l below 0.05 V and Y below 1 mV at every corner, with 300 ps edges and also with 1 ns edges, so it meets row C5 at ss and at ff at both temperatures. The price is 72 ps at tt and 120 ps at ss on a rising Y with a 100 ps edge, and no added device.

### Charge sharing on the header node

After an evaluation with all inputs at 1, l holds 1 and head is at VDD. A0 then falls late in the hold, 1.0, 0.3 or 0.1 ns before the clock's 50% point at the driver's input, or all four inputs fall 0.3 ns before it. head gives charge to x through the input, and MN0 has to hold x at 0 while MN1 must not pull down the held 1 on l.

| Case | tt, x highest / at edge (V) | ss, x highest / at edge (V) | head at edge, tt / ss (V) | Lowest l, tt / ss (V) | Lowest Y, tt / ss (V) | CLK to Y fall, tt / ss (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| A0, 1.0 ns | 0.042 / 0.000 | 0.042 / 0.000 | 0.49 / 0.48 | 1.34 / 1.21 | 1.20 / 1.08 | 204 / 323 |
| A0, 0.3 ns | 0.039 / 0.002 | 0.039 / 0.005 | 0.59 / 0.61 | 1.32 / 1.20 | 1.20 / 1.08 | 202 / 317 |
| A0, 0.1 ns | 0.002 / -0.008 | 0.002 / -0.009 | 1.23 / 1.15 | 1.32 / 1.20 | 1.20 / 1.08 | 189 / 285 |
| all four, 0.3 ns | 0.028 / 0.001 | 0.025 / 0.003 | 0.50 / 0.51 | 1.32 / 1.19 | 1.20 / 1.08 | 182 / 280 |

x rises by at most 42 mV, far below the threshold of MN1, and l stays at its held 1. It sits above VDD from the rising clock edge coupled through MP6. With 0.1 ns the input has not yet opened at the edge, so the sharing falls into the evaluation, where x rises anyway. In every case Y then falls correctly.

### Evaluation, hold and droop

The hold bench runs the cell at 10 MHz through all inputs at 1, A0 at 0 and all four at 0, each held for two cycles and then alternated, and checks Y at the end of every 50 ns phase against 10% of VDD. All 21 checks pass at tt, at ss and at ff and 125 C. Over one 50 ns phase the held nodes move as follows.

| Node and state | tt (V) | ss, 125 C (V) | ff, 125 C (V) |
| --- | --- | --- | --- |
| x held low in evaluation, all inputs at 1 | -0.078 to -0.076 | -0.081 to -0.069 | -0.007 to 0.395 |
| l holding 1 in the hold | 1.349 to 1.328 | 1.220 to 1.180 | 1.368 to 1.219 |
| l holding 0 in the hold, after A0 at 0 | -0.166 to -0.155 | -0.116 to -0.106 | -0.126 to -0.028 |
| l holding 0 in the hold, after all four at 0 | -0.153 to -0.146 | -0.108 to -0.100 | -0.125 to -0.028 |

At ss and 125 C, x droops by 12 mV and l by 40 mV over the 50 ns half period, so droop sets no limit at 10 MHz. The ff corner at 125 C leaks far more through the four off input devices, and x rises by 0.40 V in the same time, which is the fastest droop of the two cells and will set their lowest clock rate at that corner. The held nodes start above VDD or below VSS because the clock edges couple into them.

### Comparison with sg13g2_and4_1

The kit cell has no clock, so it ran in the same bench and at the same rate, with the same drivers and load. Its delay runs from the input's 50% point, and its leakage is the operating point of a standalone copy with all inputs at 1 and with A0 at 0. The comparison shows the cost of the clock rather than a like-for-like gate.

| Figure | ulm_andp4_x1, tt | sg13g2_and4_1, tt | ulm_andp4_x1, ss | sg13g2_and4_1, ss |
| --- | --- | --- | --- | --- |
| Delay, Y falling with one input at 0 | 238 ps from CLK | 98 ps from A | 356 ps | 137 ps |
| Delay, Y rising | 248 ps from CLK | 135 ps from A | 361 ps | 239 ps |
| Energy per cycle, inputs held, Y = 1 | 2.10 fJ | 0.01 fJ | 1.73 fJ | 0.15 fJ |
| Energy per cycle, inputs held, Y = 0 | 6.95 fJ | 0.01 fJ | 5.76 fJ | 0.06 fJ |
| Energy per cycle, Y toggling | 11.16 fJ | 12.07 fJ | 9.71 fJ | 9.90 fJ |
| Input share of one rising input | 0.41 fJ | 4.23 fJ | 0.32 fJ | 3.23 fJ |
| Leakage | 296 pA | 177 pA, 93 pA | 713 pA | 1433 pA, 541 pA |

With Y toggling every cycle the dynamic cell needs 7.5% less energy than sg13g2_and4_1 at tt and 2% less at ss, mainly because its inputs are single 0.30 um PMOS gates. With its inputs held it pays 2.10 fJ per cycle for the clock and, with Y held at 0, 6.95 fJ for charging x and head every cycle, where the static gate pays almost nothing. Its delay from CLK is 1.5 to 2.6 times the kit cell's delay from its input.

## Runs

Every figure in this note comes from ngspice 45 runs of 2026-12-19 of one deck per corner. The decks below replace them and gave the same figures on 2026-12-20 (reports/benches.md). Each is a bench of signoff/ulm_design.toml of the same name and runs at the corners of its row with `signoff sim signoff/ulm_design.toml BENCH --corner CORNERS --schematic` (for the first row `signoff sim signoff/ulm_design.toml andp4_final --corner tt_1p20V_25C,ss_1p08V_125C --schematic`), which supplies the models, the corner, the supply and the cells. Each prints its own figures, and the pulse decks name theirs with the clock width in ps (low_fails_120ps).

| Deck | Corners | Figures |
| --- | --- | --- |
| benches/sizing/andp4_final.sp | tt_1p20V_25C, ss_1p08V_125C | delays, transitions, energy, highest l and Y in the main bench, leakage |
| benches/sizing/andp4_pulse.sp | tt_1p20V_25C, ss_1p08V_125C | least CLK low and high widths |
| benches/sizing/andp4_kitand4.sp | tt_1p20V_25C, ss_1p08V_125C | sg13g2_and4_1 |
| benches/dynamic/andp4_dip.sp | tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_m40C, ff_1p32V_125C | row C5, with and without the dual of M3 |
| benches/dynamic/andp4_share.sp | tt_1p20V_25C, ss_1p08V_125C | charge sharing on the header node |
| benches/dynamic/andp4_hold.sp | tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_125C | evaluation, hold and droop |

The width sweep was run from generated decks that are not kept, one for each width and corner, built from the main bench with the widths as parameters, so its figures are quoted from those runs. The first comparisons of latch forms, which led to the returned pull-up, were also made with generated decks that are not kept, and every figure for those forms in this note comes from the row C5 deck.
