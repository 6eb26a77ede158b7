# Dynamic cells

The two dynamic cells are the N-block OR ulm_orp8_x1 and the P-block AND ulm_andp4_x1 of the pipeline-structured gate array paper (A Gate Array Architecture For Pipeline Structures, Sections 2 and 3), built from sg13_lv devices at 1.2 V. Every device is 0.30 um wide with L = 0.13 um, except the output PMOS at 0.42 um. At the 10 MHz clock that the plan takes for the sensor node every delay is far inside the 50 ns half period, so the widths are the least that work (cdl/ulm_orp8_x1.md and cdl/ulm_andp4_x1.md give the sweeps).

## N-block

| Node | Set by | Phase |
| --- | --- | --- |
| x | MP0 precharges it high | CLK = 0 |
| x | MN0 to MN7 (A0 to A7) to foot, MN8 (CLK) from foot to VSS | CLK = 1, x falls when any input is 1 |
| l | MP1 (gate x) pulls up, MN10 (CLK) and MN9 (gate x) in series pull down to foot | set while CLK = 1, held while CLK = 0 |
| lb, Y | two static inverters from l | both phases |

Y = A0 | ... | A7 appears after the rising edge and is held while CLK = 0. The node l never leaves the cell, so no routed net floats.

The latch pull-down returns to foot instead of VSS. This is our form of the paper's M3, which delays the falling edge of l until x has settled. At the rising edge MN8 discharges foot and x together, and the pull-down of l has almost no drive until x has fallen and turned MN9 off. With the pull-down on VSS, l collapsed to about 0.1 V and Y glitched fully at the start of an evaluation that keeps Y high (schematic, 300 ps clock edge). MN10 sits next to l, so while CLK = 0 it cuts l off from foot, which an input rising in precharge charges.

## P-block

The dual. MP0 (CLK) is a header from VDD to head, MP1 to MP4 (A0 to A3) pull x up from head while CLK = 0, and MN0 (CLK) pre-discharges x while CLK = 1, so x = NAND during evaluation. The P-latch sets l = AND while CLK = 0 and holds it while CLK = 1, with MN1 (gate x) pulling down and MP6 (CLK) and MP5 (gate x) in series pulling up from head instead of VDD. MP6 sits next to l, the dual of MN10. A held 0 on l therefore cannot rise at the falling edge while x is still charging (design review, row C5).

## Timing model

Each cell is modelled as a register on its opening edge, the rising edge for the N-block and the falling edge for the P-block, both in Verilog and in Liberty. Liberty adds a hold check against the closing edge for the discharging move of each input, so that a late clock on the receiving block shows as a hold violation (design review, row D1). doc/characterisation.md gives how each figure is measured. Inputs may move only while the block precharges. signoff logic runs each cell with precharge = "!CLK" or "CLK" on our own vectors, which move the inputs only in that phase and make each input active alone once and then all together, at tt and ss.

## Benches

The benches run the extracted cells at 10 MHz with clock ramps of 380 ps, a little slower than the CLK max_transition of a 375 ps ramp (300 ps from 10% to 90%, reports/clk_max_transition.md), each input driven by an ideal 100 ps edge, the N-block loaded by two P-block inputs and 2 fF and the P-block by three N-block inputs and 2 fF. Every limit is a share of VDD.

| Row | Case | Limit |
| --- | --- | --- |
| orp8_none, orp8_one, orp8_all, orp8_back | Y at the end of evaluation with no input, one input, all inputs, and none again | within 10% of the right rail |
| orp8_hold0 | Y held low through precharge while A0 rises 2 ns before the edge onto a low foot | at most 0.1 |
| orp8_hold1 | Y held high through precharge while the inputs fall | at least 0.9 |
| orp8_dip, orp8_dip_latch | Y and l held high over the start of evaluation | Y at least 0.9, l at least 0.6 |
| andp4_none, andp4_one, andp4_all, andp4_back | the dual cases, no input active meaning all inputs high | within 10% of the right rail |
| andp4_hold1 | Y held high through pre-discharge while A0 falls 2 ns before the edge onto a high head | at least 0.9 |
| andp4_hold0 | Y held low through pre-discharge while the inputs rise | at most 0.1 |
| andp4_rise, andp4_rise_latch | Y and l held low over the falling edge | Y at most 0.1, l at most 0.4 |

All rows run at tt and ss in signoff/ulm.toml. The dip and rise rows also run at ff, 1.32 V, -40 C and 125 C in signoff/ulm_corners.toml. The sizing notes used ramps of 300 ps, before the limit was stated.

## Departures from the plan

| Item | Plan | Built | Reason |
| --- | --- | --- | --- |
| N-latch pull-down | MN (gate x) and MN (CLK) in series from l to VSS, plus the paper's M3 | MN10 (CLK) and MN9 (gate x) in series from l to foot | the return to foot is the delay that M3 asks for, with no extra device |
| P-latch pull-up | MP (gate x) and MP (CLK) in series from VDD to l, dual of M3 or a sized inverter | MP6 (CLK) and MP5 (gate x) in series from head to l | the same delay for the held 0, with no extra device |
| Logic vectors | signoff's own input sequences under precharge | our vectors | signoff's sequences never gave the register model two known output levels |
