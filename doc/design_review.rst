Design review
=============

The first review of the plan, against the specification and before design work began, worked concrete cases through it at the worst corner with real loads. A second review added four cases on the dynamic cells and the energy bench. Each row gives the failing case, its severity, the fix in the plan or the reason for none, and the test or run that covers it. Rows whose part is not built yet name the part that will carry the test, and the same part stands in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A PMOS Activ reaching y = 4.68 um leaves too little pSD above the gate (pSD.i) and brings the gate end cap and its contacts too close to the ntap strip (Gat.d, Cnt.f).
     - high
     - PMOS band capped at 4.56 um, so the widest PMOS finger is 1.73 um and wider devices are folded.
     - tests/test_synth.py, test_device_activ_stays_in_its_band and test_wide_devices_are_folded (a 3.4 um PMOS folds into two 1.7 um fingers); signoff drc on every cell, among them the widest single PMOS finger, 1.68 um in ulm_inv_x4, and the folded 6.00 um PMOS of ulm_clkbuf_x8 in four fingers of 1.50 um.
   * - 2
     - signoff's routed check needs a block that uses every row cell. f10 alone never uses ulm_inv_x4 or the memory cells, and fill widths appear only by chance.
     - high
     - Two configurations, logic with f10 and memory with an array block, each placing every row cell and every fill width on purpose.
     - signoff routed on block f10 in signoff/ulm.toml, with every fill width fixed in the strap bay (reports/f10.md). signoff/ulm_mem.toml holds ulm_latbit_x1 with the tap and fill cells and passes every check but routed, whose block is the 8x8 latch array, pending as ulm-mem*:routed.
   * - 3
     - A latch model lets OpenSTA borrow time up to the closing edge. A complemented literal reaching a P-block 140 ps after the rising edge at a 180 ps period evaluates wrongly in ngspice while OpenSTA reports the path met.
     - high
     - Dynamic blocks are modelled as flip-flops on their opening edge, setup to that edge and hold to the closing edge on the discharging data edge only.
     - The Verilog models and the Liberty files model ulm_orp8_x1 and ulm_andp4_x1 as ff groups on their opening edges, and signoff logic, liberty and arcs pass on them at tt and ss. signoff does not simulate their setup, hold and pulse width, because they run on our own vectors, so benches/dynamic/constraints.py runs each at its Liberty value, and each pulse width 30% short, as spec rows orp8_*_works and andp4_*_works at tt and ss. The OpenSTA period of f10 agrees with ngspice on the extracted critical path within 0.4% at tt and 1.4% at ss, spec row f10_period_error (benches/block/period.py, reports/f10.md).
   * - 4
     - Energy counted from VDD alone misses the precharge charge that the clock source delivers, and activity 0 with one held state hides the discharge of a node every cycle.
     - medium
     - Charge from VDD and every input source, clock share printed apart, activity 0 given for both held output values. See also case R4 below.
     - The energy bench of ulpmemtest char, with the clock share and both held outputs on lines of their own (reports/energy_tt_1p20V_25C.md), and the inverter hand check in tests/test_char_energy.py.
   * - 5
     - The eight inputs of ulm_orp8_x1 can be permuted at equal cost, so an unpinned solver upgrade can move pins in the committed LEF with no source change.
     - medium
     - Solver versions pinned. The last objectives order slots and routing options by name, so the optimum is unique and both solvers return the same layout.
     - tests/test_synth.py, test_two_runs_are_identical, test_reordered_cdl_gives_the_same_layout and test_both_solvers_find_the_same_optimum (ulm_nor2_x1 and a 11-device flip-flop case); signoff rebuilt on lef/.
   * - 6
     - A bare ulm_mlsense_x1 without its keeper holds ML at ss and 125 C because nothing leaks, so a bare-cell hold bench cannot catch the missing keeper.
     - high
     - The hold bench loads ML with eight matching ulm_cambit_x1, holds PREN high for 100 us and judges ML above 0.9 VDD.
     - [[fault]] keeper deleted, failing spec row mlsense_hold (pending).
   * - 7
     - C dV / I with the leakage taken at VDD gives half the droop time of the transient, because the off PMOS feeds back as the node falls.
     - medium
     - The droop cross-check integrates C dV / I(V) over a DC sweep of the held node.
     - tests/test_char_droop.py, the droop of node x of ulm_orp8_x1 at ss and 125 C against the integral within 25% on the schematic netlist, and the same check on the extracted cell in every full char run (reports/droop.md: 22.1 us against 22.0 us; the leakage at the held level alone gives 1.55 us).
   * - 8
     - A chain of TSPC flip-flops mis-shifts with slow clock edges at the fast corners (1 ns at ff and -40 C), which tt and ss Liberty never show.
     - medium
     - max_transition on every CLK pin from a chain simulated at ff at -40 C and 125 C, slew grids capped there, every block clocked through ulm_clkbuf_x8.
     - The limit is 300 ps from 10% to 90% (225 ps from 20% to 80% in Liberty), with the chain first failing at a 575 ps ramp at ff and 125 C (reports/clk_max_transition.md). benches/flop/chain_extracted.sp clocked at the limit holds rows chain_shift and chain_level of signoff/ulm_corners.toml at ff, -40 C and 125 C in every CI run, and every CLK pin of the Liberty files carries the limit.
   * - 9
     - Halving one of two equal internal_power entries scales the pin's rise plus fall energy by 0.75, inside the factor of 1.35 that arcs allows.
     - low
     - The planted entry is the precharge edge of a one-sided CLK pin, so the halving moves the sum past 1.35. Since the CLK groups name the block's function (row K2), arcs takes any input state that the when allows and passes the halved entry within 1.35 of the state with the least energy (13.27 to 18.2 fJ at tt), so the fault is caught by the project's own test of the group against the energy bench.
     - [[fault]] internal_power_halved on the precharge edge of the CLK pin of ulm_orp8_x1 with an input held active, failing tests/test_char_energy.py, test_dynamic_block_clock_group_against_its_held_run (27.4 fJ held, less 10.0 fJ of clock share, against 16.3 fJ in the group, 8.8 fJ halved). arcs alone is pending as open:fault:internal_power_arcs, whose reason starts with 'tool:'.

Cases of the second review
--------------------------

Each rule below was recorded for its part before the part was designed. A row whose part is built names the test that covers it, and the others stand in signoff/pending under unbuilt:review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - R1
     - ulm_andp4_x1 holds Y with no driver while ulm_orp8_x1 evaluates it. Two rising register nets coupling 4 fF into a 9 fF net lift Y by about 0.53 V, which opens an OR input and discharges X for good. Cells are extracted alone, so no check sees it.
     - high
     - Every dynamic cell drives its output pin statically (a buffered or kept latch node), so no routed net floats, and is characterised with that output.
     - Built in ulm_orp8_x1 and ulm_andp4_x1, whose node l stays inside the cell behind two inverters, checked by signoff lvs and logic. A coupling bench on the routed f10 nets is pending.
   * - R2
     - ulm_tspc_dff_x1 Q feeding A0 of ulm_orp8_x1 changes 0.1 ns after the rising edge while the N-block is open, so Y rises a cycle early. The edge-triggered model holds Y and OpenSTA checks hold against the previous falling edge, so both pass.
     - medium
     - The Verilog models of dynamic cells drive X when an input makes its forbidden move while the block is open, and the block command rejects a dynamic input launched by the block's own opening edge.
     - tests/test_block_models.py (a forbidden move on each input gives X on Y, an allowed move does not) and tests/test_block_launch.py (a register into an N-block, directly and through an inverter, is refused). `ulpmemtest block f10` runs the rule before routing.
   * - R3
     - An N-block whose loaded CLK to Y delay is longer than the high time is reported with positive slack by the flip-flop model, but its latch closes first and the register downstream captures a partial level.
     - high
     - min_pulse_width for both CLK levels of every dynamic cell, measured at ss with the largest load, requiring complete evaluation and complete precharge.
     - min_pulse_width of both CLK levels in the Liberty files, bisected at each corner. signoff does not simulate it on the dynamic cells, which run on own vectors, so benches/dynamic/constraints.py runs both levels at the width and 30% short at tt and ss (spec rows orp8_open_pulse_works to andp4_closed_pulse_short_disturbed). The load is 2 fF, because l stays inside the cell and the load on Y does not change when the latch has settled.
   * - R4
     - An input source returns on the falling edge the charge it gave on the rising edge, so its net charge over whole cycles is zero. ngspice on a pulse source into 5 fF gave -3.9e-26 C over four cycles against 6.0 fC on one rising edge (benches/review/source_charge.sp).
     - medium
     - Input sources are charged only on their rising transitions, times VDD. The inverter hand check compares only its VDD share with a quarter of C V2, and the clock share is checked against the CLK pin capacitance.
     - The energy bench charges each input source over its rising edges only, and tests/test_char_energy.py checks the inverter's VDD share and the flip-flop's clock share against their second routes.

Review of the changed synthesis plan
------------------------------------

The synthesis note departs from the plan in contact pitch, Metal2 use and the routing model, so it went through the same kind of review, against the specification and that note alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Folded stages of x4 and x8 size. With 1.48 um NMOS fingers a VSS contact stripe reaches y = 2.08 um and blocks tracks 2 to 5, and 1.49 um PMOS fingers block tracks 7 to 10, so only track 6 crosses a rail column and the gate pads sit on it. The output has no trunk, and a two-stage buffer was infeasible in our run.
     - high
     - Fixed. Contacts stop at y = 1.765 um (NMOS) and start at 3.275 um (PMOS) in every column, so tracks 5 and 7 always cross.
     - tests/test_synth.py, test_both_solvers_find_the_same_optimum on t_inv_x4 (2.96/4.50 um) and t_buf_x8 (5.92/9.00 um output stage); both passed drc and lvs in signoff outside CI.
   * - S2
     - Metal2 stubs sit on the 0.37 um half-column, not on the 0.48 um router grid, so each stub blocks two and sometimes three Metal2 tracks. The eight-input N-block needs several of them.
     - medium
     - Settled. With Metal2 tracks at x = 0.24 + 0.48 k the router reached zero violations in f10 with the stubs as drawn, so they stay.
     - signoff routed on block f10 (reports/f10.md).
   * - S3
     - The kit's Metal2 tracks lie at x = 0.48 k, while our pin landings lie at 0.24 + 0.48 k.
     - medium
     - None needed in the cells. The block flow sets its own tracks with x offset 0.24 um, as the plan states. It must be checked there.
     - flow/block.tcl sets Metal1 and Metal2 tracks at x offset 0.24 um; signoff routed on block f10.
   * - S4
     - Metal1 minimum area is judged per candidate shape, not on the merged island a solution builds. A Via1 on a gate pad can never reach 0.09 um2 with neighbours at 0.37 um.
     - medium
     - Gate pads never take a Metal2 stub. A trunk too small alone requires a Metal1 stub, and a Metal2 stub grows its contact piece to the area. A mixed island can still fall short in a case not seen yet, which the kit DRC in signoff would report.
     - signoff drc on every built cell; listed in the closing note as open.
   * - S5
     - The template overhangs are not stated in the note, and a cell clipped to its box fails NW.e or loses its ntap contacts alone.
     - medium
     - Already built as the plan states (NWell 0.24 um beyond the sides and up to 5.43 um, ntap strip up to 5.19 um), in one place in the code.
     - signoff drc on each cell alone and abutment in rows.
   * - S6
     - 4.48 um folded three ways is 1.4933 um, off the 5 nm grid.
     - low
     - Already refused with the device and file named.
     - tests/test_synth.py, test_fingers_off_the_grid_are_refused.

Review of the changed plan
--------------------------

The second review's fixes changed the circuits, the timing convention, characterisation and block f10, so the changed plan was read again against the specification alone. Its cases were worked in schematic ngspice with the kit's lv models. None of the parts is built yet, so each row names the part that will carry its test, and each stands in signoff/pending under unbuilt:review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A word line that settles before the rising edge stays high through the whole precharge. One coded 0.5 um bit against a 0.5 um precharge PMOS draws about 100 uA and holds the bitline near 0.2 V, some 6 pJ per coded bit in a 50 ns precharge.
     - high
     - Word and search lines are gated by CLK, so they are low through precharge, and their decode inputs are launched on the falling edge. The launch-edge rule and the Verilog X rule accept such a clock-gated driver by name.
     - tests/test_block_launch.py accepts a driver named as clock-gated. The array energy bench at 10 MHz is pending with the arrays.
   * - C2
     - An uncoded ROM bitline floats at VDD while both neighbours fall. With 4 fF of coupling into 9 fF it drops by about 0.53 V, past the 10% move of the next inverter at ff and 125 C.
     - medium
     - Every line that floats high while held gets a keeper. ulm_mlsense_x1 serves matchlines, ROM bitlines and read bitlines.
     - Array bench with every neighbour falling at ss and ff, the held line above 0.9 VDD (arrays, pending).
   * - C3
     - A min_pulse_width bisected at ss and written into the tt Liberty is still 1.09 times the tt threshold when shortened by 30%, so the tt check cannot fail. A CLK max_transition taken from ff runs is never simulated again in CI.
     - medium
     - min_pulse_width is bisected at each corner in that corner's own run. The CLK max_transition is written once as a stated limit, and a chain of ulm_tspc_dff_x1 at ff, -40 C and 125 C is clocked with exactly that slew in every CI run.
     - ulpmemtest char bisects min_pulse_width in each corner's own session, and signoff arcs runs ulm_tspc_dff_x1 at it and 30% short at tt and ss. The ff chain bench runs in every CI run (rows chain_shift and chain_level of signoff/ulm_corners.toml).
   * - C4
     - At activity 0.5 a free random draw of 32 cycles misses the expected count of output rises by more than 25% for about one seed in nine, so the inverter hand check passes or fails with the seed.
     - low
     - Each input gets exactly N/2 toggles at seeded positions, and the hand value is scaled by the rises counted in the run.
     - The energy bench draws exactly N/2 toggles per input (tests/test_char_energy.py, five seeds), and the inverter hand check scales by the counted rises.
   * - C5
     - A held 0 on the P-latch node rises to 0.62 to 0.84 V at every falling CLK edge, through the latch PMOS that opens while X is still low, above the 0.54 V trip of the next inverter. At ff and 125 C with a 300 ps clock ramp the first inverter dipped to 0.88 V of 1.32 V.
     - low
     - The P-latch pull-up returns to the header node instead of VDD, the dual of the N-block's dip-removal device, so a held 0 cannot rise while X is still charging.
     - Spec row andp4_rise on the extracted cell clocked with a 380 ps ramp, a little slower than the slowest allowed edge (the CLK max_transition, a 375 ps ramp or 300 ps from 10% to 90%), at tt and ss in signoff/ulm.toml and at ff, -40 C and 125 C in signoff/ulm_corners.toml.

Review of the changed synthesis note
------------------------------------

Folding, long gates, the Boolean placement model and MaxSAT routing in z3 changed the synthesis note, which went to a fresh reviewer with the specification alone. Four of its six findings were already handled in the code and missing only from the note, which now states them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S7
     - A keeper PMOS with L = 0.50 um takes two slots and puts its pad on a diffusion column. NMOS gates of another net in the same two slots, 0.37 um either side, leave 0.07 um between pads (Gat.b). A wide finger whose poly runs on to the pad would short them.
     - high
     - Already in the placement model and now in the note. No gate of the other row sits strictly inside a long finger's span unless it is on the same column and of the same net.
     - tests/test_synth.py, test_no_other_gate_inside_a_long_span; t_keeper (L = 0.50 and 1.00 um) in signoff drc and lvs through make stress.
   * - S8
     - A pin with one gate pad and a trunk on track 6 has a zero-length stub, and pad, trunk and landing together hold 0.069 um2 of Metal1, short of M1.d.
     - high
     - None needed. Every trunk candidate is already stretched until it and its net's terminal shapes reach 0.09 um2. The note now says so.
     - signoff drc on t_or8 and t_orp8, whose eight inputs each have one gate pad.
   * - S9
     - An in-cell Metal2 stub in the half-column beside a pin's only Via1 landing leaves no room for the block router's Via1 and its Metal2 pad (centres need 0.41 um).
     - medium
     - Confirmed in f10 on pin A0 of ulm_andp4_x1 and ulm_orp8_x1 (13 pins, DRT-0073). The flow lets the router reach such pins on Metal1 (detailed_route -via_access_layer Cont), and the result is clean. Via1 access to A0 stays blocked until the stub moves, which a denser block may need.
     - signoff routed on block f10, whose DRC and LVS pass with this access.
   * - S10
     - The note did not say that the z3 layouts of the library cells are checked, as the specification requires of both solvers.
     - medium
     - Already in CI and now in the note. A partial run of signoff/ulm.toml on the z3 layouts checks drc, lvs and abutment.
     - make signoff; tests/test_synth.py, test_both_solvers_find_the_same_optimum, now with ulm_inv_x1 as well.
   * - S11
     - A single summed index objective can tie between two routings of equal cost, so the solvers could return different layouts.
     - low
     - None needed. The index objective is already one objective for each choice, fixed in turn by CP-SAT and one priority level each in z3. The note now says so.
     - tests/test_synth.py, test_both_solvers_find_the_same_optimum.
   * - S12
     - A gate length of an odd number of 5 nm steps, such as 0.135 um, centred on a half-column puts its edges off the grid.
     - low
     - Already drawn one step off centre, and now in the note.
     - tests/test_synth.py, test_odd_length_stays_on_the_grid.

Review of the dynamic cells note
--------------------------------

The note on the dynamic cells as built (doc/circuits.md) went to a fresh reviewer with the specification alone, who worked its cases on schematic cells of the note's sizes with real next-stage loads at tt, ss and ff. The dip and rise removal, the held outputs over the edges, charge sharing and the hold rows held in every case run. Three findings stand, and a fourth came from characterisation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A P-block output rises 203 ps after the falling edge (ff, -40 C, 1.32 V). An N-block whose clock arrives 275 ps late is still evaluating and latches 1 instead of 0. The register model puts every check on the opening edge, so timing reports about 50 ns of slack.
     - medium
     - Each input of a dynamic cell carries a hold check against the closing edge in Liberty, for its discharging move only (hold_falling on ulm_orp8_x1, hold_rising on ulm_andp4_x1), never below zero. OpenSTA then checks the hand-off against the clock skew of the block. The Verilog X on a forbidden move and a bench with a late receiving clock come with block f10.
     - Liberty of both cells, checked present by signoff liberty. The X rule is in the Verilog models (tests/test_block_models.py). The skew bench on the f10 clock tree is pending (unbuilt:review:closing_edge_skew).
   * - D2
     - At ff, 125 C and 1.32 V a P-block evaluating with every input high gives the wrong Y after 190 ns of CLK low, so the lowest clock rate there is about 2.6 MHz, four times below 10 MHz. The end-of-evaluation rows run only at tt and ss.
     - medium
     - The droop of every dynamic node and the lowest clock rate are the energy issue's figures. The end-of-evaluation rows at ff come with them.
     - The droop table of char at 125 C with the tt and ss models (reports/droop.md), and at ff, sf and fs from `make corners`, which CI does not run. The end-of-evaluation rows at ff are pending (unbuilt:review:droop_ff).
   * - D3
     - The note placed MP6 (CLK) and MP5 (gate x) "in series from head to l" without saying which device sits next to l. With MP5 next to l, l jumps by 0.22 V instead of 0.02 V over the falling edge.
     - low
     - The note now says that MP6 sits next to l, as the CDL has it.
     - doc/circuits.md; signoff lvs holds the layout to the CDL.
   * - D4
     - An input of ulm_orp8_x1 that stays high for the first part of precharge leaves the foot node charged, so l falls later at the next opening edge. CLK to Y fall then took 242 ps against 208 ps with the input falling on the closing edge (tt, 100 ps clock slew, 0.5 fF), and ulm_andp4_x1 behaves likewise on its head node.
     - low
     - None in the cells, because the delay comes from the return to foot that removes the dip. Liberty keeps the move on the closing edge, because signoff arcs moves the input only there and cannot be set to a later move, so a table of the late case would fail arcs by more than its 5%. A block whose inputs fall late in precharge is timed with CLK to Y of the dynamic blocks derated by the late ratio, which a spec row bounds at 1.2.
     - Spec rows orp8_late_ratio and andp4_late_ratio (benches/dynamic/orp8_late.sp and andp4_late.sp, the input moving 0.5, 1.5 and 2.5 ns after the closing edge) at tt and ss: 1.136 and 1.156 for ulm_orp8_x1, 1.113 and 1.121 for ulm_andp4_x1 (signoff sim of 2026-12-20). The Liberty side stays open as open:review:late_input, whose reason starts with 'tool:'.

Review of the characterisation note
-----------------------------------

The characterisation note (doc/characterisation.md) and the two Liberty files went to a fresh reviewer with the specification alone, who read the files in OpenSTA and checked the methods on a flip-flop of its own in ngspice. Unit conversions, templates, areas and the max_transition values held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - ulm_tspc_dff_x1 drives A0 of ulm_orp8_x1 on the same clock at a 2 ns period. OpenSTA checks the hold against the previous falling edge and reports 1.09 ns of slack, while Q rises 0.09 ns after the rising edge, inside the open phase.
     - high
     - None in Liberty, which cannot tie a hold to the launching edge of a register model. This is row R2, and the launch-edge rule of the block command refuses such a netlist.
     - tests/test_block_launch.py and tests/test_block_models.py, as row R2.
   * - K2
     - The CLK pin energy of a dynamic block names the state of its slowest input only, so OpenSTA gives 0 W of precharge with A0 held high and 181.7 nW with A5. The data-pin energy has a group for the closed clock level only, so OpenSTA halves it at a 50% duty (47.2 nW against 94.3 nW).
     - high
     - Fixed. The CLK groups of a dynamic block name its function and output (`(A0|...|A7)&Y` and its complement), and its data pins carry one group without a condition, because they move only while the block is closed.
     - tests/test_f10_power.py: OpenSTA's report_power on the routed block f10 at 10 MHz with activity 0.5 on every input against ngspice on the extracted cells and SPEF wire loads with the same stimulus (benches/block/power.py, make power), within 25%, and a factor of 2 either way outside it. 536.6 fJ against 477.6 fJ per cycle (+12.4%, run of 2026-12-20), where the old groups gave -16.8%. The check is loose (row N2).
   * - K3
     - Register states that the DC operating point loses read negative leakage (ulm_orp8_x1 with CLK high and no input, -387.7 pW at tt), and three tt states of the flip-flop read about 3.35 nW because a node sits between the rails, so the flip-flop leaks more at tt than at ss.
     - medium
     - Fixed for the lost states. Each held inner node named in cells/char.toml is pinned to the rail it holds after capture, and the figure is the power of every source at that operating point, which a passive state cannot give below zero; a negative figure or a held node off both rails fails the corner. The states that the operating point keeps stay as signoff compares them, so the 3.35 nW states remain.
     - tests/test_char.py: settling, rail and sign limits just inside and past, and every lost state of make char against a transient of the same pinned state settled from zero node voltages within 25%.
   * - K4
     - Several pulse widths equal the narrowest full-swing pulse, not a bisected edge. 30% short of them is a triangle that a working cell may still pass.
     - medium
     - None needed in the tables, which the note now calls bounds at those points. signoff arcs and the dynamic constraint bench still run them, and every such run passed at tt and ss.
     - signoff arcs; benches/dynamic/constraints.py.
   * - K5
     - The constraint tables stopped at a data slew of 0.225 ns while data pins allow 0.5 ns, and the reviewer's flip-flop held 13.8 ps longer at 0.5 ns than linear extrapolation gives.
     - medium
     - Fixed. The data axis of every constraint table now runs to 0.5 ns.
     - tests/test_char.py, test_bad_cell_table_fails; signoff liberty and arcs.
   * - K6
     - A margin of 3% on a pulse width of 137 ps is 4.1 ps, below the 5 ps that the second bench needed on ulm_orp8_x1.
     - low
     - Fixed. Pulse widths carry 3% or 6 ps over the bisected edge, whichever is more.
     - tests/test_char.py, test_pulse_margin_is_three_percent_or_six_picoseconds; spec rows of the dynamic constraint bench.
   * - K7
     - The note said the precharge edge carries a dynamic block's clock energy. That holds for ulm_orp8_x1 (15.79 fJ against 2.19 fJ) but ulm_andp4_x1 pays on its opening edge (9.96 fJ against 0.93 fJ), because it charges its node during evaluation.
     - low
     - Fixed in the note. The planted internal_power fault stays on ulm_orp8_x1, whose halved edge is the large one.
     - [[fault]] internal_power_halved.

Review of the memory plan
-------------------------

Before the memory cells were started, the plan's arrays, sense, ROM coding, sign-off of the memory configuration and CI budget were read against the specification, the plan and the built library. M1 and M2 were worked in schematic ngspice with the kit's lv models and widths chosen for the case, since the plan gives none. M3 to M5 follow from `signoff help`, the project's own reports and arithmetic. None of the memory parts is built yet, so M1 to M4 name the part that will carry the test, and that part stands in signoff/pending. M5 was fixed in the logic part first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - A 0.30/0.13 keeper on a line with one 0.30 um ROM bit and one 0.30 um CAM pair, 5 fF to ground and 2 fF to each falling neighbour, holds 0.905 VDD at ss and ff but falls to 0.876 VDD at fs. At sf one CAM mismatch leaves the line at 0.66 VDD with MATCH high, a false match.
     - high
     - The keeper is sized at all five corners against the weakest single pull-down. The hold and single pull-down rows run at ss, ff, sf and fs in every CI run.
     - Array line spec rows with ulm_mlsense_x1, pending as unbuilt:cell:ulm_mlsense_x1 and unbuilt:review:array_line_keeper.
   * - M2
     - A line precharged while CLK = 0 holds its result only late in CLK = 1. A rising-edge register samples the precharged 1, and ulm_andp4_x1 opening on the falling edge latches a false match when its clock lags the sense's by about one ulm_clkbuf_x8 stage (150 ps at ff).
     - high
     - ulm_mlsense_x1 gets an N-latch set while CLK = 1 and held while CLK = 0, with a static MATCH that the next rising-edge register takes, as after ulm_orp8_x1.
     - signoff logic and arcs on ulm_mlsense_x1 and an extracted array bench through a register at ss and ff, pending as unbuilt:cell:ulm_mlsense_x1.
   * - M3
     - One drawn ulm_rombit4 carries one contact pattern, while rom_a.hex needs many four-bit codes. Editing contacts per instance breaks the routed rule, and a block LVS against the tiler's own netlist would pass a wrong nibble.
     - high
     - 16 code variants from one recipe, each a listed cell, and the ROM array listed as a cell whose schematic comes from the hex file by code apart from the tiler.
     - signoff lvs of the ROM array cell and [[fault]] rom_contact, pending as unbuilt:chip:rom_16x8 and unbuilt:fault:rom_contact.
   * - M4
     - Stress case t_latbit, a latch with a three-state read port, does not route with either solver, because placement ignores the tracks left for the RE gates. ulm_cambit_x1 repeats the latch and adds two gate nets.
     - high
     - Fixed. A route proven infeasible yields a least unroutable set of nets by deletion in name order, the placement of every finger on those nets is cut at that width, and placement is solved again to a proven optimum. Both solvers make the same cuts. t_latbit routes after 3 cuts and t_cambit, the latch with a match pull-down on SL and SLN to ML, routes at once.
     - Stress cases t_latbit and t_cambit in signoff/ulm_stress.toml with both solvers (drc, lvs, lef, abutment) and tests/test_synth.py (identical layouts of both solvers, t_latbit routed after cuts); nor2_one_track, one track and five sites, fails as placement infeasible after 2 cuts, and with one cut allowed as a reached limit. ulm_latbit_x1 routes after 3 cuts.
   * - M5
     - Char took 751 s a corner on 2 cores, 619 s of it in the three registers. Two more registers and the sense add about 600 s a corner, and a second whole sign-off and an array block follow. With the pytest stage at 5.2 min the stages add up to about 65 min against 60, and Liberty at ff, sf and fs in CI would add more than 30 min.
     - high
     - Fixed for the logic part. pytest judges what the build wrote, a register's constraint search starts from the neighbouring grid point and stops at 1 ps or 2% of the edge, and Liberty at ff, sf and fs comes from `make corners` only.
     - The clean-clone .ci/run of commit 372d3ed on 2 cores: 24.5 min in all, char 373 s with every register under 100 s a corner, pytest 26 s, which left about 35 min for the memory configuration. The clean-clone run of faf1d31 with the latch bit and signoff/ulm_mem.toml took 42.5 min on 2 cores of a shared machine, with synthesis at 8.2 min against its 4 min and char at 650 s (reports/char.md).

Review of the changed characterisation note
-------------------------------------------

The characterisation note changed in its constraint search, held-state leakage, clock groups, constraint margins, late inputs and the power check of block f10, so it went to one more fresh reviewer with the specification alone. The reviewer worked cases by hand, in Python, and in ngspice and OpenSTA on stand-in cells of its own, with widths of its own choosing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - OpenSTA weights a group whose when names the function and the output as if the two were independent. On a two-input stand-in with 10 fJ per edge when true and 1 fJ when false, report_power gave 55 nW at 10 MHz against 110 nW, and with both inputs at duty 0.05 it lost 52%.
     - high
     - Fixed. The CLK groups of a dynamic block name its function and the complement, whose weights add up to one.
     - tests/test_f10_power.py on block f10; tests/test_char_energy.py, the clock group test, picks exactly one group for each held state.
   * - N2
     - The f10 power check cannot tell the library from the one before it. OpenSTA was +10.1% over ngspice with the function groups and -16.8% with the groups of the measured input, both inside the 25% that the check allows, although the two totals differ by 33%.
     - medium
     - Open. A check per instance, each cell on a supply of its own against report_power -instances, would leave a factor of 2 in one cell outside its band. The block check stays at the 25% that was asked for.
     - Pending as open:review:power_per_instance.
   * - N3
     - The constraint bench ran the worst table across data pins, so an entry lowered on one pin (A4 at data slew 0.5 ns and clock slew 0.225 ns, 0.0999 to 0.050 ns) passed, and a timer would accept 45 ps less setup than the cell needs.
     - medium
     - Fixed. The bench fails unless every data pin carries the same tables, as char writes them, and the worst table is still run entry by entry.
     - Spec rows orp8_pin_tables_agree and andp4_pin_tables_agree; tests/test_dynamic_constraints.py with an entry of A4 halved and raised by half.
   * - N4
     - A constraint edge e written as e + 6 ps passes 30% short for every e up to 14 ps, so the bench would call a working cell undisturbed.
     - medium
     - None yet. The smallest positive setup edge of the dynamic blocks is 94 ps at tt, far above 14 ps, and the flip-flop carries no margin on setup and hold. An edge that small would fail the bench's spec row, which then names it.
     - Spec rows orp8_setup_short_disturbed and andp4_setup_short_disturbed.
   * - N5
     - A pulse width given as a bound (0.377 ns at clock slew 0.225 ns) is a triangle that peaks at 85% of VDD when shortened by 30%, which a working cell may pass.
     - medium
     - None needed now. This is row K4. The bench runs the pulse widths at 0.1 ns, where they are edges, and signoff arcs passed the flip-flop at its point.
     - Row K4.
   * - N6
     - Two tenths of one short settling run agree within 1% while a node with a 1 us time constant is still far off. With 30% of excess power the 200 ns run stopped 24.8% high.
     - medium
     - Fixed. A run settles only when its last tenth agrees with that of the run before, each run four times longer.
     - tests/test_char.py, a run whose own tenths agree does not end the search, and the lost states of make char against their operating point.
   * - N7
     - The lowest clock rate was taken at tt and ss only, and ss leaks least. Off-currents at 125 C of 0.15/0.13 um devices were 308 pA at tt, 23 pA at ss and 2.21 nA at ff (NMOS), so droop at ff is 7 to 12 times faster.
     - medium
     - The note now says that ff sets the lowest rate, and `make corners` gives the ff, sf and fs table. CI makes only tt and ss.
     - Pending as unbuilt:review:droop_ff, with the ff figure of make corners.
   * - N8
     - No method gives the read pin of ulm_latbit_x1 its capacitance with the driver off, and the energy loads come from f10, where the memory cells have no load.
     - medium
     - Fixed for ulm_latbit_x1. Its RBL capacitance is the charge over swing of a source that moves RBL rail to rail with RE = 0, the larger of both stored values, and its energy load is the read bitline of an 8x8 column, 12.6 fF (the cell's sizing note). The other memory cells are not built and bind their own benches in the same way.
     - benches/power/entries.py simulates the RBL capacitance again and tests/test_power_entries.py holds it within 5%; the other memory cells stand pending as unbuilt:cell rows.
   * - N9
     - The energy bench takes leakage as the power just before the edges of held phases, the method that read -870 pW for Liberty.
     - low
     - Fixed. The leakage is the mean power of the held states at their operating point, each held inner node pinned to its rail, and a negative state fails the corner. The dynamic blocks read 52% to 94% less than before, and ulm_tspc_dff_x1 18% more at ss, where one of its states read -109 pW.
     - tests/test_char_energy.py, a static power just below zero fails and every state of the build's energy figures lies above zero at tt and ss.
   * - N10
     - rise_power and fall_power of a CLK group swapped pass both checks, because OpenSTA adds the two edges and the clock group test compares their sum.
     - low
     - Fixed. The held run gives the energy of the window after each clock edge, and each edge meets its own entry within 25%, or within 5% of the two entries of its group together, because the closing edge of ulm_andp4_x1 draws a tail of current that the 50 ns held phase sees and Liberty's 1.45 ns window does not (0.741 fJ against 0.482 fJ at tt).
     - tests/test_char_energy.py, the clock group test, with rise_power and fall_power swapped on a copy of the Liberty data, which fails.

Energy entries and the arcs figures
-----------------------------------

Two random mutation draws on copies of the project (one of them with seed 20261221) and the arcs report of a clean-clone run of 271a3c5 showed energy figures that nothing held. These rows come from those runs, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - An internal_power entry raised by half in both the committed and the built Liberty file passed every check (ulm_inv_x4 at 0.01 ns and 40 fF, ulm_inv_x1 fall_power at 0.1 ns and 20 fF, -0.181 to -0.272 fJ at tt), because signoff arcs compares each pin's energy at one grid point only.
     - medium
     - Fixed. Every entry of both files is simulated again in decks of our own, and each must lie within 5% or 0.002 fJ of its fresh figure.
     - make entries (benches/power/entries.py) and tests/test_power_entries.py, with both mutations and a cut to two thirds of every entry.
   * - E2
     - signoff arcs reported ulm_orp8_x1 A1 to A6 at 30.9 fJ against 18.86 fJ in Liberty, and ulm_tspc_dff_x1 Q at 6.94 fJ against 13.48 fJ, and passed both.
     - low
     - None needed in the Liberty files. A second simulation by their definition at the point of arcs gives 18.77 to 18.80 fJ and 13.48 fJ. arcs takes the data pin windows from the cell's own vectors, where the precharge of a falling input lies in both windows, and the CLK to Q window over the opening edge alone (6.87 fJ in our run).
     - tests/test_power_entries.py holds every entry; pending as open:review:arcs_energy_vectors and open:review:arcs_energy_dff_q, each with a 'tool:' reason.
   * - E3
     - The specify delay of (A => Y) fall in verilog/ulm_inv_x1.v changed from 0.062 to 0.069 ns passed, because the liberty check asks only that it lie in the table's range and the specify tests ran the writer on made-up tables.
     - low
     - Fixed. Each block states its table point, and every delay, setup, hold and width of every committed model must equal the Liberty entry there.
     - tests/test_specify_models.py, with that change and nine others on copies of the models.

Hold of the flip-flop at 10 MHz
-------------------------------

A bench with the 10 MHz clock found this row, not a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - D falling at any hold_rising entry of ulm_tspc_dff_x1 lost the captured 1 within a 50 ns high level (18 of 18 entries).
     - high
     - Fixed. Setup and hold runs hold 50 ns clock levels.
     - Spec row dff_hold_fall_10mhz.

Review of the latch bit
-----------------------

ulm_latbit_x1 went to one fresh reviewer with the specification, the plan and the cell's sizing note and schematic, before any array exists. The reviewer worked a column of eight bits in schematic ngspice with its own stand-ins for the word line drivers and the capture register, and reproduced the note's read edges at ss within 7 ps. Row L1 was then checked against the extracted cell through its ss Liberty file.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The rising RBL edge, from RE and from D through the open latch, meets the 0.5 ns data max_transition at ss by 25 ps (475 ps) only with schematic read pins of 0.549 fF. The reviewer's column reached 496 ps with 0.1 fF more on each pin and 524 ps with 0.2 fF. The extracted pin is 1.261 fF at ss (Liberty), so the column is 6.82 fF of wire, 1.90 fF of register and 8.83 fF of seven bits, 17.55 fF in all, where the ss Liberty gives a rise transition of 0.662 ns.
     - high
     - Open. The driver is resized on the extracted column, or the column gets a buffer before the capture register, with the latch array, whose routed column gives the real load. The reviewer found MP7 at 0.42 um and MP6 at 0.84 um at 436 ps with 0.2 fF more on each pin, short of the 0.7 fF that extraction adds. A schematic run with 0.712 fF added to every pin at ss (671 ps for the cell as sized, against 662 ps by Liberty) gave 500 ps for MP6 at 0.84 um with MP7 at 0.42 um and 450 ps for MP6 at 1.20 um with MP7 at 0.42 um, which a wider MP7 then loads further once extracted. The falling edge is 0.457 ns by the same Liberty reading.
     - Pending as open:review:latbit_rbl_rise. The array bench of the latch array at ss carries the fix.
   * - L2
     - Nothing bounds a WE pulse that must not write. With ideal 40 ps edges at the pin, 61 ps (stored 1) and 70 ps (stored 0) overwrite the bit at ss, and 33 ps and 34 ps at ff and -40 C. A glitch of a clock-gated decode on an unselected word is such a pulse.
     - medium
     - Binds the latch array. Its write word line is a decode gated by one clock level with the decode settled before that level opens, so no runt reaches WE, and the array bench at ff checks every unselected word. Liberty gives min_pulse_width high on WE at tt and ss.
     - The array bench of the latch array, pending as unbuilt:chip:latch_array_8x8.
   * - L3
     - The sizing benches load WE and RE with four bits and 2 fF, where a word line carries eight bits and its wire. With eight bits and 6 fF the RE edge goes from 168 ps to 351 ps and the RBL fall from 338 ps to 372 ps at ss in the reviewer's runs. The rise does not change.
     - low
     - None needed for the cell, because the fall keeps its margin. The latch array drives its word lines from its own drivers with the routed load.
     - The array bench of the latch array.
   * - L4
     - The note's ss energy column is at the Liberty supply of 1.08 V, while the library reports energy at 1.2 V at every corner.
     - low
     - Fixed in the note, which labels the column. The energy row of the library runs at 1.2 V (reports/energy_ss_1p20V_125C.md).
     - The note.
   * - L5
     - The note's idle leakage of 175 pA at tt could not be reproduced. The reviewer's operating points give 53 to 88 pA over the eight states of q, D and RBL, and the tt Liberty gives 91.9 pW (68.6 to 128.0 pW a state), about 77 pA at 1.2 V.
     - low
     - Fixed in the note. Its figure is the supply current of the cell at the end of an idle cycle of its energy bench, with the array's drivers and neighbours attached, and not an operating point of the cell alone. The note gives the Liberty figure beside it, and the leakage of the library is that of Liberty and of the energy bench, both taken at operating points.
     - Liberty leakage states of ulm_latbit_x1, compared by signoff arcs within 1.35.

Found sound by the same reading: the driver-off RBL capacitance in schematic (0.548 fF for either stored value), the kit's Metal2 figures and the column sums, the read energy at tt (20.95 fJ against 21.42 fJ for a read of a 1), the skewed corners (no read edge worse than at ss), the hold of D to the falling edge of WE at ff (-34 to -126 ps), and the feedback inverter, which fights a write of 1 only during the delay of the web inverter. Not reached: the extracted layout, the capture register's own hold against an RE launched at ff, and mismatch.
