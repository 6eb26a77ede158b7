# ulm_tspc_dff_x1 sizing

ulm_tspc_dff_x1 is the rising-edge register of the library, the nine-transistor true single-phase clock (TSPC) flip-flop, followed by an inverter so that Q has a static driver in both clock phases. It has three clocked stages. While CLK = 0, the first stage (MP0, MP1, MN0) sets x1 to the complement of D and the second stage precharges x2 through MP2. At the rising edge the clocked foot MN2 opens, and x2 falls through MN1 if x1 is 1, so x2 takes the value of D. While CLK = 1, MP1 is off, so x1 can only fall, which cannot recharge x2, and x2 holds. The third stage (MP3, MN3, MN4) sets qb to the complement of x2 while CLK = 1 and floats while CLK = 0, because the precharged x2 turns MP3 off and MN3 is off. MP4 and MN5 drive Q from qb. The cell has 11 devices, all sg13_lv with W = 0.30 um, L = 0.13 um and a single finger.

| Device | Role | W (um) | Reason |
| --- | --- | --- | --- |
| MP0 | first stage, pull-up gated by D | 0.30 | A wider device adds input charge and gains nothing at 10 MHz. |
| MP1 | first stage, clocked pull-up | 0.30 | Wider, it lessens the dip of qb at the rising edge but adds clock charge in every cycle (2% of the held Q = 0 energy at 0.42 um). |
| MN0 | first stage, pull-down gated by D | 0.30 | At 0.60 um it saves 1% with Q held at 0 and costs 5% when D toggles. |
| MP2 | precharge of x2 | 0.30 | Every step adds clock charge and deepens the dip of qb. |
| MN1 | second stage, gated by x1 | 0.30 | A wider device loads x1 and adds charge on x2 with Q held at 0. |
| MN2 | clocked foot of the second stage | 0.30 | It discharges x2 faster, which lessens the dip of qb, for 6% to 28% more energy with Q held at 0. |
| MP3 | third stage, pull-up gated by x2 | 0.30 | A wider device only loads x2. |
| MN3 | clocked device of the third stage | 0.30 | A wider device adds clock charge. |
| MN4 | third stage, pull-down gated by x2 | 0.30 | Wider, it lets qb race x2 at the rising edge. At 0.42 um qb dips to 0.26 V at tt and Q glitches by 0.21 V. |
| MP4, MN5 | output inverter | 0.30, 0.30 | The least toggling energy. A 0.42 um PMOS as in ulm_inv_x1 costs 2% more, and Q still rises in 86 ps at tt and 125 ps at ss. |

## Bench

The main bench runs the cell at 10 MHz with a 50% duty clock whose edges are linear ramps of 125 ps (100 ps from 10% to 90%). D is driven by a copy of ulm_inv_x1 from an ideal 20 ps edge, carries 2 fF of wire and changes 1 ns after a rising edge, as it would from another register. Q drives the A0 inputs of two ulm_andp4_x1 and 2 fF, the load of an input register of block f10. The cell under test has its own supply. Over eleven rising edges the cell takes D = 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 0, so Q is held at 0, rises, is held at 1, falls and then toggles in every cycle. Q is checked 0.5 ns before the end of every clock phase that follows the first ten edges, 20 times in all, and must lie within 10% of VDD of the value taken at the last rising edge.

Because D moves just after the edge, each held phase starts in its worst leakage state. After a captured 1, D falls 1 ns into the high phase and x1 floats low with MP0 on, and after a captured 0, D rises and x2 floats low with MN1 off. qb floats through every low phase at both values.

Delays run from the 50% point of the rising clock edge to the 50% point of Q. The energy of a cycle is the sum of three shares, each a charge times VDD: the charge drawn from the cell's supply over the 100 ns cycle, the charge delivered by the clock source during its rising edge, and the charge delivered into D during its rising edge (second review, R4). The toggling figure is the mean of two cycles, one in which Q falls and D rises and one in which Q rises and D falls. Leakage is the supply current of two unloaded copies, with D held at 0 and at 1 from ideal sources, averaged over the last 10 ns of a low and a high phase, four states in all. The corners are tt at 1.20 V and 25 C and ss at 1.08 V and 125 C. All figures in this note come from schematic simulation with the kit's PSP models and their default junction areas, with no layout parasitics.

## Choice of widths

At 10 MHz a half period of 50 ns leaves every delay far behind, so the widths were chosen for least energy with correct function at tt and ss. Starting from every device at 0.30 um, one width at a time was raised to 0.42 and 0.60 um, and the clocked devices also to 0.84 um, at tt and ss in the main bench, with clock ramps of 125 ps and again of 300 ps (240 ps from 10% to 90%). The table gives the tt results. Every energy includes the clock and input shares. The dip of qb is its lowest level over a cycle with Q held at 0, where x2 is precharged and falls again at the rising edge while MN3 and MN4 already pull on qb.

| Device | W (um) | Held Q = 0 (fJ) | Held Q = 1 (fJ) | Toggling (fJ) | CLK to Q rise (ps) | CLK to Q fall (ps) | Lowest qb (V) | Highest Q, held 0 (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| chosen cell |  | 7.70 | 2.51 | 10.66 | 111 | 158 | 0.71 | 19 |
| MP0 | 0.42 | 7.72 | 2.52 | 10.68 | 111 | 158 | 0.71 | 19 |
| MP0 | 0.60 | 7.74 | 2.53 | 10.98 | 111 | 151 | 0.80 | 19 |
| MP1 | 0.42 | 7.86 | 2.65 | 10.95 | 111 | 145 | 0.86 | 19 |
| MP1 | 0.60 | 8.15 | 2.84 | 11.37 | 111 | 141 | 0.90 | 19 |
| MP1 | 0.84 | 8.65 | 3.10 | 11.93 | 111 | 155 | 0.75 | 19 |
| MN0 | 0.42 | 7.68 | 2.51 | 10.74 | 111 | 152 | 0.78 | 19 |
| MN0 | 0.60 | 7.64 | 2.51 | 11.14 | 111 | 160 | 0.67 | 19 |
| MP2 | 0.42 | 8.40 | 2.76 | 11.06 | 110 | 165 | 0.59 | 19 |
| MP2 | 0.60 | 9.39 | 3.12 | 11.61 | 110 | 169 | 0.49 | 19 |
| MP2 | 0.84 | 10.92 | 3.60 | 12.33 | 111 | 161 | 0.68 | 19 |
| MN1 | 0.42 | 8.01 | 2.52 | 10.63 | 111 | 166 | 0.63 | 19 |
| MN1 | 0.60 | 8.35 | 2.52 | 10.81 | 111 | 153 | 0.78 | 19 |
| MN2 | 0.42 | 8.13 | 2.81 | 11.06 | 111 | 149 | 0.84 | 19 |
| MN2 | 0.60 | 8.84 | 3.24 | 11.65 | 111 | 145 | 0.87 | 19 |
| MN2 | 0.84 | 9.82 | 3.81 | 12.45 | 114 | 153 | 0.74 | 19 |
| MP3 | 0.42 | 8.03 | 2.52 | 10.92 | 118 | 152 | 0.76 | 20 |
| MP3 | 0.60 | 8.42 | 2.54 | 11.28 | 109 | 160 | 0.70 | 19 |
| MN3 | 0.42 | 8.11 | 2.79 | 11.05 | 108 | 164 | 0.67 | 20 |
| MN3 | 0.60 | 8.71 | 3.20 | 11.60 | 109 | 168 | 0.65 | 20 |
| MN3 | 0.84 | 9.36 | 3.75 | 12.31 | 107 | 165 | 0.51 | 19 |
| MN4 | 0.42 | 9.07 | 2.51 | 10.93 | 104 | 174 | 0.26 | 213 |
| MN4 | 0.60 | 12.10 | 2.52 | 11.28 | 103 | 161 | 0.75 | 19 |
| MP4 | 0.42 | 7.70 | 2.51 | 10.89 | 98 | 167 | 0.79 | 20 |
| MP4 | 0.60 | 7.70 | 2.51 | 11.28 | 118 | 156 | 0.78 | 15 |
| MN5 | 0.42 | 7.62 | 2.52 | 10.98 | 131 | 155 | 0.84 | 11 |
| MN5 | 0.60 | 7.62 | 2.52 | 11.40 | 131 | 155 | 0.84 | 11 |

No variant failed a check of Q at tt or ss, with either clock ramp, so function does not limit the widths at 10 MHz, and every step costs energy in at least one of the three cycles. The clocked devices add energy even with Q held at 1, because their gate charge is paid in every cycle whatever D does. MN4 is the one width that breaks the cell's margins. At 0.42 um it pulls qb down faster than x2 falls, and qb dips to 0.26 V at tt and 0.13 V at ss with a glitch of 213 mV and 298 mV on Q. Only MN1 at 0.42 um saves toggling energy (0.3%), and it costs 4% with Q held at 0. A wider MN0 or MN5 saves up to 1% at tt and 2% at ss with Q held at 0, and costs more when D toggles. The sweep figures of the chosen cell differ from the results below by up to 1%.

## Results

| Figure | tt | ss |
| --- | --- | --- |
| CLK to Q, Q rising | 111 ps | 167 ps |
| CLK to Q, Q falling | 157 ps | 237 ps |
| Q rise and fall, 10% to 90% | 86 ps, 81 ps | 125 ps, 124 ps |
| Energy per cycle, Q held at 0 (VDD + clock) | 4.93 + 2.77 = 7.70 fJ | 4.22 + 2.14 = 6.36 fJ |
| Energy per cycle, Q held at 1 (VDD + clock) | 0.13 + 2.39 = 2.51 fJ | 0.14 + 1.82 = 1.96 fJ |
| Energy per cycle, Q toggling (VDD + clock + input) | 7.26 + 2.57 + 0.83 = 10.66 fJ | 5.65 + 1.99 + 0.52 = 8.17 fJ |
| Lowest qb with Q held at 0 | 0.72 V | 0.48 V |
| Highest Q with Q held at 0 | 19 mV | 18 mV |
| Leakage, mean of four held states | 209 pA | 361 pA |
| Q checks failed, 125 ps clock ramps | 0 of 20 | 0 of 20 |
| Q checks failed, 300 ps clock ramps | 0 of 20 | 0 of 20 |
| CLK to Q rising and falling, 300 ps clock ramps | 135 ps, 175 ps | 207 ps, 271 ps |
| Lowest qb with Q held at 0, 300 ps clock ramps | 0.98 V | 0.60 V |

A cycle with Q held at 0 costs three times one with Q held at 1, because x2 is precharged in every low phase and discharged again at every rising edge, while with D = 1 it stays high. The dip of qb at that rising edge is the weak point of this register. It reaches 0.48 V at ss, but Q moves by less than 20 mV in the bench, so the dip does not pass the output inverter.

### Hold over a 50 ns half period

Every held node keeps its level for a whole 50 ns phase at ss and 125 C, and all 20 checks of Q pass there. The table gives the level of each floating node nearest to the other rail over its phase. The nodes start above VDD or below VSS because the clock edges couple into them.

| Node and state | tt | ss, 125 C |
| --- | --- | --- |
| x1 floating low after D falls behind a captured 1, highest | -0.150 V | -0.117 V |
| x2 holding 1 in the same phase, lowest | 1.265 V | 1.148 V |
| x2 floating low after D rises behind a captured 0, highest | -0.123 V | -0.100 V |
| qb holding 0 in a low phase, highest | -0.092 V | -0.093 V |
| qb holding 1 in a low phase, lowest | 1.301 V | 1.156 V |

### Chains and slow clock edges

A register fed by another register of the same clock is not covered by the main bench, where D moves 1 ns after the edge. Eight extracted stages in a chain, clocked at the stated limit below (a 375 ps ramp), shift the pattern 0110 1001 without a wrong bit at tt and at ss, and no sampled Q is further than 0.00001 of VDD from its rail. The fast corners set the CLK max_transition, 300 ps from 10% to 90%, and reports/clk_max_transition.md gives that sweep.

## Runs

Every figure in this note except the chain at tt and ss comes from ngspice 45 runs of 2026-12-20 of one deck per corner. The decks below replace them and gave the same figures on the same day (reports/benches.md). They run with `signoff sim signoff/ulm_design.toml dff_final dff_sweep --corner tt_1p20V_25C,ss_1p08V_125C --schematic`, which supplies the models, the corner, the supply and the cells, and each prints its own figures.

| Deck | Figures |
| --- | --- |
| benches/flop/dff_final.sp | delays, transitions, energy, dip of qb, held nodes, leakage and the checks of Q, with clock ramps of 125 ps and 300 ps |
| benches/flop/dff_sweep.sp | the width sweep, one variant after another in one run, each figure named with its variant (e_toggle_mn1_42) |

The chain at tt and ss was run on the same day with `signoff sim signoff/ulm_corners.toml chain --corner tt_1p20V_25C,ss_1p08V_125C --out build/signoff/chain_ttss -j 2`, on the netlist that `signoff extract` writes from the CP-SAT layout.
