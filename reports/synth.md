<!-- Written by scripts/synth_report.py from build/synth_cpsat.json, build/synth_z3.json, build/synth_stress_cpsat.json and build/synth_stress_z3.json -->
# Layout synthesis figures

Figures of make reports/synth.md on 2026-12-19, one 8-core machine of the chip kind. Each solve ran on one thread. Placement is always z3, so its figures are those of the CP-SAT run (the z3 run repeats the same placement). CPU time is the process time of placement and routing together. Our cells are 5.04 um tall and the kit's 3.78 um, so areas are given beside the widths.

## Library cells

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) | Placement checks / z3 rlimit | CP-SAT routing solves / conflicts | CP-SAT CPU (s) | z3 routing checks / rlimit | z3 CPU (s) |
| --- | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| ulm_fill1 | 1 | 2.42 | sg13g2_fill_1 | 1.81 |  |  |  |  |  |
| ulm_fill2 | 2 | 4.84 | sg13g2_fill_2 | 3.63 |  |  |  |  |  |
| ulm_fill4 | 4 | 9.68 | sg13g2_fill_4 | 7.26 |  |  |  |  |  |
| ulm_inv_x1 | 3 | 7.26 | sg13g2_inv_1 | 5.44 | 3 / 2684 | 7 / 1 | 0.12 | 18 / 59154 | 0.26 |
| ulm_nor2_x1 | 5 | 12.10 | sg13g2_nor2_1 | 7.26 | 11 / 37818 | 9 / 14 | 0.22 | 31 / 117227 | 0.33 |
| ulm_tap | 1 | 2.42 | none |  |  |  |  |  |  |

## Pipeline cases

These netlists in tests/cases/stress are not library cells. They size the solver effort for the flip-flop (t_dff, 11 devices) and the eight-input N-block (t_or8, 14 devices with a folded foot).

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) | Placement checks / z3 rlimit | CP-SAT routing solves / conflicts | CP-SAT CPU (s) | z3 routing checks / rlimit | z3 CPU (s) |
| --- | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| t_dff | 13 | 31.45 | none |  | 36 / 9341447 | 23 / 0 | 1.81 | 60 / 282464 | 1.84 |
| t_or8 | 20 | 48.38 | none |  | 54 / 45113725 | 38 / 222 | 8.50 | 100 / 2382840 | 8.73 |
