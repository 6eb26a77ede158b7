# Layout synthesis

`ulpmemtest synth` turns a hand-written CDL netlist into a cell on ulm_site. z3 places the transistors in one PMOS and one NMOS row, a track model solved by CP-SAT or z3 wires them on Metal1 and Metal2, and klayout.db draws the cell, from which the LEF abstract is written.

## Geometry

Every cell is 5.04 um tall and a whole number of 0.48 um sites wide. The rails, the tap strips under them, the NWell and both pSD areas are drawn identically in every cell, so any two cells abut. NMOS Activ lies between y = 0.62 and 2.21 um, bottom-aligned, and PMOS Activ between 2.83 and 4.56 um, top-aligned. Devices wider than their band are folded into equal fingers.

Gates and diffusion contacts alternate on a half-column of 0.37 um, so the contacted gate pitch is 0.74 um. We use this instead of the 0.51 um minimum because a Metal1 stripe then fits on every half-column, and a Via1 landing (0.21 um wide) still clears the stripes beside it by 0.185 um. Each gate column has one poly contact at y = 2.52 um. A PMOS and an NMOS gate in one column are joined by one poly line, so they must be on the same net. A diffusion column shared by two devices of one net and used nowhere else gets no contact. Contacts of wide fingers stop at y = 1.765 um in the NMOS row and start at 3.275 um in the PMOS row, so tracks 5, 6 and 7 stay free of contact stripes and any net can cross any column between the rows. A device is folded into the least count of equal fingers that fits its band and lands on the 5 nm grid, so a 4.48 um PMOS becomes four fingers of 1.12 um. A width that no count splits into fingers of at least 0.30 um is refused.

A gate longer than 0.36 um no longer fits between two contacts one slot apart (Cnt.f). Such a finger takes as many whole slots as its length needs, 0.74 um for each slot less 0.38 um of contact and spacing, so gates up to 1.10 um take two slots. Its gate column sits in the middle of its span, on a diffusion column when the span is even. No gate of the other row may sit inside the span unless it is on that very column and of the same net, because a pad one half-column away would be 0.07 um from the long gate's pad (Gat.b). The poly is drawn at the full length over the channel and its end caps and narrows to 0.13 um towards the pad. Where the gap between the wide part and the pad would be a notch narrower than 0.18 um, the wide part runs on to the pad. A length of an odd number of 5 nm steps is split one step off centre, so every edge stays on the grid.

## Placement

z3 gives each finger a start slot and an orientation. Neighbours in adjacent slots share diffusion, which is allowed only where the touching terminals are one net. The objectives are minimised in this order:

1. slots, which set the width,
2. pairs of P and N gates on one net that do not share a column,
3. the sum of net spans in half-columns,
4. slot and orientation of each finger in name order, so the optimum is unique.

The model is Boolean, one variable for each finger and start slot, and z3's finite-domain solver handles it with native pseudo-Boolean constraints. The integer model of the first issue did not prove the width of an 18-device latch within 200 million resource units. Three things keep the search small:

- The width bound comes from the diffusion of each row. The fingers of a row form a multigraph with nets as nodes, a component with 2t odd nodes needs max(1, t) trails, and trails side by side need an empty slot between them. The solver then only has to find a placement that wide, without a proof, whenever the bound is met (t_orp8, 15 slots).
- The width is proven first on a model without net spans. The span terms are then added for exactly that many columns, and the search starts from the placement already found. Without that start, finding any placement of the least width with the span terms took two minutes for a 26-device register.
- Symmetric placements are cut before the search. Fingers that differ only in a gate net used nowhere else are ordered by name, and the first finger by name lies in the left half. Both cuts keep the placement that the last objective would pick.

Misaligned gates are counted by column. Each column where a P and an N gate of one net meet lines up one pair, so the misaligned pairs are all pairs of that net less those columns.

## Routing

Every signal net gets one Metal1 trunk on a track between 2 and 10 (y = 0.84 to 4.20 um), and every terminal of the net gets a stub from its contact stripe or gate pad to that trunk. A stub is either Metal1 in the terminal's own column, or Metal2 over Via1 at both ends where another net's trunk is in the way. A pin net's trunk is stretched to cover a Via1 landing at x = 0.24 + 0.48 k. Every trunk candidate is stretched further until it and the terminal shapes of its net reach the Metal1 minimum area, so a pin with a single gate pad and a trunk on track 6 still meets M1.d. VDD and VSS terminals run straight to their rails.

Each trunk and each stub has a small list of candidate shapes. Two candidates that break a Metal1, Metal2 or Via1 spacing, or a stub whose track differs from its trunk, may not be chosen together, and a trunk too small for Metal1 minimum area alone needs at least one Metal1 stub. This is one solver-neutral model, handed unchanged to CP-SAT or to z3. The objectives are Metal2 length, then Metal1 length, then the index of each choice, one objective for each choice in name order, so the optimum is unique and both solvers return the same layout. A Metal2 stub grows its Metal1 piece away from the trunk up to the rail, and on towards the trunk when a 0.30 um finger next to the rail still leaves it short of the minimum area.

## Placement that can be routed

Placement does not see the tracks, so its optimum can leave the router nothing. The gates of RE, qb and reb in the first columns of the latch bit reach only two tracks past the other trunks there. When the router proves a placement infeasible, a least unroutable set of nets is found by deletion. Each net in name order is left out, with its terminals, and stays out when the rest is still infeasible. Leaving nets out only removes constraints, so every placement that puts each finger touching the remaining nets in the same slot, with the same orientation where that moves one of those nets, and at the same width, is unroutable too. That conjunction is added to placement as one clause (a cut), and placement is solved again from the start, through every objective, under all cuts so far. The width is part of the cut because a wider cell lets trunks grow the other way and reach other pin landings.

Each step is a proof by the chosen routing solver and the deletion order is fixed, so both solvers make the same cuts and return the same layout. A feasibility check that is not decided fails the cell as unknown. After 32 cuts the cell fails as a reached limit, and when every placement is cut, placement itself is infeasible and the cell fails with the count of cuts. The cuts of each cell are in --stats and in reports/synth.md. The table comes from the runs of reports/synth.md and a run of nor2_one_track (2026-12-20).

| Case | Cuts | Least unroutable nets |
| --- | ---: | --- |
| t_latbit | 3 | reb, s, sb, then RE, reb, sb twice |
| ulm_latbit_x1 | 3 | q, qb, reb, then RE, qb, reb twice |
| t_cambit | 0 | none |
| nor2_one_track (one track, five sites) | 2, then infeasible | B, Y |

## Solvers

Every solve is single-threaded and seeded, and each z3 solve gets a fresh context so its resource count and search do not depend on what ran before in the process. z3 places with its finite-domain solver, proving each optimum by tightening a pseudo-Boolean bound until the solver answers unsat. z3 routes with its core-guided MaxSAT engine, with one soft clause for each costed option and one priority level for each objective. Bisection on a bound did not prove the Metal1 length of t_orp8 within 200 million units, where MaxSAT took about four million. CP-SAT proves each objective in turn and fixes it before the next. A result of unknown, a limit reached before the proof (z3 resource count, CP-SAT conflicts or deterministic time) or infeasibility ends the cell with its name, and no GDS or LEF is left behind. `synth --all` goes on with the other cells, writes --stats for every cell with the failures marked, and exits non-zero when any cell failed.

## Departures from the first plan

| Item | Plan | Built | Reason |
| --- | --- | --- | --- |
| Contacted gate pitch | not fixed, 0.51 um minimum | 0.74 um | Metal1 on every half-column and room for a Via1 landing |
| Metal2 in a cell | vertical tracks at x = 0.24 + 0.48 k | stubs at the terminal's own column | a stub must sit over its contact column |
| Routing model | one trunk per net, stubs on poly, Metal1 or Metal2 | one trunk per net, a chosen stub per terminal | per-terminal choices keep the model small and both solvers prove the optimum |
| z3 routing | same model as CP-SAT | same model, MaxSAT | bounds on arithmetic and on pseudo-Boolean sums did not reach a proof for an eight-input N-block within 200 million resource units |
| z3 placement | slot integers | one Boolean for each finger and start slot, width first | the integer model did not prove the width of an 18-device latch within 200 million resource units |
| Gate length | 0.13 um | 0.13 um and longer, in whole slots | keepers and low-leakage devices |

The stress netlists of tests/cases/stress size the solver effort beyond the library cells (reports/synth.md). The z3 layouts of the library cells pass drc, lvs and abutment in their own partial run of `signoff run signoff/ulm.toml`, and a test holds them byte for byte equal to the CP-SAT layouts. Eight of the stress netlists are synthesised with both solvers and checked by `signoff run signoff/ulm_stress.toml --only drc,lvs,lef,abutment` in every CI run (`make stress`), the z3 layouts without lef. The 26-device register t_dffr is a miss and stands in signoff/pending. It proves its width and its gate alignment but reaches the placement count of 200 million before its net span is proven, so its placement never reaches the router.

A Metal1 piece of a pin net that joins the pin only through Metal2 is written to the LEF as an obstruction, so the router lands only on the labelled piece.
