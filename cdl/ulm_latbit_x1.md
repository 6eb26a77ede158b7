# ulm_latbit_x1 sizing

ulm_latbit_x1 is one bit of the 8x8 latch array, a static latch that is written while WE = 1 and a three-state driver that puts the stored bit on the read bitline RBL while RE = 1. MP0 and MN0 make web from WE. While WE = 1 the transmission gate MN1 and MP1 connects D to q, and the clocked feedback inverter (MP3, MP4, MN4, MN3) is off, because MP4 is gated by WE and MN4 by web, so the write driver never fights the latch. MP2 and MN2 make qb from q. When WE falls, MP4 and MN4 close the loop from qb back to q, and the bit is held statically for as long as the supply is on. MP5 and MN5 make reb from RE. The read driver is a stacked three-state inverter on qb, with MP6 and MN6 gated by qb on the rail side and MP7 (reb) and MN7 (RE) next to RBL, so RBL = q while RE = 1 and RBL floats while RE = 0. The cell has 16 devices, all sg13_lv with L = 0.13 um and a single finger, at W = 0.30 um except MP6 at 0.60 um.

In the array a word is a row of eight bits that share WE and RE, and a column of eight bits shares D, the write line, and RBL. Exactly one bit on each RBL drives it in both clock phases, so a read is static, and a rising-edge ulm_tspc_dff_x1 at the row 0 end of the column captures RBL at the next rising edge. The array runs at 10 MHz.

| Device | Role | W (um) | Reason |
| --- | --- | --- | --- |
| MP0, MN0 | web inverter | 0.30, 0.30 | Wider devices add WE charge in every write (0.7 fJ at 0.42 um). |
| MN1, MP1 | write transmission gate | 0.30, 0.30 | The least widths write in a WE pulse of 0.19 ns at ss. Wider devices add WE and D charge to a write (0.5 fJ for MN1 at 0.42 um). |
| MP2, MN2 | qb inverter | 0.30, 0.30 | qb only drives gates inside the cell, and each step adds 0.3 fJ to a write. |
| MP3, MP4, MN4, MN3 | clocked feedback inverter | 0.30 | It never fights a write, so it needs no strength, and it holds q within 2 mV of its rail at ff. Each step adds 0.3 fJ to 0.4 fJ to a write. |
| MP5, MN5 | reb inverter | 0.30, 0.30 | Each step adds about 0.5 fJ to every read, and a wider MP5 delays RBL. |
| MP6 | read pull-up on the rail side, gated by qb | 0.60 | Sets the RBL rise to 475 ps at ss against the 0.5 ns limit. Its drain is inside the stack, so it adds no RBL load. |
| MP7 | read pull-up next to RBL, gated by reb | 0.30 | Its drain loads RBL in all eight bits of the column. At 0.42 um a read of a 1 costs 1.8 fJ more, and the rise gains only 57 ps. |
| MN7, MN6 | read pull-down | 0.30, 0.30 | RBL falls in 338 ps at ss. A wider MN7 loads RBL and slows its rise. |

## Requirements

RE comes from a register and moves about 1 ns after a rising clock edge, and the capture register samples RBL at the next rising edge, 100 ns later. RBL settles within 10% of its rail 0.85 ns after RE at ss, and the setup time of ulm_tspc_dff_x1 at ss is at most 0.41 ns (its Liberty table at a data slew of 0.5 ns), so the read leaves more than 97 ns of the cycle unused and delay sets no width. What binds is the slew at the D pin of the capture register. Its Liberty tables, like those of every cell, stop at the data max_transition of 0.5 ns of the characterisation grid (cells/char.toml), 20% to 80% of VDD. RBL must therefore rise and fall in at most 0.5 ns at ss with the full column load, from RE and from D through an open latch. The falling edge passes through MN7 and MN6 and meets this at the least widths. The rising edge passes through MP7 and MP6 and takes 630 ps with both at 0.30 um.

The other requirements set no width. A write must take a new value of either sense from a ulm_inv_x1 write driver and keep it after WE falls, and a held bit must stay within 10% of VDD of its rail at ff while its column is read, by itself or by another bit that drives RBL the other way, and while D toggles with WE = 0.

## RBL load

The load that a bit drives is the column wire, the D pin of the capture register and the read pins of the seven other bits, whose drivers are off. The figures come from the read bench, where each part is swung by an ideal 1 ns ramp and its charge is divided by VDD.

| Part | tt (fF) | ss (fF) | Source |
| --- | --- | --- | --- |
| Metal2 column wire, 8 rows of 5.04 um | 6.82 | 6.82 | 0.169121 fF/um, the kit's fitted Metal2 value (see below) |
| D pin of ulm_tspc_dff_x1 in schematic, CLK = 1 | 0.97 | 0.91 | as when RBL moves, 1 ns after a rising edge |
| Layout share of that D pin | 1.00 | 1.00 | CREG in every bench (see below) |
| Seven bits with RE = 0 | 3.65 | 3.84 | 0.522 fF and 0.549 fF each, whether the bit holds 0 or 1 (schematic) |
| Total | 12.44 | 12.57 | |

The Metal2 capacitance is the value that the kit gives OpenROAD for parasitic estimates, `dict set ::env(LAYERS_RC) "*" Metal2 cap 1.69121E-04` (pF/um, an RC fit to extracted wires) in $PDK_ROOT/libs.tech/librelane/config.tcl. The same file gives 2.53519E-03 kOhm/um, 102 Ohm for the column, which the benches include as eight segments and which adds less than 1 ps. The kit's technology LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef) gives 0.093 fF/um for a 0.20 um Metal2 wire from its area and edge terms alone, without neighbours. We use the larger fit, because a column in the array runs next to other columns.

The schematic D pin of the register is 0.91 fF with CLK = 1 and 1.13 fF with CLK = 0 at ss (0.97 fF and 1.19 fF at tt). Its Liberty capacitance, which comes from the extracted layout, is 1.94 fF at tt and 1.90 fF at ss, so every bench adds 1.0 fF (CREG) at the register for the layout share. The read pins of the seven other bits are schematic, because ulm_latbit_x1 has no extracted layout at these widths yet. The driver-off capacitance of the RBL pin is 0.522 fF at tt and 0.549 fF at ss in schematic (design review, row N8).

For Liberty and the energy bench, the RBL load of one bit is 12.6 fF, namely 6.82 fF of wire, 1.94 fF for the register (its tt Liberty figure) and 3.84 fF for seven bits with their drivers off (the ss figure, 0.19 fF above tt). The driving bit's own drain capacitance is inside the cell and not part of this figure. Each 0.1 fF more per pin adds 0.7 fF to the load and about 25 ps to the RBL rise at ss. The extracted read pin is 1.223 fF at tt and 1.261 fF at ss (the memory Liberty files), more than twice the schematic pin, so the column with extracted pins is 17.55 fF at ss, and the ss Liberty of the extracted cell gives a rising RBL edge of 0.662 ns there against the limit of 0.5 ns. The falling edge is 0.457 ns by the same reading. The widths above therefore miss the requirement once extracted (design review, row L1, and signoff/pending). The driver is resized on the extracted column, or the column is buffered before the capture register, with the latch array, whose routed column gives the real load.

## Benches

Every bench is a column of the array at the schematic level. The cell under test sits in row 7, at the far end of the Metal2 column from the capture register in row 0. WE and RE of a word come from ulm_inv_x1 drivers fed by ideal 20 ps edges, and each driver carries the pin under test, three more bits of the word and 2 fF, the FO4 load of our other benches (182 ps from 20% to 80% on RE at ss). D is the column write line, driven by ulm_inv_x1 and loaded by the D pins of all eight bits and 6.82 fF of wire. Events move 1 ns after a rising edge of the 10 MHz clock, as from a register. The models are the kit's PSP models with their default junction areas, and there are no layout parasitics other than the column wire and the 1.0 fF at the register.

| Deck | What it does |
| --- | --- |
| benches/sizing/latbit_read.sp | The cell under test and a neighbour in row 0, which holds the other value, take turns to read, so RBL rises and falls from RE. The cell is then written through while it is read, so RBL follows D through the open latch in both senses. Rows 1 to 6 hold 0 in a first run and 1 in a second. The capture register must take the right value at seven edges (errors_q0, errors_q1). The deck also measures the RBL load by parts. |
| benches/sizing/latbit_write.sp | WE pulses of a given width at the driver input write 1 over 0 and 0 over 1, each after a long write of the other value, with the other seven rows holding 0 or 1. q is checked 13 ns and 14.5 ns after each pulse, long after WE has fallen. The width runs from 100 ps to 1 ns. |
| benches/sizing/latbit_hold.sp | The cell holds 1 and then 0. In each half it is read for 10 ns and left for 10 ns ten times, while the neighbour drives RBL the other way in between, and then it is read for 190 ns while D toggles every 10 ns. q must stay within 10% of VDD of its rail (errors). |
| benches/sizing/latbit_energy.sp | Eleven 10 MHz cycles on the cell under its own supply: idle, read of a 1 (start, held, end), write of 0, idle, D toggling, read of a 0 (start, end), write of 1, write of the same 1. The stored bit and the captured RBL are checked at the end of every cycle (errors). |
| benches/sizing/latbit_sweep.sp | The energy bench with a copy of the cell whose widths are parameters, one width raised at a time, each figure named with its variant (e_read1_mp6_60). |

The energy of a cycle is the charge drawn from the cell's supply over the 100 ns cycle plus the charge that each input source (RE, WE and D) delivers while it rises or stays high, each times VDD. Charging RBL is paid from the supply of the bit that drives it, so a read that raises RBL costs the load, and the neighbour pays for the other edge. Leakage is the supply current of the cell at the end of an idle cycle of this transient, in the mean of a stored 0 and 1, with the drivers and neighbours of the column attached. It is no operating point of the cell alone, whose leakage is that of the Liberty files (91.9 pW at tt, 68.6 to 128.0 pW a state, about 77 pA) and of the energy bench. The ss column of the energy table is at the supply of the Liberty corner, 1.08 V, while the library's energy report runs every corner at 1.2 V.

## Choice of widths

Starting from every device at 0.30 um, one width at a time was raised to 0.42 and 0.60 um, MP6 and MP7 also to 0.84 um and MP6 to 0.48, 0.54 and 0.72 um as well, in the sweep bench at tt and ss. The table gives the energies at tt and the RBL edges at ss. A read of a 1 is the cycle in which the cell starts to drive RBL high plus the cycle in which its read ends, a read of a 0 the same with RBL falling, and the write figure is the mean of a write of 0 and a write of 1.

| Device | W (um) | Read of a 1 (fJ) | Read of a 0 (fJ) | Write (fJ) | Write of the stored 1 (fJ) | RE to RBL rising at ss (ps) | RBL rise at ss (ps) | RBL fall at ss (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| all at 0.30 um |  | 23.10 | 3.73 | 9.31 | 4.23 | 546 | 630 | 342 |
| MP0 | 0.42 | 23.12 | 3.73 | 9.99 | 4.68 | 546 | 630 | 342 |
| MP0 | 0.60 | 23.12 | 3.73 | 11.12 | 5.48 | 543 | 630 | 341 |
| MN0 | 0.42 | 23.11 | 3.73 | 9.97 | 4.79 | 546 | 630 | 342 |
| MN0 | 0.60 | 23.12 | 3.73 | 11.10 | 5.73 | 546 | 630 | 342 |
| MN1 | 0.42 | 23.12 | 3.73 | 9.84 | 4.43 | 546 | 630 | 342 |
| MN1 | 0.60 | 23.12 | 3.73 | 10.67 | 4.78 | 546 | 630 | 342 |
| MP1 | 0.42 | 23.08 | 3.73 | 9.53 | 4.44 | 546 | 630 | 342 |
| MP1 | 0.60 | 23.07 | 3.73 | 9.94 | 4.78 | 546 | 630 | 342 |
| MP2 | 0.42 | 23.12 | 3.74 | 9.65 | 4.23 | 546 | 630 | 342 |
| MP2 | 0.60 | 23.13 | 3.74 | 10.19 | 4.23 | 546 | 630 | 341 |
| MN2 | 0.42 | 23.09 | 3.73 | 9.68 | 4.23 | 546 | 630 | 342 |
| MN2 | 0.60 | 23.09 | 3.73 | 10.32 | 4.23 | 546 | 630 | 342 |
| MP3 | 0.42 | 22.92 | 3.78 | 9.60 | 4.23 | 546 | 630 | 342 |
| MP3 | 0.60 | 23.13 | 3.74 | 10.02 | 4.23 | 546 | 630 | 342 |
| MP4 | 0.42 | 23.11 | 3.73 | 9.74 | 4.46 | 546 | 630 | 342 |
| MP4 | 0.60 | 23.12 | 3.73 | 10.44 | 4.83 | 546 | 630 | 342 |
| MN4 | 0.42 | 23.12 | 3.73 | 9.83 | 4.37 | 546 | 630 | 342 |
| MN4 | 0.60 | 23.12 | 3.73 | 10.59 | 4.59 | 539 | 631 | 339 |
| MN3 | 0.42 | 23.11 | 3.73 | 9.65 | 4.24 | 546 | 630 | 342 |
| MN3 | 0.60 | 23.12 | 3.73 | 10.16 | 4.26 | 546 | 630 | 342 |
| MP5 | 0.42 | 23.62 | 4.16 | 9.31 | 4.23 | 568 | 629 | 343 |
| MP5 | 0.60 | 24.42 | 4.91 | 9.31 | 4.23 | 583 | 632 | 347 |
| MN5 | 0.42 | 23.75 | 4.20 | 9.31 | 4.23 | 544 | 628 | 343 |
| MN5 | 0.60 | 24.71 | 5.02 | 9.31 | 4.23 | 543 | 626 | 347 |
| MP6 | 0.42 | 23.16 | 3.83 | 9.54 | 4.23 | 482 | 545 | 343 |
| MP6 | 0.48 | 23.19 | 3.88 | 9.66 | 4.23 | 463 | 518 | 344 |
| MP6 | 0.54 | 23.20 | 3.93 | 9.78 | 4.23 | 447 | 494 | 344 |
| MP6 | 0.60 | 23.22 | 3.98 | 9.89 | 4.23 | 435 | 476 | 345 |
| MP6 | 0.72 | 23.24 | 4.08 | 10.13 | 4.23 | 415 | 453 | 346 |
| MP6 | 0.84 | 23.26 | 4.18 | 10.36 | 4.23 | 402 | 435 | 348 |
| MP7 | 0.42 | 24.86 | 3.99 | 9.31 | 4.23 | 506 | 573 | 362 |
| MP7 | 0.60 | 27.29 | 4.04 | 9.31 | 4.23 | 492 | 545 | 387 |
| MP7 | 0.84 | 30.41 | 4.20 | 9.31 | 4.23 | 501 | 546 | 426 |
| MN7 | 0.42 | 24.57 | 4.07 | 9.31 | 4.23 | 588 | 677 | 319 |
| MN7 | 0.60 | 26.81 | 4.63 | 9.30 | 4.23 | 652 | 745 | 313 |
| MN6 | 0.42 | 23.23 | 3.73 | 9.56 | 4.23 | 550 | 632 | 302 |
| MN6 | 0.60 | 23.43 | 3.74 | 9.94 | 4.23 | 555 | 636 | 271 |

Only MP6 and MP7 speed up the rising RBL edge, and MP6 does it at the least cost. MP7 is next to RBL, so its drain is part of the load in all eight bits of a column. A read of a 1 costs 1.8 fJ more at 0.42 um and 4.2 fJ more at 0.60 um, and the edge stops improving at 0.60 um because the load grows with the device. MP6 adds gate charge on qb, which moves only in a write, and its drain is inside the stack. The least MP6 on the 0.06 um grid that meets 0.5 ns is 0.54 um (494 ps at ss). One grid step of margin gives 0.60 um (476 ps), which costs 0.58 fJ per write, 0.25 fJ per read of a 0 and 0.12 fJ per read of a 1 over the cell at 0.30 um, and 0.11 fJ per write over 0.54 um. The margin covers about 0.7 fF of layout capacitance on RBL that the schematic leaves out. An MP6 of 0.84 um would reach 435 ps. Every other width only adds energy, and a wider MN7 even slows the rising edge, while a wider MP5 delays it. Nothing in the sweep fails a check of the stored bit or of the captured RBL at tt or ss.

The sweep uses a time step limit of 100 ps to finish 38 variants in about an hour per corner. For the chosen cell it gives 23.22, 3.98 and 9.89 fJ, where the energy bench with its 20 ps limit gives 23.41, 4.47 and 10.11 fJ (below). It therefore ranks the variants, but its smaller figures read up to 11% low, and its idle energy and leakage are left out here, because they read up to 33% low. The RBL edges of the chosen cell agree with the read bench within 2 ps for the rise and 7 ps for the fall.

## Results

### Read

| Figure | ss, RBL rising | ss, RBL falling | tt, RBL rising | tt, RBL falling |
| --- | --- | --- | --- | --- |
| RE to RBL, 50% to 50% | 440 ps | 335 ps | 267 ps | 200 ps |
| RE to RBL within 10% of its rail | 848 ps | 602 ps | 526 ps | 358 ps |
| RBL edge, 20% to 80% (limit 0.5 ns) | 475 ps | 338 ps | 296 ps | 200 ps |
| RBL edge, 10% to 90% | 686 ps | 489 ps | 429 ps | 292 ps |
| D to RBL through the open latch, 50% to 50% | 610 ps | 517 ps | 368 ps | 301 ps |
| RBL edge from D, 20% to 80% | 476 ps | 329 ps | 297 ps | 192 ps |

RBL is taken at the register end of the column. The stored values of the six quiet rows move no figure by more than 0.1 ps, and the capture register takes the right value at all seven edges of both runs at both corners. The RE pin rises in 182 ps at ss and 119 ps at tt, and D in 244 ps and 155 ps (20% to 80%).

### Write

| Pulse at the driver input (ps) | WE pulse at the pin, 50% to 50% (ps) | Write of 1 over 0 at ss | Write of 0 over 1 at ss |
| --- | --- | --- | --- |
| 100 | 22 | lost | lost |
| 120 | 53 | lost | lost |
| 140 | 81 | lost | lost |
| 160 | 108 | lost | lost |
| 180 | 134 | lost | lost |
| 200 | 164 | written | lost |
| 205 | 172 | written | lost |
| 210 | 179 | written | lost |
| 215 | 187 | written | written |
| 220 | 194 | written | written |
| 240 | 222 | written | written |
| 260 | 249 | written | written |
| 280 | 275 | written | written |
| 300 | 299 | written | written |
| 400 | 405 | written | written |
| 600 | 606 | written | written |
| 1000 | 1006 | written | written |

The shortest WE pulse that writes both values at ss is 187 ps at the pin, from a 215 ps pulse at the driver input, and 179 ps fails to write 0. A write of 1 still succeeds at 164 ps and fails at 134 ps. WE rises in 183 ps and falls in 127 ps at the pin at ss (20% to 80%), and the array's word line drivers must give a WE pulse of at least 0.19 ns with edges no slower than these. At tt both values are written from a 128 ps pulse at the pin (140 ps at the driver input), and 98 ps fails to write 0, with WE edges of 121 ps and 80 ps.

### Hold at ff

| Disturbance | Stored bit | q from its rail, ff_1p32V_m40C | q from its rail, ff_1p32V_125C | qb from its rail, ff_1p32V_m40C | qb from its rail, ff_1p32V_125C |
| --- | --- | --- | --- | --- | --- |
| Reads, RBL driven the other way in between | 1 | 1.2 mV | 1.5 mV | 2.9 mV | 3.6 mV |
| D toggling every 10 ns while read | 1 | 1.3 mV | 1.8 mV | 2.4 mV | 2.9 mV |
| Reads, RBL driven the other way in between | 0 | 1.2 mV | 2.0 mV | 7.4 mV | 5.7 mV |
| D toggling every 10 ns while read | 0 | 1.1 mV | 1.8 mV | 5.3 mV | 5.6 mV |

The limit is 10% of VDD, 132 mV, and no check fails at either corner. RBL reaches both rails within 18 mV in the read windows, so the neighbour does drive it the other way. The read driver couples RBL into qb only through the overlap capacitance of two stacked devices, and D reaches q only through the off transmission gate, while the feedback inverter holds q statically.

### Energy

| Cycle | tt at 1.20 V (fJ) | ss at 1.08 V (fJ) |
| --- | --- | --- |
| Idle, holding 1 and holding 0 | 0.032, 0.028 | 0.059, 0.056 |
| Read starts, RBL rises (VDD + RE) | 21.42 | 17.46 |
| Read held, holding 1 | 0.038 | 0.092 |
| Read ends, holding 1 | 2.00 | 1.63 |
| Read starts, RBL falls (VDD + RE) | 3.33 | 2.67 |
| Read ends, holding 0 | 1.14 | 0.92 |
| Read of a 1, start and end | 23.41 | 19.09 |
| Read of a 0, start and end | 4.47 | 3.60 |
| Write of 0 over 1 (VDD + WE) | 9.61 | 7.62 |
| Write of 1 over 0 (VDD + WE + D) | 10.60 | 8.33 |
| Write, mean of the two | 10.11 | 7.97 |
| Write of the stored value 1 (VDD + WE + D) | 4.97 | 3.86 |
| D toggles, holding 0 (VDD + D) | 0.085 | 0.092 |
| RE share of a read start, WE share of a write, D share of a write of 1 | 2.33, 2.82, 4.42 | 1.77, 2.16, 3.54 |

| Figure | tt | ss |
| --- | --- | --- |
| Leakage, idle, mean of 0 and 1 | 175 pA | 441 pA |
| Leakage, reading a 1 | 292 pA | 818 pA |
| Stored bits and captured words wrong | 0 of 21 | 0 of 21 |

A read of a 1 costs five times a read of a 0, because the bit that raises RBL pays for the whole 12.6 fF of the column (18.1 fJ at 1.2 V). RBL is only charged when the bit read differs from the one read before. The D share of a write of 1 is q itself, charged from the write line through the transmission gate, and the current that MN4 and MN3 draw until web turns MN4 off. The idle cycles draw about 40% more than the leakage at their end, because the floating nodes of the read stack still settle.

## Checks by hand

- The column wire is 8 x 5.04 um x 0.169121 fF/um = 6.82 fF, and the ramp in the read bench gives 6.82 fF.
- In the read cycle whose RBL rises at ss the cell draws 14.83 fC, which is 13.7 fF at 1.08 V. The load by parts is 12.57 fF, and the driving bit's own drain (about 0.55 fF) and the overlap with the neighbour as it turns off make up the rest.
- The Liberty rise transition of ulm_inv_x1 at ss grows by 16.3 ps per fF of load (20% to 80%) for its 0.42 um PMOS, which is 22.8 ps/fF for 0.30 um and 11.4 ps/fF for 0.60 um. The stack of MP7 and MP6 then gives 34.2 ps/fF, and 451 ps with 13.2 fF (the load and the driving drain), against 475 ps simulated. The fall transition grows by 12.8 ps/fF for the 0.30 um NMOS, so the stack of MN7 and MN6 gives 25.6 ps/fF and 337 ps, against 338 ps. With every device at 0.30 um the rise becomes 602 ps by hand and 630 ps in the sweep.
- In the 1 ns writes of the write bench at ss, qb crosses half VDD 222 ps after WE in a write of 1 and 202 ps after WE in a write of 0. The least pulses, 134 ps to 164 ps and 179 ps to 187 ps, are somewhat shorter, because the gate still conducts while WE falls to the threshold of MN1 and web rises, and the loop finishes the flip once it closes. The two measures agree within 40%, and a factor of 2 in either would show.
- The read driver couples RBL into qb through the gate overlap of MP6 or MN6, about 0.1 fF against some 2.5 fF on qb, so even a full swing of dp or dn on a floating qb would move it by at most 50 mV. qb is driven by MP2 or MN2 and moves by 7.4 mV at most.

## Runs

Every simulated figure in this note comes from ngspice 45, with the cells from cdl/ (MP6 at 0.60 um), on a shared machine with at most two ngspice processes at a time, each on one thread. The extracted pin capacitances, the extracted rise transition and the cell leakage are read from the committed memory Liberty files.

| Command | Date | Figures |
| --- | --- | --- |
| `signoff sim signoff/ulm_design.toml latbit_read --schematic --corner ss_1p08V_125C` | 2026-12-21 | read at ss, RBL load |
| `signoff sim signoff/ulm_design.toml latbit_read --schematic --corner tt_1p20V_25C` | 2026-12-21 | read at tt, RBL load at tt |
| `signoff sim signoff/ulm_design.toml latbit_write --schematic --corner ss_1p08V_125C` | 2026-12-21 | write at ss |
| `signoff sim signoff/ulm_design.toml latbit_write --schematic --corner tt_1p20V_25C` | 2026-12-21 | write at tt |
| `signoff sim signoff/ulm_design.toml latbit_hold --schematic --corner ff_1p32V_m40C,ff_1p32V_125C` | 2026-12-20 | hold at ff |
| `signoff sim signoff/ulm_design.toml latbit_energy --schematic --corner tt_1p20V_25C,ss_1p08V_125C` | 2026-12-21 | energy and leakage |
| `signoff sim signoff/ulm_design.toml latbit_sweep --schematic --corner tt_1p20V_25C,ss_1p08V_125C` | 2026-12-21 | width sweep |

The read, hold and energy decks run with a time step limit of 20 ps, the sweep with 100 ps and the write bench with 5 ps. Nothing here was run on an extracted layout, and no Liberty or energy figure of the library was made from it.
