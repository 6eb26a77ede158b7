# ulm_inv_x4 sizing

ulm_inv_x4 is built from one sg13_lv_nmos of 1.10 um and one sg13_lv_pmos of 1.68 um, both with L = 0.13 um and a single finger. It is meant to do under four times the load what ulm_inv_x1 does under its own, so it was sized on exactly that and not by multiplying the widths. Both devices fit a single finger (1.59 um and 1.73 um are the limits), so the cell stays 3 sites wide like ulm_inv_x1. Two fingers of each, with a shared drain, would halve the output junction but took 5 sites in a first synthesis run.

## Bench

The bench is that of ulm_inv_x1 (its sizing note) with every quantity of the cell under test multiplied by four. The cell under test drives sixteen ulm_inv_x1 inputs and 8 fF of wire. Its input comes from a copy of ulm_inv_x4 that drives it and three further copies and 8 fF, which is driven in turn by a further copy from an ideal 20 ps edge. Delays are taken at half the supply and transitions from 10% to 90%, as in the ulm_inv_x1 note, whose figures are the reference. All figures are schematic, with the model's default junction areas.

## Choice of widths

Four times the widths of ulm_inv_x1 (1.20/1.68 um) makes a stronger pull-down than four ulm_inv_x1 in parallel, because the 0.30 um NMOS of ulm_inv_x1 is narrow enough to lose current per micron. Its falling transition is then 4% shorter and the two transitions part by 27% at tt, where ulm_inv_x1 keeps them within 20%. The NMOS was therefore swept at a fixed PMOS of 1.68 um (benches/sizing/drive_inv4.sp).

| Corner | NMOS/PMOS (um) | tpHL (ps) | tpLH (ps) | Rise transition (ps) | Fall transition (ps) | Energy per transition (fJ) |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| tt | 1.00/1.68 | 108.2 | 102.7 | 158.0 | 136.5 | 24.94 |
| tt | 1.10/1.68 | 104.4 | 100.4 | 156.7 | 128.9 | 25.03 |
| tt | 1.20/1.68 | 101.5 | 98.7 | 155.8 | 122.9 | 25.13 |
| tt | ulm_inv_x1 at a quarter of the load | 102.6 | 102.0 | 152.0 | 128.2 | 6.30 |
| ss | 1.00/1.68 | 168.8 | 161.2 | 238.2 | 213.5 | 19.51 |
| ss | 1.10/1.68 | 162.8 | 157.2 | 236.2 | 201.1 | 19.58 |
| ss | 1.20/1.68 | 158.0 | 154.1 | 234.7 | 191.4 | 19.66 |
| ss | ulm_inv_x1 at a quarter of the load | 165.5 | 163.2 | 233.0 | 205.0 | 4.93 |

At 1.10 um every delay and transition lies within 4% of those of ulm_inv_x1 at both corners, so the cell is a drive of four in both directions. Its energy per transition is four times that of ulm_inv_x1 within 1%, and its input capacitance is 3.5% below that of the 1.20 um NMOS.

## Results

sg13g2_inv_4 on the same bench (benches/sizing/drive_kitinv4.sp), with its larger input slowing the edge from the same driver:

| Corner | Cell | Input slew rise/fall (ps) | tpHL (ps) | tpLH (ps) | Rise transition (ps) | Fall transition (ps) | Energy per transition (fJ) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| tt | ulm_inv_x4 | 148.7/122.1 | 104.4 | 100.4 | 156.7 | 128.9 | 25.03 |
| tt | sg13g2_inv_4 | 182.8/141.4 | 76.9 | 67.7 | 90.7 | 90.6 | 27.17 |
| ss | ulm_inv_x4 | 222.6/190.1 | 162.8 | 157.2 | 236.2 | 201.1 | 19.58 |
| ss | sg13g2_inv_4 | 268.9/219.7 | 120.6 | 107.9 | 138.6 | 140.0 | 21.21 |

The kit cell has 2.7 times our NMOS and PMOS width in four fingers. It is 30% faster into this load for 9% more energy, most of which is the load's own, and it puts 2.7 times our gate width on the stage before. reports/synth.md sets both side by side from their Liberty files, with area and leakage.

## Runs

All rows come from ngspice 45 runs of 2026-12-20 of one deck per corner, which the decks named above replace; these gave the same figures on the same day (reports/benches.md). They run with `signoff sim signoff/ulm_design.toml drive_inv4 drive_kitinv4 --corner tt_1p20V_25C,ss_1p08V_125C --schematic`, and print for each width the delays, transitions and the cycle charge of the cell under test, whose product with the supply, halved, is the energy per transition. drive_inv4.sp names each figure with the NMOS width in nm (tphl_n1100).
