# ulm_inv_x1 sizing

ulm_inv_x1 is built from one sg13_lv_nmos of 0.30 um and one sg13_lv_pmos of 0.42 um, both with L = 0.13 um and a single finger. The NMOS is at the smallest width that holds a diffusion contact. The PMOS is the smallest width for which both the rise and fall delays and the rise and fall output transitions stay within 20% of each other at tt. All figures in this note come from schematic simulation in ngspice with the kit's PSP models and the default junction areas of the model. They are not extracted, and no layout capacitance or wiring resistance is included beyond the 2 fF of the bench.

## Bench

The cell under test drives the inputs of four copies of itself and 2 fF of wire. Its input comes from a copy of the same cell under the same load, which is driven in turn by a further copy from an ideal 20 ps edge, so the input slew is that of the cell itself. Delays are measured at half the supply and transitions between 10% and 90% of it. The energy per transition is the charge drawn from the supply of the cell under test over one full input cycle, multiplied by the supply voltage and halved. It includes the charging of the load and of the internal nodes as well as the short-circuit current. Leakage is the supply current of an isolated cell, averaged over both input states. The corners are tt at 1.20 V and 25 C and ss at 1.08 V and 125 C.

## Choice of widths

The PMOS was swept from 0.30 um to 1.73 um for NMOS widths from 0.30 um to 0.74 um. Under a load made of copies of the same cell the delay depends only weakly on size, because the load grows with the cell and only the 2 fF of wire stays fixed, while the energy grows almost in proportion to the width. In a chain of equal cells the 50% delays hide a weak pull-up, since a slow rising edge also lengthens the following falling delay. The output transitions were therefore held to the same 20% as the delays. With the NMOS at 0.30 um the transitions reach the 20% limit at a PMOS of 0.41 um, and one grid step of margin gives 0.42 um. A delay balance alone would have allowed a PMOS of 0.30 um at 5.55 fJ and 108.9 ps, with a rising output 1.38 times slower than the falling one. The fastest PMOS at this NMOS is about 0.60 um, which saves 2% of delay for 18% more energy.

The table compares the NMOS widths, each with its balanced PMOS from the 0.05 um grid of the sweep (0.41 um refined to 0.42 um for the chosen cell).

| NMOS (um) | PMOS (um) | Average delay tt (ps) | Energy tt (fJ) | Average delay ss (ps) | Energy ss (fJ) |
| --- | --- | --- | --- | --- | --- |
| 0.30 | 0.42 | 102.3 | 6.30 | 164.4 | 4.93 |
| 0.42 | 0.60 | 96.3 | 8.31 | 152.3 | 6.49 |
| 0.52 | 0.75 | 92.7 | 9.99 | 145.5 | 7.79 |
| 0.74 | 1.10 | 87.5 | 13.80 | 136.4 | 10.75 |

An NMOS of 0.30 um is 6% slower than 0.42 um and 10% slower than 0.52 um at tt, and 8% and 13% slower at ss. This is within the 15% allowed for the smaller device, and it saves 24% and 37% of the energy. Against the 0.74 um NMOS of the kit it is 17% slower at tt and 21% slower at ss for 54% less energy.

## Results

Every row uses the bench above, that is four copies of the cell's own input plus 2 fF of wire as load, an input edge from a copy of the cell under the same load, and the corner given in the row. The kit cell is sg13g2_inv_1 as netlisted in libs.ref/sg13g2_stdcell/spice, whose diffusion areas equal the model defaults.

| Corner | Cell | NMOS/PMOS (um) | Input slew (ps) | tpLH (ps) | tpHL (ps) | Average (ps) | Energy per transition (fJ) | Leakage (pA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | ulm_inv_x1 | 0.30/0.42 | 135 | 102.0 | 102.6 | 102.3 | 6.30 | 15 |
| tt | sg13g2_inv_1 | 0.74/1.12 | 119 | 85.4 | 89.5 | 87.4 | 13.93 | 40 |
| ss | ulm_inv_x1 | 0.30/0.42 | 211 | 163.2 | 165.5 | 164.4 | 4.93 | 95 |
| ss | sg13g2_inv_1 | 0.74/1.12 | 181 | 133.5 | 139.1 | 136.3 | 10.85 | 280 |

The output of ulm_inv_x1 rises in 152 ps and falls in 128 ps at tt. It needs 45% of the energy of sg13g2_inv_1 per transition and 38% of its leakage at tt, and it is 17% slower at tt and 21% slower at ss. Both devices fit a single finger, well inside the 1.59 um and 1.73 um limits.

## Runs

The result rows come from ngspice 45 runs of 2026-12-19 of one deck per corner. benches/sizing/final_inv.sp (ulm_inv_x1) and kitinv.sp (the kit cell) replace them and gave the same figures on 2026-12-20 (reports/benches.md). Both run with `signoff sim signoff/ulm_design.toml DECK --corner tt_1p20V_25C,ss_1p08V_125C --schematic`, DECK being final_inv or kitinv. Each deck prints delays, transitions, cycle charge and supply currents by name. The width sweeps and the leakage runs were made from generated decks that are not kept, so their figures in this note are quoted from those runs.
