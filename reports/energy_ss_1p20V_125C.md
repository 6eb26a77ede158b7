<!-- Written by ulpmemtest char from build/extracted; do not edit -->
# Energy per cycle

Each figure is the energy per cycle per bit at 1.2 V and a clock period of 100 ns, from VDD and from each input source while it rises. Activity 0 runs 4 cycles with the inputs held, activity 0.5 runs 32 cycles in which each data input toggles exactly 16 times, and the shares are those of activity 0.5. Leakage is the mean static power of the held states, each held inner node pinned to its rail, times the period. Each kit cell carries the load of the cell above it. The figures come from `ulpmemtest char` of 2026-12-21 on the netlists of `signoff extract`, ours and the kit's.

## mos_ss at 125 C

| Cell | Activity 0, output 0 (fJ) | Activity 0, output 1 (fJ) | Activity 0.5 (fJ) | VDD share (fJ) | Clock share (fJ) | Data share (fJ) | Leakage (fJ) | Output rises | Ours / kit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ulm_inv_x1 | 0.0202 | 0.00468 | 1.83 | 1.24 | 0 | 0.587 | 0.0126 | 8 | 0.68 |
| sg13g2_inv_1 | 0.0575 | 0.016 | 2.69 | 1.61 | 0 | 1.08 | 0.0372 | 8 |  |
| ulm_nor2_x1 | 0.0595 | 0.0101 | 2.46 | 1.19 | 0 | 1.27 | 0.035 | 4 | 0.81 |
| sg13g2_nor2_1 | 0.0758 | 0.0319 | 3.06 | 1.3 | 0 | 1.75 | 0.0543 | 4 |  |
| ulm_inv_x4 | 0.0853 | 0.0272 | 4.76 | 3.22 | 0 | 1.54 | 0.0571 | 8 | 0.53 |
| sg13g2_inv_4 | 0.23 | 0.0638 | 9.04 | 4.79 | 0 | 4.26 | 0.149 | 8 |  |
| ulm_clkbuf_x8 | 0.327 | 0.152 | 53.4 | 52.1 | 0 | 1.33 | 0.24 | 8 | 0.85 |
| sg13g2_buf_8 | 0.516 | 0.3 | 62.5 | 59.3 | 0 | 3.2 | 0.409 | 8 |  |
| ulm_tie | 0.000425 | 0.000425 | 0.000425 | 0.000425 | 0 | 0 | 0.000425 | 0 | 0.09 |
| sg13g2_tiehi + sg13g2_tielo | 0.00471 | 0.00471 | 0.00471 | 0.00471 | 0 | 0 | 0.00471 | 0 |  |
| ulm_tspc_dff_x1 | 11.4 | 3.81 | 11.9 | 7.25 | 4 | 0.686 | 0.0323 | 8 | 0.28 |
| sg13g2_dfrbpq_1 | 26.2 | 26.2 | 43.1 | 37.7 | 4.64 | 0.722 | 0.286 | 8 |  |
| ulm_orp8_x1 | 7.06 | 28 | 29.4 | 17.2 | 10.2 | 2.03 | 0.0434 | 1 | 6.66 |
| sg13g2_or4_1 | 0.102 | 0.124 | 4.42 | 1.76 | 0 | 2.66 | 0.113 | 2 |  |
| ulm_andp4_x1 | 17.2 | 5.11 | 18.6 | 10.8 | 6.87 | 0.932 | 0.0613 | 2 | 4.31 |
| sg13g2_and4_1 | 0.0622 | 0.189 | 4.31 | 1.63 | 0 | 2.68 | 0.127 | 2 |  |
| ulm_latbit_x1 | 9.09 | 8.45 | 18.2 | 13 | 4.48 | 0.662 | 0.061 | 8 | 0.42 |
| sg13g2_dlhq_1 + sg13g2_ebufn_2 | 23.2 | 23 | 43.8 | 38.8 | 4.06 | 0.938 | 0.326 | 8 |  |

The ratio ours / kit runs from 0.09 (ulm_tie) to 6.66 (ulm_orp8_x1).
