# Layout synthesis

This note describes how `ulpmemtest synth` turns a hand-written CDL netlist into a cell on ulm_site. It differs from the first plan in four places, listed at the end.

## Geometry

Every cell is 5.04 um tall and a whole number of 0.48 um sites wide. The rails, the tap strips under them, the NWell and both pSD areas are drawn identically in every cell, so any two cells abut. NMOS Activ lies between y = 0.62 and 2.21 um, bottom-aligned, and PMOS Activ between 2.83 and 4.56 um, top-aligned. Devices wider than their band are folded into equal fingers.

Gates and diffusion contacts alternate on a half-column of 0.37 um, so the contacted gate pitch is 0.74 um. We use this instead of the 0.51 um minimum because a Metal1 stripe then fits on every half-column, and a Via1 landing (0.21 um wide) still clears the stripes beside it by 0.185 um. Each gate column has one poly contact at y = 2.52 um. A PMOS and an NMOS gate in one column are joined by one poly line, so they must be on the same net. A diffusion column shared by two devices of one net and used nowhere else gets no contact. Contacts of wide fingers stop at y = 1.765 um in the NMOS row and start at 3.275 um in the PMOS row, so tracks 5, 6 and 7 stay free of contact stripes and any net can cross any column between the rows. A width that cannot be split into equal fingers on the 5 nm grid is refused.

## Placement

z3 gives each finger a gate slot and an orientation. Neighbours in adjacent slots share diffusion, which is allowed only where the touching terminals are one net. Fingers that differ only in a gate net used nowhere else are ordered by name, which removes equal-cost permutations (the eight inputs of an N-block) without changing the optimum. The objectives are minimised in this order:

1. slots, which set the width,
2. pairs of P and N gates on one net that do not share a column,
3. the sum of net spans in half-columns,
4. slot and orientation of each finger in name order, so the optimum is unique.

## Routing

Every signal net gets one Metal1 trunk on a track between 2 and 10 (y = 0.84 to 4.20 um), and every terminal of the net gets a stub from its contact stripe or gate pad to that trunk. A stub is either Metal1 in the terminal's own column, or Metal2 over Via1 at both ends where another net's trunk is in the way. A pin net's trunk is stretched to cover a Via1 landing at x = 0.24 + 0.48 k. VDD and VSS terminals run straight to their rails.

Each trunk and each stub has a small list of candidate shapes. Two candidates that break a Metal1, Metal2 or Via1 spacing, or a stub whose track differs from its trunk, may not be chosen together, and a trunk too small for Metal1 minimum area alone needs at least one Metal1 stub. This is one solver-neutral model, handed unchanged to CP-SAT or to z3. The objectives are Metal2 length, then Metal1 length, then the index of each choice in name order, so both solvers return the same layout.

## Solvers

Every solve is single-threaded and seeded, and each z3 solve gets a fresh context so its resource count and search do not depend on what ran before in the process. z3 places with linear integer arithmetic and routes with its finite-domain solver, which keeps the routing choices as native pseudo-Boolean constraints. Optima are proven by tightening the bound until the solver answers unsat. A result of unknown, a limit reached before the proof (z3 resource count, CP-SAT conflicts or deterministic time) or infeasibility ends the run with the cell's name and a non-zero exit, and no GDS or LEF is left behind.

## Departures from the first plan

| Item | Plan | Built | Reason |
| --- | --- | --- | --- |
| Contacted gate pitch | not fixed, 0.51 um minimum | 0.74 um | Metal1 on every half-column and room for a Via1 landing |
| Metal2 in a cell | vertical tracks at x = 0.24 + 0.48 k | stubs at the terminal's own column | a stub must sit over its contact column |
| Routing model | one trunk per net, stubs on poly, Metal1 or Metal2 | one trunk per net, a chosen stub per terminal | per-terminal choices keep the model small and both solvers prove the optimum |
| z3 routing | same model as CP-SAT | same model, finite-domain solver | arithmetic objectives did not reach a proof for an eight-input N-block within 200 million resource units |

None of the six cells of the first issue uses Metal2. The four netlists of tests/cases/stress (a flip-flop, an eight-input N-block, an inverter with kit x4 sizes and a two-stage x8 buffer) do. In a `signoff run --only drc,lvs,lef,abutment` of 2026-12-19 on a configuration holding only those four, outside CI, all four passed, and both solvers drew them byte for byte alike. A Metal1 piece of a pin net that joins the pin only through Metal2 is written to the LEF as an obstruction, so the router lands only on the labelled piece.
