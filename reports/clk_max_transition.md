# CLK max_transition of ulm_tspc_dff_x1

A chain of ulm_tspc_dff_x1 stops shifting correctly when its clock edges are slow, and the fast corner is the worst (design review, finding 8). The tt and ss Liberty files never see this, so the limit is found here at ff, 1.32 V, at -40 C and 125 C, and stated once. The stated limit is a CLK transition of 300 ps from 10% to 90% of VDD, which is a full linear ramp of 375 ps.

## Chain

Eight stages of the extracted cell are connected D to Q, and a ninth stage only loads the last Q, so each Q carries the D pin of one cell and nothing else. This is the least load a register in a chain can see, and it gives the fastest Q. An ideal source writes the pattern 0110 1001 twice into the first D, each bit 5 ns before the rising edge that takes it. All nine CLK pins are driven from one ideal source with full linear ramps at 50 MHz. Stage k must hold the bit taken k - 1 edges earlier, and it is sampled 1 ns before the end of every clock phase from the edge at which it first holds a bit of the pattern, 200 samples in all. A sample is wrong when Q is more than half of VDD away from the expected rail. The level error is the largest distance of Q from its expected rail over all samples, as a share of VDD.

The netlist is the one that `signoff extract signoff/ulm.toml ulm_tspc_dff_x1` writes from the CP-SAT layout, which `signoff sim` extracts for each run. The time step is held at 20 ps. In early schematic chain runs, which were not kept, steps of up to 1 ns let ngspice step over the race at the clock edge and report wrong bits on a chain that shifts correctly at a 20 ps step.

## Sweep

Each sweep deck holds one chain for every ramp, all in a single transient run. benches/flop/chains.py writes the three sweep decks from their lists of ramps, and each deck's first line gives its command. Ramps are full linear ramps, and 10% to 90% is 0.8 of the ramp.

| Ramp (ps) | 10% to 90% (ps) | Wrong bits, -40 C | Level error, -40 C | Wrong bits, 125 C | Level error, 125 C |
| ---: | ---: | ---: | ---: | ---: | ---: |
| 250 | 200 | 0 | 0.000001 | 0 | 0.000015 |
| 375 | 300 | 0 | 0.000001 | 0 | 0.000015 |
| 500 | 400 | 0 | 0.000001 | 0 | 0.000077 |
| 525 | 420 | | | 0 | 0.00022 |
| 550 | 440 | | | 0 | 0.0081 |
| 575 | 460 | | | 12 | 1 |
| 600 | 480 | | | 18 | 1 |
| 625 | 500 | 0 | 0.000001 | 36 | 1 |
| 750 | 600 | 0 | 0.000001 | 62 | 1 |
| 875 | 700 | 0 | 0.000001 | 69 | 1 |
| 1000 | 800 | 0 | 0.000010 | 80 | 1 |
| 1100 | 880 | 26 | 1 | | |
| 1200 | 960 | 44 | 1 | | |
| 1300 | 1040 | 58 | 1 | | |
| 1400 | 1120 | 62 | 1 | | |
| 1500 | 1200 | 62 | 1 | 84 | 1 |
| 2000 | 1600 | 84 | 1 | 90 | 1 |
| 3000 | 2400 | 84 | 1 | 91 | 1 |

The wrong bits at 125 C with a 625 ps ramp are hold failures. In a copy of the bench at ff and 125 C with a 625 ps ramp, which prints each wrong sample and was not kept, all 36 wrong samples are a stage that should take a 0 while its D, the Q of the stage before, rises to 1 on the same edge. The new 1 then passes two stages in one cycle. This fits the circuit, where MN0 has no clock device and pulls x1 down on a rising D at any time, so x1 can fall before a slowly opening MN2 has discharged x2. The node waveforms of a failing stage were not traced.

The slowest edge at which the chain still shifts correctly is a 550 ps ramp (440 ps from 10% to 90%) at 125 C and a 1 ns ramp (800 ps) at -40 C, so 125 C sets the limit. Failure is abrupt. At 125 C the level error rises from 0.008 to a whole VDD between 550 and 575 ps. We state a limit of 300 ps from 10% to 90% (375 ps ramp), which leaves a factor of 1.47 to the slowest passing edge at 125 C.

## Bench in every CI run

benches/flop/chain_extracted.sp is the same chain with one clock of exactly the stated limit (ramp = 375 ps). It prints wrong_bits and level_error, and signoff/ulm_corners.toml holds it to two rows at both fast corners.

| Row | Figure | Limit | ff, -40 C | ff, 125 C |
| --- | --- | --- | ---: | ---: |
| chain_shift | chain.wrong_bits | at most 0 | 0 | 0 |
| chain_level | chain.level_error | at most 0.1 of VDD | 0.0000010 | 0.000015 |

The same bench fails well above the limit. Clocked with a 1 ns ramp (2.7 times the limit) it still passes at -40 C but loses 80 bits at 125 C, and with a 1.5 ns ramp (4 times) it loses 62 and 84 bits.

| Ramp | Wrong bits, -40 C | Level error, -40 C | Wrong bits, 125 C | Level error, 125 C |
| --- | ---: | ---: | ---: | ---: |
| 1 ns | 0 | 0.00003 | 80 | 1 |
| 1.5 ns | 62 | 1 | 84 | 1 |

## Limits of this result

The chain is driven by an ideal clock with linear edges, not through ulm_clkbuf_x8, which does not exist yet. A real buffer's edge is not linear, so its 10% to 90% transition must stay below the limit with margin. The chain runs at 50 MHz to keep the bench at about one minute a corner, so the hold of the dynamic nodes over a 50 ns half period is not part of it. That hold is checked at ss and 125 C in the sizing benches (cdl/ulm_tspc_dff_x1.md). Liberty does not exist yet, so the limit is not yet written into it.

## Runs

All runs were made on 2026-12-20 on the current CP-SAT layout of ulm_tspc_dff_x1 (all devices 0.30 um).

| Figures | Command |
| --- | --- |
| Sweep, ramps 250 ps to 3 ns | `signoff sim signoff/ulm_design.toml chain_sweep --corner ff_1p32V_m40C` and `--corner ff_1p32V_125C` (benches/flop/chain_sweep.sp), ngspice 45 |
| Sweep next to the failing ramp | `signoff sim signoff/ulm_design.toml chain_fine_m40C --corner ff_1p32V_m40C` and `signoff sim signoff/ulm_design.toml chain_fine_125C --corner ff_1p32V_125C` (benches/flop/chain_fine_m40C.sp and chain_fine_125C.sp) |
| Rows at the limit | `signoff run signoff/ulm_corners.toml --only spec -j 2` (6 of 6 rows passed) |
| Bench above the limit | `signoff sim signoff/ulm_corners.toml chain --at ramp=1n,1.5n --out build/signoff/chain_slow -j 2` |
