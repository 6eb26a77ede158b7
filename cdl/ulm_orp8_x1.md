# ulm_orp8_x1 sizing

ulm_orp8_x1 is the N-block OR of the pipeline, in the TSPC precharge style of A Gate Array Architecture For Pipeline Structures (Sections 2 and 3). While CLK = 0, MP0 precharges the dynamic node x and the latch holds its node l. While CLK = 1, the clocked foot MN8 closes the path from x through the eight parallel input devices MN0 to MN7, so x falls when any input is 1, and the latch sets l to the complement of x. Two static inverters drive Y from l. Y = A0 | ... | A7 therefore appears after the rising edge, is held while CLK = 0 and has a driver in both phases (second review, R1). The cell has 17 devices, all sg13_lv with L = 0.13 um and a single finger.

The latch differs in one point from a plain N-latch, and that point is our form of the paper's M3 (Section 3). MP1 (gated by x) pulls l up, and MN10 (gated by CLK) and MN9 (gated by x) in series pull it down, but MN9 returns to the foot node instead of VSS. An input that is 1 during precharge charges the foot node through its device, to 0.6 to 0.7 V within 1 ns at tt. At the rising edge MN8 has to discharge the foot node and x together, and the pull-down of l, which ends on the same node, has almost no drive until x has fallen and turned MN9 off. The falling edge of l is thereby delayed for exactly as long as x takes to settle, which is what the paper asks of M3. With no input active the foot node is at 0 V and l falls through three devices in series, 54 ps later at tt than with the pull-down on VSS. MN10 is placed next to l, so that while CLK = 0 it cuts l off from mid and from the foot node, which an input rising in precharge charges. The dip bench below shows why the pull-down may not end on VSS.

| Device | Role | W (um) | Reason |
| --- | --- | --- | --- |
| MP0 | precharge of x | 0.30 | The least precharge width is already 80 ps at tt and 110 ps at ss. A 0.60 um device adds 24% to the energy of a cycle with Y held at 0. |
| MN0 to MN7 | inputs | 0.30 | Wider inputs raise the input charge and the charge of x and foot with Y held at 1, and they are slower under the block's load. |
| MN8 | clocked foot | 0.30 | At 0.84 um it gains 16% of the rising delay for 53% more energy with Y held at 0. |
| MP1 | latch pull-up | 0.30 | A wider device only loads x and l. |
| MN9 | latch pull-down gated by x, returned to foot (M3) | 0.30 | A wider device loads x for a faster fall of l that is not needed. |
| MN10 | clocked latch device | 0.30 | A wider device adds clock charge (12% more at 0.42 um). |
| MP2, MN11 | first inverter | 0.30, 0.30 | It drives only the output inverter, and its low switching point keeps it clear of any dip on l. |
| MP3, MN12 | output inverter | 0.42, 0.30 | Same as ulm_inv_x1, so Y rises in 127 ps and falls in 105 ps at tt. |

## Bench

The main bench runs the cell at 10 MHz with a 50% duty clock whose edges are linear ramps of 100 ps (10% to 90%). Each input is driven by a copy of ulm_inv_x1 from an ideal 20 ps edge and changes 1 ns after the falling clock edge, early in precharge, as it would from a P-block. Each input net also carries two more ulm_orp8_x1 and 2 fF, and Y drives the A0 inputs of two ulm_andp4_x1 and 2 fF, which is the load of block f10. The cell under test has its own supply. Over nine cycles the bench holds no input, then A0 for two cycles, then no input, then all eight inputs for two cycles, then no input again.

Delays run from the 50% point of the rising clock edge to the 50% point of Y. The energy of a cycle is the sum of three shares, each a charge times VDD. They are the charge drawn from the cell's supply over the 100 ns cycle, the charge delivered by the clock source during its rising edge, and the charge delivered into the input pins during their rising edges (second review, R4). Leakage is the supply current of an unloaded copy, with ideal sources on its inputs, averaged over the last 10 ns of four held 50 ns phases. The corners are tt at 1.20 V and 25 C and ss at 1.08 V and 125 C, and the dip bench adds ff at 1.32 V, at -40 C and at 125 C. All figures come from schematic simulation with the kit's PSP models and their default junction areas, with no layout parasitics.

The dynamic benches drive the inputs in the same way but replace the load cells by capacitors that take the same charge, 2.5 fF on each input net and 2.6 fF on Y. These values are the wire plus two input capacitances, taken as the input share of the main benches divided by VDD squared (0.25 fF for an input of ulm_orp8_x1, 0.29 fF for one of ulm_andp4_x1).

## Choice of widths

At 10 MHz a half period of 50 ns leaves every delay far behind, so the widths were chosen for least energy with correct function at tt and ss. Starting from every device at 0.30 um, one width at a time was raised to 0.42 and 0.60 um, and the clocked devices also to 0.84 um, at tt and ss in the main bench. Nothing fails at the smallest widths, and every step costs energy. The table gives the tt results. A held cycle has no input active (Y = 0) or A0 held at 1 (Y = 1), and the toggling figure is the mean of a cycle in which Y rises and one in which it falls. Every energy includes the clock and input shares.

| Device | W (um) | Held Y = 0 (fJ) | Held Y = 1 (fJ) | Toggling (fJ) | CLK to Y rise (ps) | CLK to Y fall (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| chosen cell | | 2.37 | 10.30 | 13.23 | 225 | 181 |
| MP0 | 0.42 | 2.60 | 10.84 | 13.60 | 228 | 180 |
| MP0 | 0.60 | 2.94 | 11.66 | 14.17 | 232 | 178 |
| MP0 | 0.84 | 3.40 | 12.75 | 15.03 | 239 | 178 |
| MN0 to MN7 | 0.42 | 2.38 | 12.36 | 14.59 | 239 | 188 |
| MN0 to MN7 | 0.60 | 2.40 | 15.45 | 16.90 | 255 | 203 |
| MN8 | 0.42 | 2.64 | 10.83 | 14.18 | 215 | 172 |
| MN8 | 0.60 | 3.06 | 11.59 | 14.93 | 199 | 167 |
| MN8 | 0.84 | 3.63 | 12.60 | 15.79 | 188 | 163 |
| MP1 | 0.42 | 2.43 | 10.56 | 13.46 | 221 | 186 |
| MN9 | 0.42 | 2.48 | 10.52 | 13.40 | 229 | 177 |
| MN10 | 0.42 | 2.66 | 10.55 | 13.72 | 226 | 187 |
| MP2 | 0.42 | 2.37 | 10.29 | 13.47 | 232 | 176 |
| MN11 | 0.42 | 2.35 | 10.30 | 13.56 | 220 | 195 |
| MP3 | 0.30 | 2.37 | 10.29 | 13.07 | 232 | 175 |
| MP3 | 0.60 | 2.35 | 10.30 | 13.53 | 221 | 193 |
| MN12 | 0.42 | 2.36 | 10.29 | 14.07 | 232 | 174 |

The foot device is the only one that buys much speed, and it does so at the cost of clock charge in every cycle. Wider inputs are slower as well as costlier, because the load copies in the bench follow the swept width. The output inverter keeps the 0.42 um PMOS of ulm_inv_x1. A 0.30 um PMOS saves 1.2% of the toggling energy but lets Y rise in 135 ps against a fall of 100 ps. At ss every step costs energy in the same way, and a 0.30 um MP3 is again the only saving. The sweep figures differ from the results below by up to 1%, from the different set of nodes in the generated decks.

## Results

| Figure | tt | ss |
| --- | --- | --- |
| CLK to Y, Y rising with A0 | 225 ps | 348 ps |
| CLK to Y, Y falling after A0 | 181 ps | 283 ps |
| CLK to Y, Y rising with all eight inputs | 194 ps | 302 ps |
| CLK to Y, Y falling after all eight | 168 ps | 262 ps |
| Y rise and fall, 10% to 90% | 127 ps, 105 ps | 148 ps, 154 ps |
| Energy per cycle, no input held (VDD + clock) | 0.40 + 2.00 = 2.40 fJ | 0.41 + 1.52 = 1.93 fJ |
| Energy per cycle, A0 held at 1 | 8.06 + 2.26 = 10.32 fJ | 6.76 + 1.75 = 8.50 fJ |
| Energy per cycle, all eight held at 1 | 9.26 + 2.27 = 11.53 fJ | 7.41 + 1.75 = 9.16 fJ |
| Energy per cycle, Y rises with A0 (VDD + clock + input) | 11.01 + 1.97 + 0.36 = 13.34 fJ | 10.65 + 1.54 + 0.27 = 12.45 fJ |
| Energy per cycle, Y falls after A0 | 10.56 + 2.59 = 13.15 fJ | 8.23 + 1.97 = 10.19 fJ |
| Energy per cycle, Y toggling (mean of the two) | 13.25 fJ | 11.32 fJ |
| Energy per cycle, Y rises with all eight | 8.88 + 1.98 + 2.76 = 13.62 fJ | 7.67 + 1.57 + 2.09 = 11.33 fJ |
| Energy per cycle, Y falls after all eight | 14.14 + 2.47 = 16.61 fJ | 10.89 + 1.87 = 12.76 fJ |
| Lowest l and Y at the start of evaluation, A0 held | 1.18 V, 1.197 V | 1.02 V, 1.076 V |
| Least CLK high width (evaluation) | 100 ps | 170 ps |
| Least CLK low width (precharge) | 80 ps | 110 ps |
| Leakage, mean of four held phases | 738 pA | 1234 pA |

The least widths come from a bench with 50 ps clock edges, so that pulses down to 70 ps keep a flat top. For the high width the inputs settle in a long low phase, and the cell evaluates no input, A0, none, all eight, none and A0 in turn, with Y checked against 10% of VDD just before the next rising edge. For the low width A0 falls in the long high phase after x has discharged, so the short low phase only has to restore x from 0 before an evaluation with no input. The cell passes all six checks at the stated width and above, and fails two or three of them one step below. At ss a high phase of 120 ps, 30% short of 170 ps, fails three checks.

Leakage per held phase is 530 pA and 20 pA with no input (precharge and evaluation) and 1979 pA and 423 pA with A0 at 1 at tt, and 1586, 185, 2457 and 709 pA at ss. Most of the current in precharge charges the floating foot node through the input devices, from x, and it has not settled after 50 ns. At 10 MHz it is a small part of the energy of a cycle (738 pA at 1.2 V over 100 ns is 0.09 fJ).

### Dip at the start of evaluation

The dip bench holds l at 1 and evaluates again with one input active, with four input timings. A0 stays at 1 through precharge, or A0 is replaced by A1 early in precharge, or A0 and A1 rise 0.3 ns and 0.1 ns before the clock's 50% point at the driver's input (with 0.1 ns the pin crosses 36 to 66 ps before the clock). The cell is compared with the same cell whose latch pull-down ends on VSS, with either device next to l, and with a pull-down to VSS through a clocked device 1 um long, the other form of M3 we considered. The table gives the lowest l and Y over the four timings and the CLK to Y delay of a falling Y in the same bench.

| Latch pull-down | Clock edge (10% to 90%) | tt, l / Y (V) | ss, l / Y (V) | ff -40 C, l / Y (V) | ff 125 C, l / Y (V) | Y fall, tt / ss (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| returned to foot (the cell) | 100 ps | 1.13 / 1.199 | 0.95 / 1.079 | 1.28 / 1.319 | 1.25 / 1.319 | 180 / 278 |
| returned to foot (the cell) | 300 ps | 1.16 / 1.200 | 1.02 / 1.080 | 1.29 / 1.320 | 1.28 / 1.320 | 246 / 350 |
| returned to foot (the cell) | 1 ns | 1.18 / 1.200 | 1.06 / 1.080 | 1.31 / 1.320 | 1.30 / 1.320 | 389 / 557 |
| to VSS, clocked device at l | 100 ps | 0.11 / 0.163 | 0.08 / 0.022 | 0.17 / 0.150 | 0.17 / 0.135 | 126 / 190 |
| to VSS, clocked device at l | 300 ps | 0.12 / -0.032 | 0.10 / 0.006 | 0.15 / -0.036 | 0.15 / -0.016 | 165 / 247 |
| to VSS, x device at l | 100 ps | 0.22 / 1.092 | 0.14 / 0.782 | 0.30 / 1.183 | 0.24 / 0.662 | 129 / 196 |
| to VSS, x device at l | 300 ps | 0.21 / 0.572 | 0.16 / 0.636 | 0.25 / 0.118 | 0.18 / -0.021 | 168 / 252 |
| to VSS, clocked device L = 1 um | 100 ps | 0.52 / 1.195 | 0.47 / 1.076 | 0.62 / 1.316 | 0.91 / 1.319 | 194 / 316 |
| to VSS, clocked device L = 1 um | 300 ps | 0.44 / 1.183 | 0.44 / 1.074 | 0.44 / 1.202 | 0.75 / 1.318 | 237 / 370 |

With the pull-down on VSS, l falls to between 0.08 and 0.17 V at every corner before x has discharged, and Y follows it to 0 V with a 300 ps edge. The other device order dips less but still takes Y to 0.57 V at tt and to 0 V at ff and 125 C with a 300 ps edge. The long clocked device keeps Y within 0.12 V of VDD but lets l fall to 0.44 V, adds clock load, and with a 100 ps edge it is slower than the cell. The returned pull-down keeps l within 0.13 V of VDD at every corner and clock edge, including 1 ns, and costs 54 ps at tt and 88 ps at ss on a falling Y without adding a device.

### Charge sharing on the foot node

After an evaluation with no input active, l holds 0 and the foot node is at 0 V. A0 then rises late in precharge, 1.0, 0.3 or 0.1 ns before the clock's 50% point at the driver's input, or all eight inputs rise 0.3 ns before it. The foot node takes charge from x through the input, and MP0 has to restore x before the evaluation while MP1 must not lift the held 0 on l.

| Case | tt, x lowest / at edge (V) | ss, x lowest / at edge (V) | Highest l, tt / ss (V) | Highest Y, tt / ss (mV) | CLK to Y rise, tt / ss (ps) |
| --- | --- | --- | --- | --- | --- |
| A0, 1.0 ns | 1.07 / 1.20 | 0.96 / 1.08 | -0.14 / -0.13 | 0.04 / 0.02 | 200 / 318 |
| A0, 0.3 ns | 1.07 / 1.19 | 0.96 / 1.04 | -0.13 / -0.13 | 0.04 / 0.02 | 197 / 307 |
| A0, 0.1 ns | 1.20 / 1.22 | 1.08 / 1.09 | -0.13 / -0.13 | 0.01 / 0.01 | 173 / 279 |
| all eight, 0.3 ns | 1.17 / 1.19 | 1.06 / 1.06 | -0.12 / -0.12 | 0.08 / 0.07 | 179 / 274 |

x drops by at most 0.13 V at tt and 0.12 V at ss, far above the point where MP1 conducts, and l stays at its held 0. It sits about 0.13 V below VSS from the falling clock edge coupled through MN10. With 0.1 ns the input has not yet opened at the edge, so the sharing falls into the evaluation, where x discharges anyway. In every case Y then rises correctly.

### Evaluation, hold and droop

The hold bench runs the cell at 10 MHz through no input, A0 and all eight inputs, each held for two cycles and then alternated, and checks Y at the end of every 50 ns phase against 10% of VDD. All 21 checks pass at tt, at ss and at ff and 125 C. Over one 50 ns phase the held nodes move as follows.

| Node and state | tt (V) | ss, 125 C (V) | ff, 125 C (V) |
| --- | --- | --- | --- |
| x held high in evaluation, no input | 1.260 to 1.258 | 1.137 to 1.131 | 1.333 to 1.123 |
| l holding 0 in precharge | -0.142 to -0.130 | -0.138 to -0.108 | -0.104 to 0.148 |
| l holding 1 in precharge, after A0 | 1.288 to 1.286 | 1.156 to 1.150 | 1.391 to 1.325 |
| l holding 1 in precharge, after all eight | 1.278 to 1.276 | 1.154 to 1.148 | 1.388 to 1.324 |

At ss and 125 C, x droops by 6 mV and l by 30 mV over the 50 ns half period, so droop sets no limit at 10 MHz. The ff corner at 125 C leaks more, and x loses 0.21 V in the same time. The held nodes start above VDD or below VSS because the clock edges couple into them.

### Comparison with sg13g2_or4_1

The kit cell has four inputs and no clock, so it ran in the same bench and at the same rate with A0 and then all four inputs in place of all eight, with the same drivers and load. Its delay runs from the input's 50% point, and its leakage is the operating point of a standalone copy with all inputs at 0 and with A0 at 1. The comparison shows the cost of the clock rather than a like-for-like gate.

| Figure | ulm_orp8_x1, tt | sg13g2_or4_1, tt | ulm_orp8_x1, ss | sg13g2_or4_1, ss |
| --- | --- | --- | --- | --- |
| Delay, Y rising with one input | 225 ps from CLK | 119 ps from A | 348 ps | 180 ps |
| Delay, Y falling | 181 ps from CLK | 211 ps from A | 283 ps | 367 ps |
| Energy per cycle, inputs held, Y = 0 | 2.40 fJ | 0.02 fJ | 1.93 fJ | 0.08 fJ |
| Energy per cycle, inputs held, Y = 1 | 10.32 fJ | below 0.1 fJ | 8.50 fJ | 0.05 fJ |
| Energy per cycle, Y toggling | 13.25 fJ | 14.36 fJ | 11.32 fJ | 12.79 fJ |
| Input share of one rising input | 0.36 fJ | 4.20 fJ | 0.27 fJ | 3.15 fJ |
| Leakage | 738 pA | 173 pA, 67 pA | 1234 pA | 773 pA, 936 pA |

With Y toggling every cycle the dynamic cell needs 8% less energy than sg13g2_or4_1 at tt and 11% less at ss, mainly because its inputs are single 0.30 um NMOS gates. With its inputs held it pays 2.40 fJ per cycle for the clock and, with Y held at 1, 10.32 fJ for precharging x and the foot node every cycle, where the static gate pays almost nothing. Its delay from CLK is shorter than that of the kit cell from its input on a falling output and about twice as long on a rising one.

## Runs

Every figure in this note comes from ngspice 45 runs of 2026-12-19 of one deck per corner. The decks below replace them and gave the same figures on 2026-12-20 (reports/benches.md). Each is a bench of signoff/ulm_design.toml of the same name and runs at the corners of its row with `signoff sim signoff/ulm_design.toml BENCH --corner CORNERS --schematic` (for the first row `signoff sim signoff/ulm_design.toml orp8_final --corner tt_1p20V_25C,ss_1p08V_125C --schematic`), which supplies the models, the corner, the supply and the cells. Each prints its own figures, and the pulse decks name theirs with the clock width in ps (low_fails_120ps).

| Deck | Corners | Figures |
| --- | --- | --- |
| benches/sizing/orp8_final.sp | tt_1p20V_25C, ss_1p08V_125C | delays, transitions, energy, lowest l and Y in the main bench, leakage |
| benches/sizing/orp8_pulse.sp | tt_1p20V_25C, ss_1p08V_125C | least CLK high and low widths |
| benches/sizing/orp8_kitor4.sp | tt_1p20V_25C, ss_1p08V_125C | sg13g2_or4_1 |
| benches/dynamic/orp8_dip.sp | tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_m40C, ff_1p32V_125C | dip with and without M3 |
| benches/dynamic/orp8_share.sp | tt_1p20V_25C, ss_1p08V_125C | charge sharing on the foot node |
| benches/dynamic/orp8_hold.sp | tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_125C | evaluation, hold and droop |

The width sweep was run from generated decks that are not kept, one for each width and corner, built from the main bench with the widths as parameters, so its figures are quoted from those runs. The first comparisons of latch forms, which led to the returned pull-down, were also made with generated decks that are not kept, and every figure for those forms in this note comes from the dip deck.
