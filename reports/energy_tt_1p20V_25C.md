<!-- Written by ulpmemtest char from build/extracted; do not edit -->
# Energy per cycle

Each figure is the energy per cycle per bit at 1.2 V and a clock period of 100 ns, from VDD and from each input source while it rises. Activity 0 runs 4 cycles with the inputs held, activity 0.5 runs 32 cycles in which each data input toggles exactly 16 times, and the shares are those of activity 0.5. Leakage is the mean static power of the held states, each held inner node pinned to its rail, times the period. Each kit cell carries the load of the cell above it. The figures come from `ulpmemtest char` of 2026-12-21 on the netlists of `signoff extract`, ours and the kit's.

## mos_tt at 25 C

| Cell | Activity 0, output 0 (fJ) | Activity 0, output 1 (fJ) | Activity 0.5 (fJ) | VDD share (fJ) | Clock share (fJ) | Data share (fJ) | Leakage (fJ) | Output rises | Ours / kit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ulm_inv_x1 | 0.00236 | 0.00117 | 1.81 | 1.21 | 0 | 0.6 | 0.00208 | 8 | 0.68 |
| sg13g2_inv_1 | 0.0054 | 0.00375 | 2.67 | 1.56 | 0 | 1.11 | 0.0058 | 8 |  |
| ulm_nor2_x1 | 0.00374 | 0.004 | 2.43 | 1.12 | 0 | 1.31 | 0.0042 | 4 | 0.80 |
| sg13g2_nor2_1 | 0.00453 | 0.0075 | 3.04 | 1.24 | 0 | 1.8 | 0.00722 | 4 |  |
| ulm_inv_x4 | 0.00751 | 0.00603 | 4.71 | 3.12 | 0 | 1.59 | 0.00876 | 8 | 0.52 |
| sg13g2_inv_4 | 0.0216 | 0.015 | 9.01 | 4.62 | 0 | 4.39 | 0.0232 | 8 |  |
| ulm_clkbuf_x8 | 0.043 | 0.0259 | 53.3 | 52 | 0 | 1.37 | 0.0357 | 8 | 0.85 |
| sg13g2_buf_8 | 0.0741 | 0.0462 | 62.4 | 59.1 | 0 | 3.3 | 0.0638 | 8 |  |
| ulm_tie | 0.000955 | 0.000955 | 0.000955 | 0.000955 | 0 | 0 | 0.000955 | 0 | 0.09 |
| sg13g2_tiehi + sg13g2_tielo | 0.0107 | 0.0107 | 0.0107 | 0.0107 | 0 | 0 | 0.0107 | 0 |  |
| ulm_tspc_dff_x1 | 11.3 | 3.82 | 11.9 | 7.12 | 4.07 | 0.696 | 0.00603 | 8 | 0.28 |
| sg13g2_dfrbpq_1 | 26.2 | 26.2 | 43 | 37.5 | 4.77 | 0.739 | 0.0463 | 8 |  |
| ulm_orp8_x1 | 6.69 | 27.4 | 28.9 | 16.7 | 10.2 | 2.05 | 0.00759 | 1 | 6.58 |
| sg13g2_or4_1 | 0.0195 | 0.00775 | 4.4 | 1.67 | 0 | 2.73 | 0.0145 | 2 |  |
| ulm_andp4_x1 | 16.9 | 4.9 | 18.3 | 10.4 | 6.92 | 0.941 | 0.00784 | 2 | 4.27 |
| sg13g2_and4_1 | 0.0133 | 0.0209 | 4.28 | 1.53 | 0 | 2.75 | 0.0212 | 2 |  |
| ulm_latbit_x1 | 9.05 | 8.44 | 18.1 | 12.9 | 4.56 | 0.65 | 0.00982 | 8 | 0.41 |
| sg13g2_dlhq_1 + sg13g2_ebufn_2 | 23.1 | 22.9 | 43.7 | 38.6 | 4.18 | 0.965 | 0.0612 | 8 |  |

The ratio ours / kit runs from 0.09 (ulm_tie) to 6.58 (ulm_orp8_x1).
