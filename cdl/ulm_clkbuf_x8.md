# ulm_clkbuf_x8 sizing

ulm_clkbuf_x8 is two inverters in series. The first has a 0.75 um sg13_lv_nmos and a 1.35 um sg13_lv_pmos, and the second a 3.00 um NMOS and a 6.00 um PMOS, all with L = 0.13 um. Synthesis folds the second stage into two NMOS fingers and four PMOS fingers of 1.50 um, and the cell is 9 sites wide. The buffer exists to drive the clock net of block f10, so it was sized on that net and not on a fan-out of its own kind.

## Bench

The f10 clock net holds 24 CLK pins, those of 11 ulm_tspc_dff_x1, 11 ulm_andp4_x1 and 2 ulm_orp8_x1, and about 300 um of wire. The bench lays the wire out as an H of four 75 um branches from the buffer, each in three sections of 25 um at 2.486 ohm/um and 0.1448 fF/um, the kit's clock wire figures for OpenROAD. Two CLK pins sit at the end of every section. The loads are the netlists of `signoff extract`, with every P-block evaluating true and one input of every N-block active, so that each dynamic node switches in every cycle and the CLK pins draw their largest charge. The input edge is a 100 ps ramp and the clock period 4 ns.

Transitions are taken from 20% to 80% of the supply, the thresholds of the Liberty files, at the end of each branch, and the slowest is kept. Delays run from the buffer input at half the supply to the end of the branch with the two N-blocks. The energy is that drawn from the buffer's own supply in one cycle, so it contains the C V2 of the whole net. The CLK pins allow 225 ps from 20% to 80% (reports/clk_max_transition.md).

## Choice of widths

The second stage was swept at NMOS widths of 2.4, 3.0 and 3.6 um with a PMOS of 1.6 or 2.0 times that, and the first stage at a quarter of the second stage's NMOS with a PMOS 1.4 or 1.8 times its NMOS. The buffer is schematic and the loads are extracted (benches/clock/clkbuf_sweep.sp). The 3.6 um rows are in the deck's output and are left out of the table, because they cost more and gain nothing that is needed.

| First stage N/P (um) | Second stage N/P (um) | Rise transition ss (ps) | Fall transition ss (ps) | Rise delay tt (ps) | Fall delay tt (ps) | Energy tt (fJ) | Energy ss (fJ) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 0.60/0.84 | 2.40/3.84 | 259.9 | 185.7 | 191.4 | 191.8 | 215.8 | 172.6 |
| 0.60/1.08 | 2.40/3.84 | 259.9 | 180.2 | 192.7 | 175.1 | 216.2 | 172.9 |
| 0.60/0.84 | 2.40/4.80 | 212.7 | 189.9 | 178.1 | 203.5 | 219.9 | 175.8 |
| 0.60/1.08 | 2.40/4.80 | 212.7 | 183.5 | 179.5 | 184.6 | 220.3 | 176.2 |
| 0.75/1.05 | 3.00/4.80 | 210.9 | 151.9 | 171.3 | 175.9 | 223.6 | 178.8 |
| 0.75/1.35 | 3.00/4.80 | 210.9 | 145.9 | 172.5 | 159.5 | 224.1 | 179.3 |
| 0.75/1.05 | 3.00/6.00 | 173.8 | 156.3 | 161.6 | 187.4 | 228.7 | 182.8 |
| 0.75/1.35 | 3.00/6.00 | 173.9 | 149.4 | 162.9 | 168.8 | 229.2 | 183.3 |

The energy moves by only 6% over the whole sweep, because the C V2 of the net is nearly all of it. The smallest buffer, whose second-stage NMOS is eight times that of ulm_inv_x1, misses the 225 ps limit at ss on the rising edge. The buffers at a 2.4 or 3.0 um second stage and a 4.80 um PMOS meet it by 5% to 6% only, and 300 um is an estimate made before f10 is routed. We therefore chose the 3.00/6.00 um second stage, which leaves 23% of margin at ss for 4% more energy than the least that meets the limit. A first-stage PMOS of 1.8 times its NMOS brings the rise and fall delays within 4% of each other at tt, against 15% at 1.4. The input capacitance stays below that of one ulm_andp4_x1 CLK pin.

## Results

The rows below come from the same bench with the laid-out buffer, benches/clock/clkbuf_f10.sp, which `signoff run` carries as the clkbuf bench with three spec rows. All figures are extracted.

| Corner | Rise transition (ps) | Fall transition (ps) | Rise delay (ps) | Fall delay (ps) | Rise against fall delay | Energy per cycle (fJ) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt, 1.20 V, 25 C | 109.3 | 97.5 | 150.3 | 158.9 | 5.6% | 221.8 |
| ss, 1.08 V, 125 C | 163.2 | 154.9 | 223.5 | 237.0 | 5.8% | 177.9 |

Both corners meet the 225 ps transition limit, by 51% at tt and 27% at ss, and the rise and fall delays lie within 10% of each other at tt as required. sg13g2_buf_8 has a 2.22/3.36 um first stage and a 5.92/8.96 um second stage, so its input capacitance is more than twice ours. reports/synth.md sets the two side by side at a common load.

## Runs

The sweep rows come from ngspice 45 runs of 2026-12-20 of one deck per corner. benches/clock/clkbuf_sweep.sp replaces them and gave the same figures on the same day (reports/benches.md) with `signoff sim signoff/ulm_design.toml clkbuf_sweep --corner tt_1p20V_25C,ss_1p08V_125C`, which extracts the loads from the CP-SAT layouts. It names the figures of each size with its place in the sweep (dr_s5). The result rows come from `signoff sim signoff/ulm.toml clkbuf --corner tt_1p20V_25C` and `--corner ss_1p08V_125C` of the same day.
