# ulm_nor2_x1 sizing

ulm_nor2_x1 is built from two parallel sg13_lv_nmos of 0.30 um and two series sg13_lv_pmos of 0.88 um, all with L = 0.13 um and a single finger. The PMOS of input A sits at VDD and the PMOS of input B at Y, and both PMOS have the same width. The NMOS is at the smallest width that holds a diffusion contact. The PMOS is the smallest width for which both the rise and fall delays and the rise and fall output transitions stay within 20% of each other at tt, for either input. All figures in this note come from schematic simulation in ngspice with the kit's PSP models and the default junction areas of the model. They are not extracted, and no layout capacitance or wiring resistance is included beyond the 2 fF of the bench. The default areas count the node between the two PMOS as a full contacted diffusion, so the laid-out cell, where that node is shared, is expected to be slightly faster on the rising edge.

## Bench

The cell under test drives four copies of itself and 2 fF of wire. Each input is measured in its own chain, in which the driver and all loads use the same pin as the cell under test and their other input is held low. The input of the cell under test comes from a copy of the same cell under the same load, which is driven in turn by a further copy from an ideal 20 ps edge, so the input slew is that of the cell itself. Delays are measured at half the supply and transitions between 10% and 90% of it. The energy per transition is the charge drawn from the supply of the cell under test over one full input cycle, multiplied by the supply voltage and halved. It includes the charging of the load and of the internal nodes as well as the short-circuit current. Leakage is the supply current of an isolated cell, averaged over the four input states. The corners are tt at 1.20 V and 25 C and ss at 1.08 V and 125 C.

## Choice of widths

The two PMOS were swept together from 0.30 um to 1.73 um for NMOS widths from 0.30 um to 0.74 um. As for the inverter, the delay depends only weakly on size under a load of the same cell, while the energy grows almost in proportion to the width. The 50% delays of a chain of equal cells hide a weak pull-up, so the output transitions were held to the same 20% as the delays. Input B sets the limit, because its output rise is the slowest edge. With the NMOS at 0.30 um the limit is reached at a PMOS of 0.87 um, and one grid step of margin gives 0.88 um. A delay balance alone would have allowed a PMOS of 0.35 um at 6.30 fJ and 166.7 ps for input A, with a rising output 1.7 times slower than the falling one. From an NMOS of 0.64 um upward no PMOS within the 1.73 um finger limit balances input B.

The table compares the NMOS widths for input A, each with its balanced PMOS from the 0.05 um grid of the sweep (0.90 um refined to 0.88 um for the chosen cell). Input B is within 2% of input A in delay and about 6% lower in energy.

| NMOS (um) | PMOS (um) | Average delay tt (ps) | Energy tt (fJ) | Average delay ss (ps) | Energy ss (fJ) |
| --- | --- | --- | --- | --- | --- |
| 0.30 | 0.88 | 145.4 | 9.97 | 232.3 | 7.77 |
| 0.42 | 1.25 | 140.7 | 13.49 | 222.6 | 10.50 |
| 0.52 | 1.55 | 137.4 | 16.38 | 216.4 | 12.74 |

An NMOS of 0.30 um is 3% slower than 0.42 um and 6% slower than 0.52 um at tt, and 4% and 7% slower at ss. This is well within the 15% allowed for the smaller device, and it saves 26% and 39% of the energy.

## Results

Every row uses the bench above, that is four copies of the cell's own input on the same pin plus 2 fF of wire as load, an input edge from a copy of the cell under the same load, and the corner given in the row. The kit cell is sg13g2_nor2_1 as netlisted in libs.ref/sg13g2_stdcell/spice, with 0.74 um NMOS and 1.12 um PMOS as in the kit's CDL, and its diffusion areas equal the model defaults.

| Corner | Cell | NMOS/PMOS (um) | Input | Input slew (ps) | tpLH (ps) | tpHL (ps) | Average (ps) | Energy per transition (fJ) | Leakage (pA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | ulm_nor2_x1 | 0.30/0.88 | A | 199 | 143.0 | 147.8 | 145.4 | 9.97 | 32 |
| tt | ulm_nor2_x1 | 0.30/0.88 | B | 203 | 141.8 | 147.1 | 144.4 | 9.39 | 32 |
| tt | sg13g2_nor2_1 | 0.74/1.12 | A | 196 | 142.5 | 130.1 | 136.3 | 15.19 | 45 |
| tt | sg13g2_nor2_1 | 0.74/1.12 | B | 204 | 139.3 | 133.2 | 136.3 | 14.47 | 45 |
| ss | ulm_nor2_x1 | 0.30/0.88 | A | 306 | 227.8 | 236.9 | 232.3 | 7.77 | 263 |
| ss | ulm_nor2_x1 | 0.30/0.88 | B | 315 | 223.8 | 235.7 | 229.8 | 7.34 | 263 |
| ss | sg13g2_nor2_1 | 0.74/1.12 | A | 293 | 222.0 | 203.0 | 212.5 | 11.83 | 372 |
| ss | sg13g2_nor2_1 | 0.74/1.12 | B | 307 | 214.7 | 208.3 | 211.5 | 11.29 | 372 |

The output of ulm_nor2_x1 rises in 211 ps and falls in 200 ps at tt for input A, and in 230 ps and 193 ps for input B. The kit cell has a stronger pull-down and a weaker pull-up, and its output rises in 241 ps and falls in 159 ps for input A. ulm_nor2_x1 needs 65% of the energy of sg13g2_nor2_1 per transition and 72% of its leakage at tt, and it is 7% slower at tt and 9% slower at ss. All devices fit a single finger, well inside the 1.59 um and 1.73 um limits.

## Runs

The result rows come from ngspice 45 runs of 2026-12-19 of one deck per corner. benches/sizing/final_nor2A.sp and final_nor2B.sp (the two inputs of ulm_nor2_x1) and kitnor2A.sp and kitnor2B.sp (the kit cell) replace them and gave the same figures on 2026-12-20 (reports/benches.md). Each runs with `signoff sim signoff/ulm_design.toml DECK --corner tt_1p20V_25C,ss_1p08V_125C --schematic`, DECK being final_nor2A, final_nor2B, kitnor2A or kitnor2B. Each deck prints delays, transitions, cycle charge and supply currents by name. The width sweeps and the leakage runs were made from generated decks that are not kept, so their figures in this note are quoted from those runs.
