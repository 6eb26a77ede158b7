# Block f10

Block f10 computes F = Σ(51, 60, 195, 204, 771, 780) of the inputs A to J as a two-stage pipeline of our cells. `ulpmemtest block f10` covers the off-set of F exactly with 11 cubes of at most four literals (23 literals in all) and splits them by support, seven cubes over A to F into or_0 and four over G to J into or_1. ulm_nor2_x1 then gives F, so Y shows F of the inputs captured two rising CLK edges earlier.

| Stage | Cubes |
| --- | --- |
| or_0 | A&!B, B&C, B&E, C&E, !C&D, !E&F, !A&!D&!F |
| or_1 | G&!H, !G&!I, H&J, I&!J |

The figures below come from `ulpmemtest block f10` of 2026-12-20 on an 8-core machine of the chip kind, held to six of its cores with other work running, and from the f10_period bench (benches/block/period.py) run on the same day with the corner settings of `signoff run signoff/ulm.toml`.

## Cells

| Cell | Count | Role |
| --- | ---: | --- |
| ulm_tspc_dff_x1 | 11 | ten input registers and the output register |
| ulm_inv_x1 | 10 | complemented literals |
| ulm_andp4_x1 | 11 | stage 1, one P-block per cube, spare inputs on HI |
| ulm_orp8_x1 | 2 | stage 2, spare inputs on LO |
| ulm_nor2_x1 | 1 | output gate |
| ulm_inv_x4 | 2 | output pair driving Y |
| ulm_clkbuf_x8 | 1 | drives all 24 CLK pins |
| ulm_tie | 1 | HI and LO for the spare inputs |
| ulm_tap | 11 | at least one per row, 20 um apart |
| ulm_fill1, ulm_fill2, ulm_fill4 | 28, 35, 81 | 9 of each width fixed in the strap bay, the rest placed by filler_placement |

## Floorplan and routing

| Figure | Value |
| --- | --- |
| Die | 51.84 um by 55.44 um |
| Core | 46.08 um by 45.36 um, 9 rows of 96 sites |
| Utilisation of the core by logic cells | 0.499 |
| Wirelength | 953.0 um (Metal1 116.2, Metal2 487.2, Metal3 346.7, Metal4 2.9) |
| Clock net | 143.4 um of wire, 16.4 fF of wire capacitance |
| Detailed routing violations | 0 |
| Flow time | 29.5 s wall for OpenROAD and KLayout together, one thread |

OpenROAD runs flow/block.tcl on ulm_site rows. Metal1 and Metal2 tracks lie at x = 0.24 + 0.48 k and y = 0.42 k, so every pin landing of our cells sits on a Metal2 track (review row S3). The in-cell Metal2 stubs off the 0.48 um grid did not keep the router from a clean result (review row S2), and the cells stay as drawn.

Two things in the flow are not what the plan expected. A Metal2 strap across a dynamic cell or the flip-flop would short to its in-cell Metal2, so one VDD and one VSS strap run over a bay of ulm_fill1, ulm_fill2 and ulm_fill4 fixed in every row near the core centre, and the straps carry the VDD and VSS pins. Pin A0 of ulm_andp4_x1 and ulm_orp8_x1 has no Via1 landing that clears the Metal2 stub beside it (review row S9, 13 pins in f10). The router therefore reaches Metal1 pins on Metal1 (detailed_route -via_access_layer Cont), and the kit's DRC deck passes the result in `signoff run` (check routed).

## Truth table

Icarus runs all 1024 input vectors through the routed netlist final.v with our Verilog models and their specify delays, at a 20 ns clock period, and compares Y with F two rising edges later. All 1024 vectors match. tests/test_block_fault.py drops minterm 780 from a copy of blocks/f10.toml, and Icarus then fails on vector 780.

## Clock period

OpenSTA reads the routed netlist, the parasitics of OpenRCX and our Liberty file, propagates the clock through ulm_clkbuf_x8 from a 0.1 ns edge at CLK, and bisects the period to the shortest one with no negative setup slack and no pulse width violation. The worst path runs from the falling edge of the P-block and_1 (B&C) into the N-block or_0, a half-cycle path.

The ngspice check simulates one extracted path through the block on that P-block: an input register, and_1, or_0, ulm_nor2_x1 and the output register, with the clock from ulm_clkbuf_x8, each net loaded with its routed wire capacitance and the Liberty capacitance of every pin that the path leaves out. Its period is the shortest at which the path works and every dynamic input has passed half the supply toward its new value when its block's clock pin crosses half the supply, which is the check that OpenSTA makes with the setup of zero that the Liberty files give the dynamic cells.

| Corner | OpenSTA (ns) | ngspice, inputs past half the supply (ns) | Difference | ngspice, inputs within 10% of the rail (ns) | ngspice, path still working (ns) |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt_1p20V_25C | 0.710 | 0.713 | 0.4% | 0.779 | 0.551 |
| ss_1p08V_125C | 1.188 | 1.205 | 1.4% | 1.318 | 0.928 |

OpenSTA agrees with ngspice within 1.4%, inside the 10% that spec row f10_period_error allows. The path keeps working down to periods 22% below the OpenSTA figure at both corners, because an N-block tolerates an input that is still falling as it opens. An input that must lie within 10% of its rail when its block opens needs 10% to 11% more than OpenSTA gives. The pipeline runs at 10 MHz, so every figure here leaves a margin of more than 80 times.
