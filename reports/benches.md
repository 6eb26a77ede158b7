# Design decks, one per bench

The schematic design decks under benches/sizing, benches/dynamic, benches/flop and benches/clock came as 56 files, one copy of each bench for every corner. The copies differed only in `.lib cornerMOSlv.lib mos_CORNER`, `.temp`, the supply and the numbers written from it (thresholds such as val=0.54 against 0.6, and the supply in the energies), and most of them pasted the netlists of the library cells they use. The two chain_fine decks differed in their clock ramps as well. They are now 26 decks, one for each bench, and the 56 old files are removed. Every figure of every old deck was compared with the new deck at the same corner on 2026-12-20, and all 6220 agree in every printed digit.

## The new decks

Each deck is a bench of signoff/ulm_design.toml and runs with `signoff sim signoff/ulm_design.toml BENCH --corner NAME[,NAME]`, with `--schematic` where its cells are schematic. signoff supplies the models, the temperature, the parameter vdd and the cells: from cdl/CELL.cdl with `--schematic`, otherwise extracted from the CP-SAT layout. The configuration includes the locked signoff/ulm.limits.toml for tt_1p20V_25C and ss_1p08V_125C, adds ff_1p32V_m40C and ff_1p32V_125C as signoff/ulm_corners.toml defines them, and has no spec rows.

- No deck holds a corner, a temperature or a supply value. Each feeds its sources from `{vdd}` and writes its thresholds and energies in .control from the supply source, `let vs = @vdd[dc]`, so that a threshold of half the supply is `val=$&half` with `let half = 0.5*vs`.
- The library cells are instantiated by name. The pasted copies of ulm_inv_x1, ulm_andp4_x1, ulm_orp8_x1 and ulm_tspc_dff_x1 were the same devices as cdl/CELL.cdl in every old deck, except the flip-flop of the dff decks, which had its widths as parameters. In dff_final those parameters held the chosen widths, and in final_inv, final_nor2A and final_nor2B the inverter and NOR2 with their widths as parameters held those of ulm_inv_x1 and ulm_nor2_x1, so these decks now use the cells. The unit inverter of the drive decks (ulm_inv_x1 with pins in another order) and the driver chain of drive_kitinv4 (ulm_inv_x4 at fixed widths) are now those cells.
- Variants for a sweep or a design alternative stay in their decks: cell with its widths as parameters in drive_inv4.sp, cell as a wrapper that puts the kit cell's pins in the bench's order in the kit FO4 decks, orp8_latch_vss, orp8_latch_vss_swapped, orp8_latch_vss_long, andp4_latch_vdd and andp4_latch_vdd_swapped in the dip decks, dff_widths (ulm_tspc_dff_x1 with its widths as parameters, renamed so that signoff does not replace it with the cell) in dff_sweep.sp, and buffer in clkbuf_sweep.sp.
- A loop inside a deck names each figure with its point, so that signoff sim lists them apart: tphl_n1100 (NMOS width in nm) in drive_inv4.sp, low_fails_120ps (clock width) in the pulse decks, e_toggle_mn1_42 (device and width in 10 nm) in dff_sweep.sp, dr_s5 (place in the sweep) in clkbuf_sweep.sp and wrong_bits_550ps (clock ramp) in the chain decks. dff_sweep.sp runs its variants as nested loops over device and width.
- The chain decks are written by benches/flop/chains.py from a list of ramps, and the first line of each deck gives the command. A deck keeps all its chains in one transient run as before. chain_sweep.sp has 148 lines against 1435 for each old copy, and its bit checks are one loop over ramps and stages. The fast-corner ramps next to the failing one differ by corner (525 ps to 600 ps at 125 C, 1.1 ns to 1.4 ns at -40 C), so they are two decks, chain_fine_125C.sp and chain_fine_m40C.sp.
- The single-value loops of the FO4 decks (foreach w 0.42) and their echo lines are gone. The echo lines repeated meas figures at six digits.

## Kit cells

Kit cells need nothing in the deck. signoff sim supplies each sg13g2 cell that a deck instantiates from the kit's libs.ref/sg13g2_stdcell/spice netlist, with the same text, drops the deck's `.include sg13g2_stdcell.spice`, and runs a deck whose only cells are kit cells (kitinv.sp, kitnor2A.sp, kitnor2B.sp).

## Comparison

Each old deck ran as the notes say: ngspice 45, `ngspice -b DECK` from a scratch folder holding a copy of the kit's .spiceinit, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2. The chain and clock decks included the netlists that `signoff extract signoff/ulm.toml ulm_tspc_dff_x1 ulm_andp4_x1 ulm_orp8_x1` wrote from the CP-SAT layouts of the day, and these are the same files as the ones that signoff sim extracted for the new decks. Each new deck ran with the command of its row, with `--out build/benches_rewrite/new/BENCH -j 1` added. All ran on one 8-core machine shared with other work, at most three ngspice processes at a time, each on one thread.

Every figure that an old deck printed, as NAME = VALUE from meas and print or as a field of an echo line, was paired with the new deck's figure of the same name, or of that name with its point suffix, in the order printed. A pair agrees when both print the same number. Where the new figure has more digits than the old one (an old echo line against a new print), the new figure must lie within half a unit of the old figure's last digit. An old echo field that repeats a meas of the same deck is not counted again, since that meas is compared, and the labels of echo lines (cell, corner, pin, width, ramp) are not figures. The largest difference is the largest of |old - new| over a deck's pairs, and 0 means that every pair agrees.

### Sizing

| Old decks | New deck | Command | Corners | Figures | Largest difference | Run |
| --- | --- | --- | --- | ---: | ---: | --- |
| final_inv_tt.sp, final_inv_ss.sp | benches/sizing/final_inv.sp | `signoff sim signoff/ulm_design.toml final_inv --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 18 | 0 | 2026-12-20 |
| final_nor2A_tt.sp, final_nor2A_ss.sp | benches/sizing/final_nor2A.sp | `signoff sim signoff/ulm_design.toml final_nor2A --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 18 | 0 | 2026-12-20 |
| final_nor2B_tt.sp, final_nor2B_ss.sp | benches/sizing/final_nor2B.sp | `signoff sim signoff/ulm_design.toml final_nor2B --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 18 | 0 | 2026-12-20 |
| kitinv_tt.sp, kitinv_ss.sp | benches/sizing/kitinv.sp | `signoff sim signoff/ulm_design.toml kitinv --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 18 | 0 | 2026-12-20 |
| kitnor2A_tt.sp, kitnor2A_ss.sp | benches/sizing/kitnor2A.sp | `signoff sim signoff/ulm_design.toml kitnor2A --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 18 | 0 | 2026-12-20 |
| kitnor2B_tt.sp, kitnor2B_ss.sp | benches/sizing/kitnor2B.sp | `signoff sim signoff/ulm_design.toml kitnor2B --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 18 | 0 | 2026-12-20 |
| drive_inv4_tt.sp, drive_inv4_ss.sp | benches/sizing/drive_inv4.sp | `signoff sim signoff/ulm_design.toml drive_inv4 --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 42 | 0 | 2026-12-20 |
| drive_kitinv4_tt.sp, drive_kitinv4_ss.sp | benches/sizing/drive_kitinv4.sp | `signoff sim signoff/ulm_design.toml drive_kitinv4 --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 14 | 0 | 2026-12-20 |
| andp4_final_tt.sp, andp4_final_ss.sp | benches/sizing/andp4_final.sp | `signoff sim signoff/ulm_design.toml andp4_final --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 116 | 0 | 2026-12-20 |
| orp8_final_tt.sp, orp8_final_ss.sp | benches/sizing/orp8_final.sp | `signoff sim signoff/ulm_design.toml orp8_final --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 124 | 0 | 2026-12-20 |
| andp4_kitand4_tt.sp, andp4_kitand4_ss.sp | benches/sizing/andp4_kitand4.sp | `signoff sim signoff/ulm_design.toml andp4_kitand4 --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 60 | 0 | 2026-12-20 |
| orp8_kitor4_tt.sp, orp8_kitor4_ss.sp | benches/sizing/orp8_kitor4.sp | `signoff sim signoff/ulm_design.toml orp8_kitor4 --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 60 | 0 | 2026-12-20 |
| andp4_pulse_tt.sp, andp4_pulse_ss.sp | benches/sizing/andp4_pulse.sp | `signoff sim signoff/ulm_design.toml andp4_pulse --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 420 | 0 | 2026-12-20 |
| orp8_pulse_tt.sp, orp8_pulse_ss.sp | benches/sizing/orp8_pulse.sp | `signoff sim signoff/ulm_design.toml orp8_pulse --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 420 | 0 | 2026-12-20 |

The three final decks were run a second time after they were changed to use the cells (2026-12-20), and their 54 figures again equal those of the old decks.

### Dynamic blocks

| Old decks | New deck | Command | Corners | Figures | Largest difference | Run |
| --- | --- | --- | --- | ---: | ---: | --- |
| andp4_dip_tt.sp, andp4_dip_ss.sp, andp4_dip_ffm40.sp, andp4_dip_ff125.sp | benches/dynamic/andp4_dip.sp | `signoff sim signoff/ulm_design.toml andp4_dip --corner tt_1p20V_25C,ss_1p08V_125C,ff_1p32V_125C,ff_1p32V_m40C --schematic` | all four | 260 | 0 | 2026-12-20 |
| orp8_dip_tt.sp, orp8_dip_ss.sp, orp8_dip_ffm40.sp, orp8_dip_ff125.sp | benches/dynamic/orp8_dip.sp | `signoff sim signoff/ulm_design.toml orp8_dip --corner tt_1p20V_25C,ss_1p08V_125C,ff_1p32V_125C,ff_1p32V_m40C --schematic` | all four | 332 | 0 | 2026-12-20 |
| andp4_hold_tt.sp, andp4_hold_ss.sp, andp4_hold_ff125.sp | benches/dynamic/andp4_hold.sp | `signoff sim signoff/ulm_design.toml andp4_hold --corner tt_1p20V_25C,ss_1p08V_125C,ff_1p32V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_125C | 93 | 0 | 2026-12-20 |
| orp8_hold_tt.sp, orp8_hold_ss.sp, orp8_hold_ff125.sp | benches/dynamic/orp8_hold.sp | `signoff sim signoff/ulm_design.toml orp8_hold --corner tt_1p20V_25C,ss_1p08V_125C,ff_1p32V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_125C | 93 | 0 | 2026-12-20 |
| andp4_share_tt.sp, andp4_share_ss.sp | benches/dynamic/andp4_share.sp | `signoff sim signoff/ulm_design.toml andp4_share --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 56 | 0 | 2026-12-20 |
| orp8_share_tt.sp, orp8_share_ss.sp | benches/dynamic/orp8_share.sp | `signoff sim signoff/ulm_design.toml orp8_share --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 56 | 0 | 2026-12-20 |

### Flip-flop

| Old decks | New deck | Command | Corners | Figures | Largest difference | Run |
| --- | --- | --- | --- | ---: | ---: | --- |
| dff_final_tt.sp, dff_final_ss.sp | benches/flop/dff_final.sp | `signoff sim signoff/ulm_design.toml dff_final --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 160 | 0 | 2026-12-20 |
| dff_sweep_tt.sp, dff_sweep_ss.sp | benches/flop/dff_sweep.sp | `signoff sim signoff/ulm_design.toml dff_sweep --corner tt_1p20V_25C,ss_1p08V_125C --schematic` | tt_1p20V_25C, ss_1p08V_125C | 3510 | 0 | 2026-12-20 |
| chain_sweep_ffm40.sp, chain_sweep_ff125.sp | benches/flop/chain_sweep.sp | `signoff sim signoff/ulm_design.toml chain_sweep --corner ff_1p32V_m40C`, and the same with `--corner ff_1p32V_125C` | ff_1p32V_m40C, ff_1p32V_125C | 40 | 0 | 2026-12-20 |
| chain_fine_ff125.sp | benches/flop/chain_fine_125C.sp | `signoff sim signoff/ulm_design.toml chain_fine_125C --corner ff_1p32V_125C` | ff_1p32V_125C | 8 | 0 | 2026-12-20 |
| chain_fine_ffm40.sp | benches/flop/chain_fine_m40C.sp | `signoff sim signoff/ulm_design.toml chain_fine_m40C --corner ff_1p32V_m40C` | ff_1p32V_m40C | 8 | 0 | 2026-12-20 |

The chain decks are extracted and run without --schematic. They are written by `python3 benches/flop/chains.py 250p 375p 500p 625p 750p 875p 1n 1.5n 2n 3n`, `python3 benches/flop/chains.py 525p 550p 575p 600p` and `python3 benches/flop/chains.py 1.1n 1.2n 1.3n 1.4n`. Their netlists are those of the old decks, with each chain named by its ramp in ps instead of its place in the list. On the shared machine the old chain decks took 148 s to 154 s for four chains and 516 s to 525 s for ten, and the new ones 132 s to 147 s and 562 s to 586 s.

### Clock buffer

| Old decks | New deck | Command | Corners | Figures | Largest difference | Run |
| --- | --- | --- | --- | ---: | ---: | --- |
| clkbuf_sweep_tt.sp, clkbuf_sweep_ss.sp | benches/clock/clkbuf_sweep.sp | `signoff sim signoff/ulm_design.toml clkbuf_sweep --corner tt_1p20V_25C,ss_1p08V_125C` | tt_1p20V_25C, ss_1p08V_125C | 240 | 0 | 2026-12-20 |

The loads are extracted, so this deck runs without --schematic. The old decks included build/extracted/*.spice from the project's root.

## Limits of this result

The figures agree because the circuits are the same device for device and in the same order, and the thresholds and supply factors are the same numbers: `$&half` prints 0.54 for the 0.54 of the old ss deck. The extra model libraries that signoff loads (HV MOS, resistors, capacitors, HBT, diodes, bond pad) and its `.option seed=1` change no figure of these decks. A change to cdl/CELL.cdl or to a CP-SAT layout now reaches every deck that uses that cell, where the pasted copies kept the old netlist. The equality holds for the layouts of 2026-12-20; the chain and clock decks rerun on a later layout give that layout's figures.
