# Dynamic block benches

These are the bench rows of ulm_orp8_x1 and ulm_andp4_x1 on the netlists that `signoff extract` writes from the CP-SAT layouts (doc/circuits.md gives the cases and the limits). The tt and ss columns come from `signoff run signoff/ulm.toml --only spec` and the ff columns from `signoff run signoff/ulm_corners.toml --only spec`, both run on 2026-12-19 on one 8-core machine of the chip kind. CI runs the same rows in every build. Every level is a share of VDD.

## ulm_orp8_x1

| Row | Limit | tt | ss | ff, -40 C | ff, 125 C |
| --- | --- | ---: | ---: | ---: | ---: |
| orp8_none | at most 0.1 | 0.000 | 0.000 | | |
| orp8_hold0 | at most 0.1 | 0.009 | 0.009 | | |
| orp8_one | at least 0.9 | 1.000 | 1.000 | | |
| orp8_dip | at least 0.9 | 0.999 | 0.998 | 0.999 | 0.997 |
| orp8_dip_latch | at least 0.6 | 0.838 | 0.765 | 0.964 | 0.926 |
| orp8_all | at least 0.9 | 1.000 | 1.000 | | |
| orp8_hold1 | at least 0.9 | 0.998 | 0.996 | | |
| orp8_back | at most 0.1 | 0.000 | 0.000 | | |

The late A0 that shares x with a low foot node pulls x down to 0.881 of VDD at tt and ss and to 0.900 and 0.909 at ff, and the precharge device restores it before the edge. The held l does not move (at most 0.026 of VDD, at ff and 125 C).

## ulm_andp4_x1

| Row | Limit | tt | ss | ff, -40 C | ff, 125 C |
| --- | --- | ---: | ---: | ---: | ---: |
| andp4_none | at least 0.9 | 1.000 | 1.000 | | |
| andp4_hold1 | at least 0.9 | 0.962 | 0.969 | | |
| andp4_one | at most 0.1 | 0.000 | 0.000 | | |
| andp4_rise | at most 0.1 | 0.002 | 0.003 | 0.001 | 0.001 |
| andp4_rise_latch | at most 0.4 | 0.057 | 0.080 | 0.016 | 0.032 |
| andp4_all | at most 0.1 | 0.000 | 0.000 | | |
| andp4_hold0 | at most 0.1 | 0.002 | 0.004 | | |
| andp4_back | at least 0.9 | 1.000 | 1.000 | | |

The late A0 that shares x with a high head node lifts x to 0.034 of VDD at tt and 0.042 at ss. Y dips by up to 4% of VDD in that case while l holds, which is coupling into Y and not a latch upset.

## Without the dip-removal devices

To see whether the rows can tell a working latch from one without its dip-removal return, the same benches were run with `signoff sim` on a copy of the project in which MN9 of ulm_orp8_x1 returns to VSS and MP5 of ulm_andp4_x1 to VDD, synthesised and extracted in the same way. The copy was not kept.

| Figure | Cell as built, tt / ss / ff -40 C / ff 125 C | Without the return, tt / ss / ff -40 C / ff 125 C |
| --- | --- | --- |
| orp8 Y over the start of evaluation | 0.999 / 0.998 / 0.999 / 0.997 | 0.872 / 0.903 / 0.623 / 0.181 |
| orp8 l over the start of evaluation | 0.838 / 0.765 / 0.964 / 0.926 | 0.208 / 0.194 / 0.216 / 0.204 |
| andp4 Y over the falling edge | 0.002 / 0.003 / 0.001 / 0.001 | 0.003 / 0.003 / 0.004 / 0.048 |
| andp4 l over the falling edge | 0.057 / 0.080 / 0.016 / 0.032 | 0.555 / 0.574 / 0.541 / 0.596 |

The N-block without its return fails orp8_dip at tt, ff -40 C and ff 125 C and passes it at ss by 0.3%. The P-block without its return passes andp4_rise at every corner, because the extracted output inverters filter the short rise of l, where the schematic bench of cdl/ulm_andp4_x1.md showed Y at 0.997 V at ff and 125 C. The rows on l, orp8_dip_latch and andp4_rise_latch, fail both broken latches at every corner with a wide margin, which is why they were added.

## Schematic figures

Delays, energy, pulse widths and leakage of the schematic cells, with the sweeps behind the widths, are in cdl/ulm_orp8_x1.md and cdl/ulm_andp4_x1.md. They come from runs of 2026-12-19 of one deck per corner. The decks in benches/sizing and benches/dynamic that replace them run with `signoff sim signoff/ulm_design.toml`, which supplies the corner, and gave the same figures on 2026-12-20 (reports/benches.md).
