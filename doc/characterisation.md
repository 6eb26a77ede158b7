# Characterisation

`ulpmemtest char --corner tt --corner ss` measures every cell of cells/char.toml on the netlist that `signoff extract` writes (build/extracted/CELL.spice) and writes one Liberty file per corner into build/lib. Each corner runs in a process of its own, which loads the ngspice shared library once, on one thread, and keeps one circuit per cell. Sources and the load capacitor are changed with `alter` between runs, so a cell's models are read only once. The command then writes the Verilog models with their specify blocks into build/verilog from the typical file. `make views` copies both into lib/ and verilog/ for commit and writes the planted internal_power fault again, and signoff rebuilt holds the committed files to the rebuilt ones.

| Corner | Models | VDD (V) | Temperature (C) | File |
| --- | --- | --- | --- | --- |
| tt_1p20V_25C | mos_tt | 1.20 | 25 | lib/ulm_tt_1p20V_25C.lib |
| ss_1p08V_125C | mos_ss | 1.08 | 125 | lib/ulm_ss_1p08V_125C.lib |

## Conventions

Every input is a straight ramp. Slews are 20% to 80% times, so a slew s is a rail-to-rail ramp of s / 0.6, and delays run from 50% to 50%. The output load is a capacitor to ground. Times are in ns, capacitances in pF, energies in pJ and leakage in pW. The transient runs use gear integration with a truncation tolerance of 0.15, as signoff's own decks do, and a step limit of 5 ps for the tables, 20 ps for constraints, energy and leakage, and 100 ps for the hold runs of the flip-flop, whose clock levels last 50 ns. The trapezoidal rule with a step limit of 1 to 2 ps stopped on "timestep too small" at source corners. A run that still stops that way is repeated once on a reloaded circuit with half the step limit, and then fails the corner.

| Grid | Points | Reason |
| --- | --- | --- |
| data slew | 0.01, 0.04, 0.1, 0.2, 0.5 ns | the f10 nets stay below 0.5 ns, the data max_transition |
| load | 0.5, 2, 5, 10, 20 fF | two to three inputs and a wire in f10, with room |
| load, ulm_inv_x4 | 2, 8, 20, 40, 80 fF | the cell drives far past 20 fF |
| load, ulm_clkbuf_x8 | 2, 20, 50, 100, 200 fF | the cell drives far past 20 fF |
| clock slew | 0.01, 0.1, 0.225 ns | stops at the CLK max_transition, 300 ps from 10% to 90% (reports/clk_max_transition.md) |
| constraint slews | data 0.01, 0.1, 0.5 ns and clock 0.01, 0.1, 0.225 ns | each axis to its max_transition (design review, row K5) |

A cell with a load grid of its own carries it as index_2 of each table and as its max_capacitance. Every load grid must hold 2 fF, because the specify blocks of the Verilog models take their delays at a slew of 0.1 ns and a load of 2 fF. A grid without that point is refused when cells/char.toml is read.

## Combinational cells

For each input and each state of the other inputs in which the output follows it, one run gives a rising and a falling input edge at each grid point. The table takes the slowest such state. Internal energy is the supply energy over the edge, less leakage over the same time and less C V2 of the load when the output rises. Pin capacitance is the charge that the input source delivers over an edge, divided by VDD. Leakage is the static power from VDD and every input source at the operating point of each input state.

ulm_tie has no inputs, so its HI and LO pins carry only their direction and their functions "1" and "0", as sg13g2_tiehi and sg13g2_tielo do in the kit. Its leakage is the static power at its one operating point, given as cell_leakage_power with no leakage_power group, and its Verilog model has no specify block.

## Registers and dynamic blocks

ulm_tspc_dff_x1, ulm_orp8_x1 and ulm_andp4_x1 are all ff groups on their opening edge, as the timing convention of the pipeline sets out. The clock runs three cycles, and the data move so that the output changes at the second and third opening edges. Each clock level of these runs lasts the settle time of its slews and load, 1 ns plus twice the rail-to-rail ramp plus 60 ns per pF (1.15 ns at the smallest slews and 2 fF). Each grid point takes one run. The inputs of a dynamic block move on its closing edge, the earliest move that the pipeline allows, and the measured input is the slowest one, found at the middle grid point. The flip-flop's data move halfway through the closed phase.

| Figure | Run | Pass |
| --- | --- | --- |
| setup | data moves a time s before the opening edge | output correct, delay at most 1.1 times that with s = 0.45 times the settle time |
| hold, ulm_tspc_dff_x1 | data moves a time h after the opening edge, the clock then 50 ns high and 50 ns low | the captured value reaches the output within 1.1 times the delay and stays until the next rising edge |
| hold, dynamic blocks | the discharging move (rise for the N-block, fall for the P-block) a time h after the closing edge | output stays within 10% of its rail through the closed phase |
| min_pulse_width | open or closed clock level of width w, every legal data move | the next output is correct, within 1.1 times the delay |

The hold runs of ulm_tspc_dff_x1 set the state in a first cycle of settle-time levels and then hold the clock 50 ns high and 50 ns low from the capturing edge, as the 10 MHz clock of the library does (clock_level in cells/char.toml), with a step limit of 100 ps. Each run ends where the next rising edge would start. A D that falls just before the rising edge charges x1 partly through MP0 and MP1 before MP1 turns off. While CLK = 1 only MN0 can move x1, and D = 0 holds it off, so x1 floats at that level and MN1 drains x2 until MP3 raises qb and Q falls, late in the high level. The hold of a falling D therefore grows with the high level, and its table holds for high levels of up to 50 ns. Row dff_hold_fall_10mhz of signoff/ulm.toml runs every entry of that table at tt and ss in plain ngspice decks with the 10 MHz clock (benches/flop/hold_fall.py). The setup runs and the pulse width runs keep settle-time levels. Runs of 2026-12-21 tried 50 ns levels on all of them. The setup tables and the hold of a rising D came out the same as with settle-time levels. At step limits of 100 ps and 250 ps all four setup and hold tables came out as at 20 ps, but for one setup entry at ss, 1 ps lower. Every pulse width came within 2.2 ps of the Liberty files at tt and ss.

Each figure is found on its passing side to 1 ps, or to 2% of its value where that is more, which stays inside the 5% or 2 ps to which signoff arcs holds a table and leaves 30% short of every edge clearly outside it. The first point of a table is bisected over its whole range, which runs from 0.45 times the settle time before the edge to 0.4 times it after the edge. Every later point starts from its neighbours. A point with four known corners of a square starts at their bilinear prediction with a first step of 4 ps, and a point with one known neighbour starts there with a first step of 16 ps. The step doubles away from the start until the edge is held, and bisection follows. Each search first runs the passing end of the range, which gives the reference delay and fails the grid point, named with its cell, pin and slews, when no edge lies in range. A pulse width starts from the width at the next smaller clock slew, and a data move that passes at the worst width found so far needs no search of its own. At tt the 36 constraint points of ulm_tspc_dff_x1 took 274 runs this way, against 381 when every point was bisected within 50 ps of its neighbour's edge, and every entry of the Liberty files stayed within 7 ps and 5% of the earlier files (profile runs of 2026-12-20, with settle-time levels in every run).

A pulse width that still passes at the narrowest full-swing pulse (the clock ramp plus 2 ps) is given as that width, which is then a bound and not an edge, so 30% short of it is a triangle that a working cell may pass. Pulse widths carry 3% or 6 ps over the bisected edge, whichever is more, because the second bench below, in another simulator setting, failed a closed level of ulm_orp8_x1 at the bare edge and passed it 5 ps wider. Setup and hold of the dynamic blocks are floored at zero, because their inputs must be settled before the block opens and may make the discharging move only after it closes. A run at zero that passes therefore ends the search, and the edge below zero is not measured. An edge above zero carries the same margin as the pulse widths, because the second bench below failed the setup of ulm_orp8_x1 at the bare edge (data slew 0.5 ns, clock slew 0.01 ns, delay 1.1005 times its reference at tt). The flip-flop's setup and hold stay at the bare edge, because signoff arcs runs them 30% short as well, which a margin of 6 ps on a setup of 4 ps would keep from disturbing the cell. They are measured on the slowest input and given to every input.

signoff does not simulate setup, hold and pulse width of the dynamic blocks, because they run on their own vectors (doc/circuits.md). benches/dynamic/constraints.py stands in at tt and ss as a signoff bench. It reads each figure from that corner's Liberty file and runs the extracted cell in plain ngspice decks at the figure, and each pulse width also 30% short, which must fail. Setup and hold are read from every data pin, and the bench runs every entry of the worst of those tables, entry by entry, at that entry's own slews, and it fails unless every data pin carries the same tables, as char writes them. A setup entry above zero must also fail 30% short, so an entry raised on any one pin fails the bench, where the bench once read pin A0 alone and a mutation draw raised an entry of A4 unseen. A probe on a copy of the project raised the smallest positive setup entry of A4 of ulm_orp8_x1 by half (0.0999 to 0.150 ns at data slew 0.5 ns and clock slew 0.225 ns), and row orp8_setup_short_disturbed missed at tt (signoff sim of 2026-12-20).

The output energy of a flip-flop runs from the opening edge to the data move, so it holds the closing edge, on which the second stage of the TSPC flip-flop precharges after a capture. That of a dynamic block is the open phase only, because its precharge belongs to its CLK pin. Energy of the CLK pin with the output steady is given for both held data states, on the clock slew grid. For a dynamic block the state with an active input is one-sided. ulm_orp8_x1 pays on its precharge edge for the node that its input discharged, and ulm_andp4_x1 pays on its opening edge, on which its header charges the node. The two groups of a dynamic block name its function and the complement (`A0|A1|...|A7` and `!(A0|...|A7)` on ulm_orp8_x1) rather than the input that was measured, because the precharge is paid whichever input discharged the node (design review, row K2). A group on the function and the output together was weighted by OpenSTA with the two probabilities multiplied, so the two groups covered half of the cycles at a duty of 0.5 (row N1). The data pin energy of a dynamic block is taken with the input moving on the closing edge, each window running through the closed phase, so it holds the precharge that the move leads to. Its one group has no condition, because inputs move only while the block is closed, and a group for the closed level alone was halved by OpenSTA at a 50% duty. That of the flip-flop is taken with the clock held at each level.

Leakage of a register is the static power at the DC operating point of each clock, data and output state, as signoff compares it. Held nodes sit there at their leakage equilibrium, and a latch node between the rails draws the crossing current of the next inverter, so some states read far above what the cell leaks within a 50 ns phase (ulm_andp4_x1 at ss averages 29.6 nW, char run of 2026-12-20). Where the operating point settles to the other output, the state lives only on the held inner nodes that cells/char.toml names for the cell (x and l of the dynamic blocks, x1, x2 and qb of the flip-flop). The state is then captured in a transient, and 5 ns after the last data move each held node must lie within a quarter of VDD of a rail, or the corner fails with the cell, state and node named. Each held node is pinned to that rail by a voltage source of its own, and the figure is the power of every source, the pinning ones included, at the operating point. This is the static power of the settled state, and it cannot fall below zero, where the mean power at the end of a held phase carried the displacement current of nodes that still moved (-870 pW at ss before, design review, row K3). A negative figure fails the corner.

The second figure of each such state comes from a transient of the same pinned state started from zero node voltages. The run is made four times longer from 200 ns until the mean power over its last tenth lies within 1% of that of the run before (at most 51.2 us, after which the corner fails with the cell and state named), and that last tenth is the figure. Two tenths of one short run can agree while a slow node is still far from its end (row N6). The pinned circuit is loaded once for the operating point and all its settling runs. High-impedance nodes between off transistors settle there with time constants of about a microsecond, so the settled run approaches the operating point from above or below and stops within a few percent of it. tests/test_char.py holds the two figures of every such state in build/char within 25%. The two share the sum of source powers, so the check catches an operating point that ngspice solves to another state, not a wrong sum.

## Latch bit

ulm_latbit_x1 is a latch group on WE with data_in D, transparent while WE = 1, and its output RBL carries the function of the latch state with three_state "!RE". Its Liberty goes into lib/ulm_mem_tt_1p20V_25C.lib and lib/ulm_mem_ss_1p08V_125C.lib, which the same char run writes for every cell that cells/char.toml marks with library = "mem", because signoff judges every cell of a configuration's Liberty files and the memory cells are signed off in signoff/ulm_mem.toml. RE is held at 1 in every run but those of the enable.

| Figure | Run | Pass or measure |
| --- | --- | --- |
| D to RBL | D moves with the latch open | 50% to 50%, on the data slew and load grid |
| WE to RBL | WE rises onto data that store the other value | as the register's opening edge |
| setup_falling | D moves a time s before WE falls, the run starting open | RBL follows within 1.1 times its delay and holds to the end |
| hold_falling | D moves a time h after WE falls | RBL stays within 10% of the stored rail to the end |
| min_pulse_width, WE high | as the register's open level | the new value is stored |
| three_state_enable | RE rises with RBL starting at the other rail, as signoff starts it | 50% of RE to 50% of RBL |
| three_state_disable | RE falls and RBL keeps its level | 50% of RE to 50% of the gate that turns the driver off |
| RBL capacitance | RE = 0, a source moves RBL rail to rail | charge over swing, the larger of both stored values |

A released output does not move, so the disable delay is that of the driver's own gate. A driven 1 is released when reb rises through the inverter of RE, and a driven 0 when RE itself turns MN7 off, which gives a 0 to Z delay of zero at every point, as for a kit cell whose enable drives the output device directly. signoff arcs does not simulate three_state_disable or the RE pin's energy, and does not compare an output's capacitance, so benches/power/entries.py simulates every disable entry and the RBL capacitance again beside the internal_power entries, and tests/test_power_entries.py holds them within 5% or 2 ps. With RE = 0 and WE = 0 the stored bit shows on no pin, so each such leakage state is the mean over both stored values.

## Energy per cycle

A full char run also measures the energy per cycle per bit of every cell at 1.2 V and a 10 MHz clock, at both corners, and runs the nearest kit cell through the same bench on its `signoff extract` netlist with the same load. The load of each cell is its mean load in the routed block f10 (cells/char.toml). Energy is the charge drawn from VDD over the counted cycles times VDD, plus the charge that each input source, the clock included, delivers while it rises, times VDD. A source gives that charge back on its falling edge, so its net charge over whole cycles says nothing (design review, R4). The VDD share, the clock share, the data share and the leakage are given apart.

ulm_latbit_x1 runs as a register clocked by WE, with RE tied to 1 so that RBL is driven, and RBL carries the load of a read bitline. The kit has no latch with a three-state output, so sg13g2_dlhq_1 (clocked by GATE) drives the A input of sg13g2_ebufn_2, whose TE_B is tied low, and the net between them is loaded by that input alone (wired in cells/char.toml).

At activity 0 the inputs are held for 4 cycles, once with the output at 0 and once at 1, each state reached with the fewest inputs at 1. At activity 0.5 each data input toggles exactly 16 times in 32 cycles, in positions drawn with a fixed seed (design review, C4), and the output rises are counted. Data move in the middle of the low clock phase, and for ulm_andp4_x1 in the middle of the high phase, as the timing convention allows. Two warm-up cycles come first. ngspice chooses its own steps up to 2 ns, and halving that limit twice moved no total by more than 0.2%.

Leakage is the mean static power of the held states, times the period. Each held run gives two states, read just before its last rising and its last falling clock edge, or one for a cell without a clock. As for the Liberty leakage, each held inner node that cells/char.toml names is pinned to its rail by a source of its own, and a node more than a quarter of VDD from both rails fails the corner. Every other inner net starts the operating point from its level in the run (a nodeset), because ngspice alone solved the latch of sg13g2_dfrbpq_1 to the other output. The figure is the power of every source at that operating point. The outputs there must equal those of the run, and a negative figure fails the corner. tests/test_char_energy.py holds every state in build/char above zero and each leakage share equal to the mean of its states.

The bench once took the mean power just before the clock edges, which read below zero in states whose nodes still moved 45 ns after an edge (ulm_orp8_x1 with output 0 and CLK high, -2.53 nW at tt and -3.61 nW at ss). The share per cycle was positive only because the other states read high (design review, row N9). The dynamic blocks now read 52% to 94% less (ulm_orp8_x1 at tt 0.00759 fJ against 0.121 fJ, char run of 2026-12-20), and the current of the moving nodes stays in the VDD share. ulm_tspc_dff_x1 reads 18% more at ss, where one of its states read -109 pW before. No settled second figure is taken, as the Liberty leakage takes for its lost states, because at tt one state of ulm_tspc_dff_x1 still moved 1.1% between its settling runs of 12.8 and 51.2 us, which fails that search, and its last run ended 0.03% from the operating point. All states of a cell are copies in one deck, because each deck that ngspice loads makes the next load slower. The operating points add about 13 s to each corner on one core (81 s against 94 s at tt and 69 s against 81 s at ss, energy bench runs of 2026-12-20).

Four figures are checked a second way in tests/test_char_energy.py, each within 25% and each with a case showing that a factor of 2 falls outside.

| Figure | Second route |
| --- | --- |
| VDD share of ulm_inv_x1 at activity 0.5 | rises times (C_load + C_out) V2 over the cycles, with C_out the rise plus fall internal energy of its Liberty arc at the smallest slew and load, over V2 |
| clock share of ulm_tspc_dff_x1 | its Liberty CLK capacitance times V2 per cycle |
| energy of sg13g2_dfrbpq_1 at activity 0.5 | the kit's own Liberty internal_power of CLK, D and the CLK to Q arc, with C V2 of the load and of the input pins per rise |
| each edge of the CLK groups of ulm_orp8_x1 (function true) and ulm_andp4_x1 (function false) | the held run that discharges and precharges the node in every cycle, as the VDD energy of the window after that clock edge less the static power of the state that ends it |

Each window runs from one clock edge to the next, as in char's clock_power, so each edge meets its own entry, and rise_power and fall_power swapped fail (design review, row N10). The held run gives each phase 50 ns where char's Liberty run gives it about 1.45 ns at a clock slew of 0.1 ns, and the closing edge of ulm_andp4_x1 draws a long tail of current. That edge reads 0.741 fJ in the held run against 0.482 fJ in Liberty at tt (char run of 2026-12-20), so an edge also passes within 5% of the two entries of its group together. A small edge that is halved therefore passes, while the swapped pair and the halved precharge edge of the planted internal_power fault fail. The case of a factor of 2 scales both edges.

char writes build/reports/energy_tt_1p20V_25C.md and energy_ss_1p20V_125C.md, named for the 1.2 V of the bench, and `make views` copies them to reports/.

The internal_power groups are checked as a whole on block f10 (`make power`, benches/block/power.py). The same energy bench runs the routed netlist on the extracted cells with the SPEF wire capacitance of each net lumped to ground, at tt, 10 MHz and 16 counted cycles, each input toggling in 8 of them (32 cycles moved the total by 0.2%). OpenSTA's report_power reads the same netlist and SPEF with the tt Liberty file, activity 0.5 and duty 0.5 on every input. tests/test_f10_power.py holds the two within 25%. The run of 2026-12-20 gave 477.6 fJ per cycle in ngspice and 536.6 fJ in OpenSTA (+12.4%). The groups that named only the measured input gave 396.4 fJ (-16.8%), and groups on the function and the output together 526.1 fJ (+10.1%), so the check alone does not tell these apart (row N2). The ngspice run takes about three minutes of one core.

## Second simulation of the internal_power entries

`make entries` simulates every internal_power entry of both Liberty files again after char, one process per corner, and writes build/char/entries_tt.json and entries_ss.json with the fresh figure and the built figure of each entry. tests/test_power_entries.py reads the committed files in lib/ and holds each entry to its fresh figure. The bench (benches/power/entries.py) shares with char only the cell settings of cells/char.toml, the corner table, the Liberty reader and the timing definitions (START, DATA_SLEW, EDGE_GUARD, settle_time and the 20% to 80% ramp). It writes its own sources, windows, leakage sample and integrals, runs plain decks with `ngspice -b` on one thread, and reads the entries from the Liberty text rather than from char's figures, so a fault in char's measurement or in the Liberty writer shows as a difference. The decks use the netlists of build/extracted and the kit models and options of char, and they are kept in build/entries/CORNER.

| Group | Index | Run and window, as char defines them |
| --- | --- | --- |
| combinational arcs | data slew and load | a rising and a falling input edge, each window to the next edge, the worst side state |
| clock to output | clock slew and load | three clock cycles with the output changing at the second and third openings, the window being the open phase (dynamic blocks) or running to the data move (flip-flop) |
| CLK, output steady | clock slew, at 2 fF | the open and the closed phase of the third cycle, for both held states |
| data pins | none, at 40 ps and 2 fF | the clock held at each level (flip-flop), or moves on the closing edges with windows through the closed phase (dynamic blocks) |

Every window takes the supply energy less the leakage of its last 0.1 ns, and less C V2 of the load where the output rises. A switched output must lie within 10% of its rail at the end of its window. The clock to output and CLK groups of a register are measured on the slowest data pin, which is found from the delays at the middle clock slew and 2 fF, as char finds it.

Copies of a cell whose sources bend at the same times share a deck, each copy on its own supply, input sources and load (the eight data pins of ulm_orp8_x1, both inputs of ulm_nor2_x1 at one grid point, both held states of a CLK group at one slew). Every other copy has a deck of its own. ngspice steps a deck at the union of its copies' edges, so the 29 copies of ulm_orp8_x1 at tt took 144 s in one deck and 40 s in the decks that the bench gives them, and reading the models costs about 0.3 s per deck. Each corner runs 169 decks. The entries run of 2026-12-20 took 166 s at tt and 162 s at ss, both at once, with 165 s and 161 s of CPU.

An entry passes within 5% of its fresh figure, or within 0.002 fJ where that is more. In that run the copies with a deck of their own repeated char's figures to within 0.0005%, and the shared decks differed by up to 1.8% (the data pins of ulm_andp4_x1 at ss, -0.2025 fJ against -0.1989 fJ) and by up to 0.0004 fJ on the entries below 0.1 fJ. The floor serves the entries near zero, the small difference of charge that the input couples in and takes back, which are the falling outputs of the inverters and ulm_nor2_x1 and the data pin of ulm_tspc_dff_x1 with the clock high. Every move of an entry by 0.004 fJ or more fails, and the test raises each entry of both files by half and cuts it to two thirds to show it. Three of the 808 entries, falling outputs of ulm_nor2_x1 below 0.004 fJ, can make such a move unseen. A failed or short ngspice run, a missing netlist or an unreadable line of its output fails the make step, and a missing group, table or fresh figure, or a table that does not fit its index, fails the test.

signoff arcs compares each pin's rise plus fall energy at one grid point, and for the cells on their own vectors it measures another quantity. For the data pins of ulm_orp8_x1 it takes windows of its own vectors, in which one input falls as the next rises on the same closing edge, so each window holds the precharge of the node that the falling input discharged and both pins are charged with it. It reported 22.09 fJ for A0, 30.9 fJ for A1 to A6 and 27.74 fJ for A7 at tt. Runs of the bench's own copies on 2026-12-20 gave 22.10, 30.90 and 27.77 fJ for those vectors, and 18.77 to 18.80 fJ by the Liberty definition at the point of arcs (50 ps and 0.5 fF), where the Liberty files hold 18.83 to 18.87 fJ. For CLK to Q of ulm_tspc_dff_x1 it takes the opening edge alone, 6.94 fJ at 10 ps and 0.5 fF, where the Liberty window runs on over the closing edge, on which the second stage precharges after a capture (13.48 fJ, and 6.87 fJ for the opening edge alone in the same runs).

## Droop and the lowest clock rate

A full char run also measures how long each dynamic node holds its level at 125 C, with the tt models at 1.20 V and the ss models at 1.08 V. The clock stops in the level that leaves the node floating, the inputs take the state whose leakage pulls it the wrong way hardest (the states are searched where that is not obvious), and the time runs from that clock edge until the next stage's output has moved by 10% of VDD. The lowest clock rate of a cell is the reciprocal of twice its worst droop time. Nodes that drive no gate (foot, mid and head) are left out, and a node that has not drooped 1 ms after its edge is given as a bound. Each transient ends at a fixed time, and ngspice chooses its own steps up to 5 us.

The ss run checks one droop time a second way, on node x of ulm_orp8_x1 (design review, finding 7). A DC sweep of the node, forced by a source with the cell in its held state, gives the leakage I(V). A falling ramp of the same source gives the node capacitance C(V) from the extra source current. The time is the integral of C dV / I(V) from the held level to the level at which the next stage has moved by 10%. The leakage at the held level alone is far off, because the rising clock edge kicks x above VDD. tests/test_char_droop.py holds the two figures of that ss run within 25%, with a factor of 2 either way outside.

Leakage at 125 C grows about ten times from tt to ff, so the lowest clock rate of the library is set at ff, not at the corners of CI (row N7). `make corners` gives the droop table at ff, sf and fs (lowest rate 5.69 MHz, x1 of ulm_tspc_dff_x1 held 0 at ff_1p32V_125C, run of 2026-12-20).

char writes the table to build/reports/droop.md, and `make views` copies it to reports/.
