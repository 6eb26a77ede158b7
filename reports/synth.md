<!-- Written by scripts/synth_report.py from build/synth_cpsat.json, build/synth_z3.json, build/synth_stress_cpsat.json and build/synth_stress_z3.json -->
# Layout synthesis figures

Figures of make reports/synth.md on 2026-12-19, one 8-core machine of the chip kind. Each solve ran on one thread. Placement is always z3, so its figures are those of the CP-SAT run (the z3 run repeats the same placement). CPU time is the process time of placement and routing together. Our cells are 5.04 um tall and the kit's 3.78 um, so areas are given beside the widths.

## Library cells

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) | Placement checks / z3 rlimit | CP-SAT routing solves / conflicts | CP-SAT CPU (s) | z3 routing checks / rlimit | z3 CPU (s) |
| --- | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| ulm_fill1 | 1 | 2.42 | sg13g2_fill_1 | 1.81 |  |  |  |  |  |
| ulm_fill2 | 2 | 4.84 | sg13g2_fill_2 | 3.63 |  |  |  |  |  |
| ulm_fill4 | 4 | 9.68 | sg13g2_fill_4 | 7.26 |  |  |  |  |  |
| ulm_inv_x1 | 3 | 7.26 | sg13g2_inv_1 | 5.44 | 3 / 2684 | 7 / 0 | 0.08 | 16 / 57782 | 0.28 |
| ulm_nor2_x1 | 5 | 12.10 | sg13g2_nor2_1 | 7.26 | 11 / 37818 | 9 / 14 | 0.16 | 28 / 172921 | 0.47 |
| ulm_tap | 1 | 2.42 | none |  |  |  |  |  |  |

## Pipeline cases

These netlists in tests/cases/stress are not library cells. They size the solver effort for the flip-flop (t_dff, 11 devices), the eight-input N-block (t_or8, 14 devices with a folded foot), an inverter at kit x4 sizes (t_inv_x4) and a two-stage x8 buffer (t_buf_x8).

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) | Placement checks / z3 rlimit | CP-SAT routing solves / conflicts | CP-SAT CPU (s) | z3 routing checks / rlimit | z3 CPU (s) |
| --- | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| t_buf_x8 | 14 | 33.87 | none |  | 48 / 4293621 | 20 / 0 | 1.25 | 62 / 314468 | 2.19 |
| t_dff | 13 | 31.45 | none |  | 36 / 9341447 | 23 / 0 | 1.25 | 60 / 282464 | 1.74 |
| t_inv_x4 | 6 | 14.52 | none |  | 16 / 36585 | 10 / 0 | 0.13 | 36 / 101340 | 0.31 |
| t_or8 | 20 | 48.38 | none |  | 54 / 45113725 | 38 / 222 | 6.56 | 100 / 2382840 | 8.38 |
