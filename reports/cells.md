# Cells at each corner

Each cell of cells.txt is characterised on its own at every corner on the R+C netlist with stress
parameters, and signoff judges it (`--only logic,liberty,arcs,reference`, signoff 1.6c) in a scratch
configuration of that corner. A cell enters the corner's library, liberty/CORNER/, when its median error
against the kit's tables is at most 10% and every delay and slew item of signoff's arcs check passes. The
library is then written from the same run records (`snorc lib --from-runs`), and liberty/CORNER/cells.txt
lists its cells. Each cell's own library of the corner is written from the same records to
tests/cases/block/liberty/CORNER/CELL.lib for the block, whether or not the released library holds it, and
each corner below names the cells that the released library leaves out. You rerun one corner, and then this
report, from the project's root:

```
python -m snorc.compare.cells run CORNER --jobs 8
python -m snorc.compare.cells report
```

Transients count two for each simulated point of every arc state (grid points, centres and points added
by refinement) and for each slew of every state in which an input toggles while the outputs hold, one for
each input edge. A flop's constraint entry counts its search's probes and its reference. Core-minutes are the summed wall-clock time of the cell's ngspice jobs, each one process on
one thread, so they exceed the CPU time where more processes ran than the machine has cores. The worst
centre is the largest share of the bound (5% or 2 ps) by which a delay or transition table, interpolated at
the centre of a grid cell, misses the simulated centre, over every state and the default arc, first on the
kit's grid and then on the index that refinement ends with. Points added are the slews and loads that each
arc's index gained. The kit median is the median absolute error of every delay and slew entry of the
cell, `when` arcs included, from signoff's reference table, with the signed median beside it. signoff
takes every entry of the written tables and interpolates the kit's table at the points that refinement
added, so the median is also given at the kit's own grid points, and a cell must meet 10% in both. The worst
item is the delay or slew entry of signoff's arcs check that lies furthest outside the range of ngspice
figures that signoff gives for it, as a share of 5% or 2 ps. A share above 1 fails. The worst grid-point
item is the entry at one of the kit's grid points that lies furthest outside that range, as a signed
percentage of the nearest ngspice figure.

## Edge start and output loads

Each grid point runs one transient for each input edge, and each starts from the DC operating point of
its input level. Every output of the cell carries the point's load. On the grid, the tables and
signoff's ngspice must then agree within 2%. A second edge in the same transient inherits the charge
that the first left on a floating stack node. tests/test_edge_start.py shows this on mux2i_4's S to Y
@!A0&A1 rise at tt (23.05 ps, 0.5 fF), which takes 106.89 ps as the second edge and 111.05 ps from the
operating point (-3.75%). An output left open changes the internal nodes that the output under test
depends on. A tt run on 2026-12-20 with the decks of commit 22ade69 started every edge from the
operating point but left COUT open. Its worst grid-point items were -0.27% for mux2i_4 and +3.30% for
fa_2 (A to SUM, default rise, 708.2 ps against 685.5 ps at 53.13 ps and 34.65 fF). The runs below apply
both rules.

## Grid refinement

OpenSTA interpolates a table linearly in its index values, so a table errs most near the centres of its
grid cells. After the sweep of an arc, snorc simulates the centre of every grid cell in the same state and
deck and compares the bilinear value of each delay and transition table with it. Where a centre misses by
more than half of 5% or 2 ps, the cell's slew midpoint, load midpoint or both are added to the arc's index:
the axis with the larger second difference across the cell, both where the two are within a factor of 2.
Every state of the arc takes the same index, and the kit's points stay. After at most two rounds, an arc
whose centres still miss by more than the whole bound leaves its cell out of the corner. Each table size
has a template of its own, because yosys-abc refuses a table whose index is not its template's size.

The libraries of commit 7f950b7 were scored against ngspice at random points between the grid points
(`python -m snorc.compare.draw LIBRARY --corner CORNER --points 8 --seed 1 --jobs 2`, 2026-12-20). The
score is not a gate. No draw exceeded the bound.

| library | draws | arcs | above 1.0 | worst share of the bound |
|---|---:|---:|---:|---|
| tt_025C_1v80 | 136 | 17 | 0 | 0.42 (mux2i_4 A0 to Y @A1&!S cell_fall at 0.963 ns, 5.15 fF) |
| ss_n40C_1v60 | 104 | 13 | 0 | 0.37 (fa_2 B to SUM @A&!CIN fall_transition at 4.86 ns, 36.6 fF) |
| ss_100C_1v60 | 32 | 4 | 0 | 0.37 (nand2_1 B to Y @A rise_transition at 3.94 ns, 151 fF) |

## tt_025C_1v80

Run: `python -m snorc.compare.cells run tt_025C_1v80 --jobs 2` at commit 24775c0 on 2026-12-20; then `python -m snorc.compare.cells run tt_025C_1v80 --jobs 3 --cells sdfxtp_1` at commit c932b1c on 2026-12-21; then `python -m snorc.compare.cells run tt_025C_1v80 --jobs 4 --from-runs --cells sdfxtp_1` at commit fade357 on 2026-12-21.
signoff's median over the cells it judged is 5.92%.

| cell | transients | core-minutes | worst centre, kit grid | worst centre, refined | points added | kit median (signed) | kit median at the kit's points | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---|---|---|---:|---:|---|---|---|
| a2bb2o_1 | 2548 | 39.4 | 0.64 (B2-X-111 cell_rise) | 0.48 (B2-X-011 cell_rise) | B1-X +1 slews +0 loads, B2-X +1 slews +0 loads | 7.28% (+6.9%) | 7.35% | 0.36 (delay/A2_N-X@!A1_N&B1&!B2/fall/between) | -0.75% (slew/B2-X@A1_N&A2_N&B1/rise) | yes |
| mux2i_4 | 2548 | 91.3 | 1.29 (A0-Y-10 cell_fall) | 0.50 (A0-Y-10 cell_fall) | A0-Y +5 slews +3 loads, A1-Y +4 slews +3 loads, S-Y +2 slews +2 loads | 4.05% (+2.6%) | 3.60% | 0.26 (delay/S-Y@!A0&A1/fall/between) | -0.24% (slew/A1-Y@!A0&S/fall) | yes |
| fa_2 | 4200 | 114.7 | 0.67 (B-SUM-11 fall_transition) | 0.48 (CIN-SUM-11 fall_transition) | A-COUT +1 slews +0 loads, A-SUM +2 slews +0 loads, B-COUT +2 slews +0 loads, B-SUM +2 slews +0 loads, CIN-COUT +1 slews +1 loads, CIN-SUM +1 slews +0 loads | 4.50% (+3.4%) | 4.49% | 0.41 (slew/A-SUM@B&!CIN/fall/between) | -0.59% (slew/A-SUM@!B&CIN/rise) | yes |
| ebufn_8 | 1656 | 42.9 | 1.59 (disable cell_fall) | 0.66 (disable cell_fall) | TE_B-Z +6 slews +6 loads | 7.42% (+7.4%) | 10.18% | 0.34 (delay/A-Z/rise/between) | -0.24% (delay/TE_B-Z~neg/rise) | no, kit median 10.18% at the kit's grid points (limit 10%), 7.42% over the refined index, where the kit's table is interpolated at the added points |
| sdfxtp_1 | 14591 | 362.3 | 5.82 (greatest fall_constraint) | 3.59 (greatest rise_constraint) | D-setup_rising +2 slews +1 loads, D-hold_rising +2 slews +1 loads, SCD-setup_rising +2 slews +1 loads, SCD-hold_rising +1 slews +0 loads, SCE-setup_rising +1 slews +1 loads, SCE-hold_rising +2 slews +1 loads, CLK-min_pulse_width fall_constraint +1 slews +0 loads, CLK-min_pulse_width rise_constraint +1 slews +0 loads | | | | | no, `snorc lib` failed: snorc lib: no cell left to write at tt_025C_1v80: sky130_fd_sc_hd__sdfxtp_1 D-setup_rising: greatest rise_constraint at clock slew 0.1325 ns, pin slew 0.1325 ns is 1.40 of the bound after 1 rounds (table 135.1 ps, ngspice 126.3 ps); sky130_fd_sc_hd__sdfxtp_1 D-hold_rising: greatest fall_constraint at clock slew 0.75 ns, pin slew 0.1325 ns is 2.66 of the bound after 1 rounds (table -23.44 ps, ngspice -18.12 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-setup_rising: greatest rise_constraint at clock slew 0.1325 ns, pin slew 0.1325 ns is 1.38 of the bound after 1 rounds (table 162.3 ps, ngspice 151.9 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-hold_rising: greatest rise_constraint at clock slew 1.25 ns, pin slew 0.255 ns is 1.69 of the bound after 1 rounds (table -89.53 ps, ngspice -97.81 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-setup_rising: greatest rise_constraint at clock slew 1 ns, pin slew 0.75 ns is 1.74 of the bound after 1 rounds (table 228.3 ps, ngspice 210 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-hold_rising: greatest rise_constraint at clock slew 1.25 ns, pin slew 0.1325 ns is 3.59 of the bound after 1 rounds (table -31.25 ps, ngspice -38.44 ps) |
| inv_1 | 512 | 0.6 | 1.12 (A-Y cell_fall) | 0.45 (A-Y cell_fall) | A-Y +4 slews +5 loads | 7.41% (+7.4%) | 6.76% | 0.25 (delay/A-Y/fall/between) | -0.44% (slew/A-Y/fall) | yes |
| buf_1 | 208 | 0.3 | 0.64 (A-X cell_rise) | 0.49 (A-X cell_rise) | A-X +1 slews +0 loads | 7.51% (+7.5%) | 7.56% | 0.37 (delay/A-X/fall/between) | -0.42% (slew/A-X/fall) | yes |
| nand2_1 | 1014 | 1.7 | 1.07 (A-Y-1 cell_fall) | 0.48 (B-Y-1 cell_fall) | A-Y +4 slews +5 loads, B-Y +4 slews +4 loads | 7.85% (+7.8%) | 8.10% | 0.37 (delay/B-Y/fall/between) | -0.46% (slew/A-Y/fall) | yes |

tests/cases/block/liberty/tt_025C_1v80/ holds a2bb2o_1, mux2i_4, fa_2, ebufn_8, inv_1, buf_1, nand2_1, sdfxtp_1.
Of these the released library leaves out ebufn_8 (kit median 7.42%, 10.18% at the kit's points), sdfxtp_1 (left out by refinement, kit median of its block library 5.81%, 5.81% at the kit's points, and signoff's median of its constraints against the kit (kit_median_error_tt_025C_1v80_constraints_pct) 9.20%).

Rough comparisons that failed in the scratch run (those of cells in the library stand in
signoff/pending):

- sky130_fd_sc_hd__nand2_1/tt_025C_1v80/leakage/!A&!B: Liberty gives 0.009994 pW; all sources in ngspice give 3.304 pW at the configured gmin and 0.0136 pW at 1e-15

## ss_n40C_1v60

Run: `python -m snorc.compare.cells run ss_n40C_1v60 --jobs 2` at commit 24775c0 on 2026-12-20; then `python -m snorc.compare.cells run ss_n40C_1v60 --jobs 2 --resume --cells sdfxtp_1` at commit f5f08d3 on 2026-12-21; then `python -m snorc.compare.cells run ss_n40C_1v60 --jobs 4 --resume --cells sdfxtp_1` at commit f5f08d3 on 2026-12-21.
signoff's median over the cells it judged is 9.55%.

| cell | transients | core-minutes | worst centre, kit grid | worst centre, refined | points added | kit median (signed) | kit median at the kit's points | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---|---|---|---:|---:|---|---|---|
| a2bb2o_1 | 2890 | 44.7 | 0.77 (B2-X-111 fall_transition) | 0.46 (A1_N-X-000 cell_fall) | B1-X +2 slews +0 loads, B2-X +2 slews +1 loads | 8.92% (-8.9%) | 9.08% | 0.42 (delay/B2-X/rise/between) | -0.84% (slew/A2_N-X@!A1_N&B1&!B2/rise) | yes |
| mux2i_4 | 3436 | 126.2 | 1.28 (A0-Y-10 cell_fall) | 0.50 (A1-Y-11 cell_fall) | A0-Y +7 slews +5 loads, A1-Y +6 slews +4 loads, S-Y +3 slews +3 loads | 11.96% (-11.4%) | 12.33% | 0.27 (delay/A0-Y@!A1&!S/fall/between) | -0.45% (slew/A0-Y@!A1&!S/rise) | no, kit median 11.96% (limit 10%) |
| fa_2 | 5140 | 128.4 | 1.23 (CIN-SUM-00 fall_transition) | 0.57 (CIN-COUT-01 fall_transition) | A-COUT +1 slews +0 loads, A-SUM +2 slews +0 loads, B-COUT +3 slews +2 loads, B-SUM +2 slews +0 loads, CIN-COUT +3 slews +3 loads, CIN-SUM +2 slews +1 loads | 9.33% (-9.3%) | 9.83% | 0.40 (delay/CIN-SUM@!A&!B/rise/between) | +0.60% (slew/A-SUM@B&!CIN/rise) | yes |
| ebufn_8 | 1398 | 27.0 | 1.60 (disable cell_fall) | 0.95 (disable cell_fall) | A-Z +1 slews +0 loads, TE_B-Z +7 slews +3 loads | 12.67% (-5.4%) | 12.44% | 0.42 (slew/A-Z/fall/between) | -0.19% (delay/TE_B-Z~neg/fall) | no, kit median 12.67% (limit 10%) |
| sdfxtp_1 | 17575 | 507.1 | 29.92 (greatest rise_constraint) | 14.64 (greatest rise_constraint) | D-setup_rising +2 slews +2 loads, D-hold_rising +2 slews +1 loads, SCD-setup_rising +2 slews +2 loads, SCD-hold_rising +2 slews +1 loads, SCE-setup_rising +2 slews +2 loads, SCE-hold_rising +1 slews +1 loads, CLK-min_pulse_width fall_constraint +2 slews +0 loads, CLK-min_pulse_width rise_constraint +1 slews +0 loads | | | | | no, `snorc lib` failed: snorc lib: no cell left to write at ss_n40C_1v60: sky130_fd_sc_hd__sdfxtp_1 D-setup_rising: greatest rise_constraint at clock slew 3.125 ns, pin slew 0.6325 ns is 7.32 of the bound after 1 rounds (table -110.2 ps, ngspice -80.63 ps); sky130_fd_sc_hd__sdfxtp_1 D-hold_rising: greatest rise_constraint at clock slew 1.877 ns, pin slew 0.6325 ns is 14.64 of the bound after 1 rounds (table 7.731 ps, ngspice -21.56 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-setup_rising: greatest rise_constraint at clock slew 3.125 ns, pin slew 0.6325 ns is 10.43 of the bound after 1 rounds (table -58.66 ps, ngspice -37.79 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-hold_rising: greatest rise_constraint at clock slew 1.877 ns, pin slew 0.6325 ns is 6.86 of the bound after 1 rounds (table -41.26 ps, ngspice -62.8 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-setup_rising: greatest rise_constraint at clock slew 3.125 ns, pin slew 0.6325 ns is 11.06 of the bound after 1 rounds (table -34.29 ps, ngspice -12.17 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-hold_rising: greatest rise_constraint at clock slew 1.255 ns, pin slew 0.6325 ns is 4.25 of the bound after 1 rounds (table -107.6 ps, ngspice -136.6 ps) |
| inv_1 | 822 | 0.9 | 1.18 (A-Y cell_fall) | 0.50 (A-Y rise_transition) | A-Y +7 slews +7 loads | 3.85% (-3.2%) | 3.40% | 0.14 (slew/A-Y/rise) | -0.71% (slew/A-Y/rise) | yes |
| buf_1 | 246 | 0.5 | 0.72 (A-X cell_rise) | 0.46 (A-X fall_transition) | A-X +2 slews +0 loads | 10.84% (-10.8%) | 10.89% | 0.15 (slew/A-X/rise/between) | -0.63% (slew/A-X/rise) | no, kit median 10.84% (limit 10%) |
| nand2_1 | 1492 | 2.6 | 1.16 (A-Y-1 cell_fall) | 0.49 (B-Y-1 rise_transition) | A-Y +7 slews +7 loads, B-Y +5 slews +6 loads | 9.60% (-9.6%) | 9.37% | 0.29 (slew/A-Y/fall/between) | -0.79% (slew/A-Y/fall) | yes |

tests/cases/block/liberty/ss_n40C_1v60/ holds a2bb2o_1, mux2i_4, fa_2, ebufn_8, inv_1, buf_1, nand2_1, sdfxtp_1.
Of these the released library leaves out mux2i_4 (kit median 11.96%, 12.33% at the kit's points), ebufn_8 (kit median 12.67%, 12.44% at the kit's points), buf_1 (kit median 10.84%, 10.89% at the kit's points), sdfxtp_1 (left out by refinement, kit median of its block library 9.13%, 9.13% at the kit's points, and signoff's median of its constraints against the kit (kit_median_error_ss_n40C_1v60_constraints_pct) 11.32%).

Rough comparisons that failed in the scratch run (those of cells in the library stand in
signoff/pending):

- sky130_fd_sc_hd__a2bb2o_1/ss_n40C_1v60/leakage/A1_N&!A2_N&B1&B2: Liberty gives 0.005017 pW; all sources in ngspice give 14.95 pW at the configured gmin and 0.01923 pW at 1e-15
- sky130_fd_sc_hd__mux2i_4/ss_n40C_1v60/leakage/!A0&!A1&!S: Liberty gives 0.0003881 pW; all sources in ngspice give 23.04 pW at the configured gmin and 0.02358 pW at 1e-15
- sky130_fd_sc_hd__inv_1/ss_n40C_1v60/leakage/!A: Liberty gives 2.771e-05 pW; all sources in ngspice give 2.56 pW at the configured gmin and 0.002794 pW at 1e-15
- sky130_fd_sc_hd__nand2_1/ss_n40C_1v60/leakage/!A&!B: Liberty gives 4.837e-06 pW; all sources in ngspice give 2.56 pW at the configured gmin and 0.002824 pW at 1e-15

## ss_100C_1v60

Run: `python -m snorc.compare.cells run ss_100C_1v60 --jobs 3` at commit 24775c0 on 2026-12-20; then `python -m snorc.compare.cells run ss_100C_1v60 --jobs 2 --resume --cells sdfxtp_1` at commit f5f08d3 on 2026-12-21; then `python -m snorc.compare.cells run ss_100C_1v60 --jobs 4 --resume --cells sdfxtp_1` at commit f5f08d3 on 2026-12-21.
signoff's median over the cells it judged is 12.00%.

| cell | transients | core-minutes | worst centre, kit grid | worst centre, refined | points added | kit median (signed) | kit median at the kit's points | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---|---|---|---:|---:|---|---|---|
| a2bb2o_1 | 3118 | 45.8 | 0.96 (B2-X-011 cell_rise) | 0.47 (A2_N-X-000 cell_rise) | A1_N-X +1 slews +0 loads, A2_N-X +1 slews +0 loads, B1-X +2 slews +0 loads, B2-X +3 slews +0 loads | 9.35% (-9.4%) | 10.29% | 0.38 (delay/A2_N-X@!A1_N&!B1&B2/fall/between) | +0.92% (slew/A1_N-X/rise) | no, kit median 10.29% at the kit's grid points (limit 10%), 9.35% over the refined index, where the kit's table is interpolated at the added points |
| mux2i_4 | 4552 | 187.7 | 1.73 (A0-Y-10 cell_fall) | 0.44 (S-Y default fall_transition) | A0-Y +7 slews +7 loads, A1-Y +7 slews +7 loads, S-Y +4 slews +5 loads | 12.75% (-12.3%) | 13.57% | 0.29 (delay/A1-Y@!A0&S/fall/between) | -0.44% (slew/A0-Y@!A1&!S/fall) | no, kit median 12.75% (limit 10%) |
| fa_2 | 7080 | 187.6 | 1.43 (CIN-SUM-00 fall_transition) | 0.49 (A-COUT-10 fall_transition) | A-COUT +3 slews +2 loads, A-SUM +4 slews +2 loads, B-COUT +4 slews +4 loads, B-SUM +3 slews +1 loads, CIN-COUT +4 slews +4 loads, CIN-SUM +2 slews +3 loads | 12.74% (-12.7%) | 12.98% | 0.33 (slew/B-SUM@A&!CIN/fall/between) | -0.65% (slew/A-SUM@B&!CIN/rise) | no, kit median 12.74% (limit 10%) |
| ebufn_8 | 2354 | 51.9 | 3.64 (disable cell_fall) | 1.58 (disable cell_fall) | A-Z +3 slews +0 loads, TE_B-Z +9 slews +8 loads | | | | | no, `snorc lib` failed: snorc lib: no cell left to write at ss_100C_1v60: sky130_fd_sc_hd__ebufn_8 TE_B-Z: disable cell_fall at slew 2.178 ns, load 0.4735 pF is 1.58 of the bound after 2 rounds (table -37.66 ps, ngspice -34.49 ps) |
| sdfxtp_1 | 17807 | 502.7 | 28.20 (greatest fall_constraint) | 18.79 (greatest rise_constraint) | CLK-Q +1 slews +0 loads, D-setup_rising +2 slews +2 loads, D-hold_rising +2 slews +2 loads, SCD-setup_rising +2 slews +2 loads, SCD-hold_rising +2 slews +1 loads, SCE-setup_rising +2 slews +2 loads, SCE-hold_rising +2 slews +2 loads, CLK-min_pulse_width fall_constraint +1 slews +0 loads, CLK-min_pulse_width rise_constraint +1 slews +0 loads | | | | | no, `snorc lib` failed: snorc lib: no cell left to write at ss_100C_1v60: sky130_fd_sc_hd__sdfxtp_1 D-setup_rising: greatest rise_constraint at clock slew 4.375 ns, pin slew 0.6325 ns is 17.15 of the bound after 1 rounds (table -2.1 ps, ngspice 32.2 ps); sky130_fd_sc_hd__sdfxtp_1 D-hold_rising: greatest rise_constraint at clock slew 4.375 ns, pin slew 0.6325 ns is 17.70 of the bound after 1 rounds (table 22.26 ps, ngspice -13.13 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-setup_rising: greatest rise_constraint at clock slew 4.375 ns, pin slew 0.6325 ns is 4.79 of the bound after 1 rounds (table 67.74 ps, ngspice 89.08 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-hold_rising: greatest rise_constraint at clock slew 4.375 ns, pin slew 0.6325 ns is 7.12 of the bound after 1 rounds (table -41.88 ps, ngspice -65 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-setup_rising: greatest rise_constraint at clock slew 4.375 ns, pin slew 0.6325 ns is 8.02 of the bound after 1 rounds (table 47.73 ps, ngspice 79.68 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-hold_rising: greatest rise_constraint at clock slew 1.877 ns, pin slew 0.6325 ns is 18.79 of the bound after 1 rounds (table -2.578 ps, ngspice -42.5 ps) |
| inv_1 | 1026 | 1.4 | 1.39 (A-Y cell_fall) | 0.46 (A-Y rise_transition) | A-Y +8 slews +9 loads | 5.62% (-2.9%) | 6.20% | 0.11 (slew/A-Y/rise) | -0.55% (slew/A-Y/rise) | yes |
| buf_1 | 284 | 0.5 | 0.91 (A-X cell_rise) | 0.41 (A-X rise_transition) | A-X +3 slews +0 loads | 8.55% (-8.5%) | 9.01% | 0.17 (slew/A-X/rise) | -0.83% (slew/A-X/rise) | yes |
| nand2_1 | 1626 | 3.1 | 1.36 (A-Y-1 cell_fall) | 0.44 (A-Y-1 rise_transition) | A-Y +6 slews +8 loads, B-Y +6 slews +7 loads | 6.84% (-6.5%) | 6.81% | 0.27 (delay/B-Y/rise/between) | -0.64% (slew/A-Y@B/rise) | yes |

tests/cases/block/liberty/ss_100C_1v60/ holds a2bb2o_1, mux2i_4, fa_2, ebufn_8, inv_1, buf_1, nand2_1, sdfxtp_1.
Of these the released library leaves out a2bb2o_1 (kit median 9.35%, 10.29% at the kit's points), mux2i_4 (kit median 12.75%, 13.57% at the kit's points), fa_2 (kit median 12.74%, 12.98% at the kit's points), ebufn_8 (left out by refinement, kit median of its block library 12.93%, 13.96% at the kit's points), sdfxtp_1 (left out by refinement, kit median of its block library 11.43%, 11.40% at the kit's points, and signoff's median of its constraints against the kit (kit_median_error_ss_100C_1v60_constraints_pct) 15.18%).

## ff_n40C_1v95

Run: `python -m snorc.compare.cells run ff_n40C_1v95 --jobs 3` at commit 24775c0 on 2026-12-20; then `python -m snorc.compare.cells run ff_n40C_1v95 --jobs 2 --resume --cells sdfxtp_1` at commit f5f08d3 on 2026-12-21.
signoff's median over the cells it judged is 16.53%.

| cell | transients | core-minutes | worst centre, kit grid | worst centre, refined | points added | kit median (signed) | kit median at the kit's points | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---|---|---|---:|---:|---|---|---|
| a2bb2o_1 | 3118 | 42.8 | 0.95 (B2-X-111 cell_rise) | 0.43 (B2-X-011 cell_rise) | A1_N-X +1 slews +0 loads, A2_N-X +1 slews +1 loads, B1-X +2 slews +0 loads, B2-X +2 slews +0 loads | 21.60% (+21.6%) | 21.47% | 0.33 (delay/A2_N-X@!A1_N&!B1&!B2/fall/between) | -0.53% (slew/B2-X@!A1_N&A2_N&B1/rise) | no, kit median 21.60% (limit 10%) |
| mux2i_4 | 4784 | 194.0 | 2.36 (A0-Y-10 cell_fall) | 0.56 (S-Y default cell_rise) | A0-Y +8 slews +7 loads, A1-Y +7 slews +7 loads, S-Y +6 slews +4 loads | 10.45% (+10.3%) | 10.79% | 0.13 (delay/S-Y@A0&!A1/fall/between) | -0.23% (slew/A0-Y@A1&!S/rise) | no, kit median 10.45% (limit 10%) |
| fa_2 | 5692 | 139.1 | 1.25 (CIN-SUM-00 fall_transition) | 0.43 (B-COUT-01 fall_transition) | A-COUT +3 slews +1 loads, A-SUM +2 slews +1 loads, B-COUT +2 slews +2 loads, B-SUM +2 slews +1 loads, CIN-COUT +3 slews +3 loads, CIN-SUM +2 slews +2 loads | 19.71% (+19.7%) | 19.89% | 0.36 (slew/CIN-SUM@!A&B/fall/between) | -0.55% (slew/B-SUM@!A&CIN/rise) | no, kit median 19.71% (limit 10%) |
| ebufn_8 | 1508 | 37.1 | 2.42 (disable cell_fall) | 0.48 (disable cell_fall) | A-Z +2 slews +0 loads, TE_B-Z +4 slews +6 loads | 14.43% (+14.4%) | 21.09% | 0.15 (slew/A-Z/fall/between) | -0.32% (slew/TE_B-Z~neg/rise) | no, kit median 14.43% (limit 10%) |
| sdfxtp_1 | 11502 | 339.8 | 3.91 (greatest fall_constraint) | 2.94 (greatest fall_constraint) | D-setup_rising +2 slews +2 loads, D-hold_rising +2 slews +1 loads, SCD-setup_rising +2 slews +2 loads, SCD-hold_rising +1 slews +0 loads, SCE-setup_rising +1 slews +2 loads, SCE-hold_rising +1 slews +1 loads, CLK-min_pulse_width fall_constraint +1 slews +0 loads, CLK-min_pulse_width rise_constraint +1 slews +0 loads | | | | | no, `snorc lib` failed: snorc lib: no cell left to write at ff_n40C_1v95: sky130_fd_sc_hd__sdfxtp_1 D-setup_rising: greatest rise_constraint at clock slew 0.1325 ns, pin slew 0.3775 ns is 1.68 of the bound after 1 rounds (table 126.7 ps, ngspice 116.9 ps); sky130_fd_sc_hd__sdfxtp_1 D-hold_rising: greatest rise_constraint at clock slew 0.3775 ns, pin slew 0.1325 ns is 2.34 of the bound after 1 rounds (table -46.64 ps, ngspice -52.81 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-setup_rising: greatest rise_constraint at clock slew 0.1325 ns, pin slew 0.1325 ns is 1.79 of the bound after 1 rounds (table 106.6 ps, ngspice 97.81 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-hold_rising: greatest rise_constraint at clock slew 0.75 ns, pin slew 0.255 ns is 2.46 of the bound after 1 rounds (table -86.87 ps, ngspice -99.06 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-setup_rising: greatest rise_constraint at clock slew 1 ns, pin slew 0.75 ns is 1.49 of the bound after 1 rounds (table 160.5 ps, ngspice 149.4 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-hold_rising: greatest fall_constraint at clock slew 0.255 ns, pin slew 0.1325 ns is 2.94 of the bound after 1 rounds (table -99.3 ps, ngspice -86.56 ps) |
| inv_1 | 890 | 1.1 | 2.04 (A-Y cell_fall) | 0.48 (A-Y cell_fall) | A-Y +6 slews +9 loads | 17.54% (+17.5%) | 16.08% | 0.16 (delay/A-Y/rise/between) | -0.18% (delay/A-Y/rise) | no, kit median 17.54% (limit 10%) |
| buf_1 | 284 | 0.4 | 1.15 (A-X cell_rise) | 0.44 (A-X cell_rise) | A-X +2 slews +1 loads | 18.17% (+18.2%) | 19.10% | 0.26 (delay/A-X/fall/between) | -0.43% (delay/A-X/rise) | no, kit median 18.17% (limit 10%) |
| nand2_1 | 1572 | 2.8 | 2.18 (A-Y-1 cell_fall) | 0.42 (A-Y-1 rise_transition) | A-Y +6 slews +7 loads, B-Y +6 slews +7 loads | 17.48% (+17.5%) | 17.56% | 0.29 (delay/B-Y/fall/between) | -0.96% (delay/A-Y@B/fall) | no, kit median 17.48% (limit 10%) |

tests/cases/block/liberty/ff_n40C_1v95/ holds a2bb2o_1, mux2i_4, fa_2, ebufn_8, inv_1, buf_1, nand2_1, sdfxtp_1.
Of these the released library leaves out a2bb2o_1 (kit median 21.60%, 21.47% at the kit's points), mux2i_4 (kit median 10.45%, 10.79% at the kit's points), fa_2 (kit median 19.71%, 19.89% at the kit's points), ebufn_8 (kit median 14.43%, 21.09% at the kit's points), inv_1 (kit median 17.54%, 16.08% at the kit's points), buf_1 (kit median 18.17%, 19.10% at the kit's points), nand2_1 (kit median 17.48%, 17.56% at the kit's points), sdfxtp_1 (left out by refinement, kit median of its block library 18.56%, 18.56% at the kit's points, and signoff's median of its constraints against the kit (kit_median_error_ff_n40C_1v95_constraints_pct) 15.04%).

Rough comparisons that failed in the scratch run (those of cells in the library stand in
signoff/pending):

- sky130_fd_sc_hd__mux2i_4/ff_n40C_1v95/leakage/!A0&!A1&!S: Liberty gives 0.02564 pW; all sources in ngspice give 34.27 pW at the configured gmin and 0.06038 pW at 1e-15
- sky130_fd_sc_hd__inv_1/ff_n40C_1v95/leakage/!A: Liberty gives 0.00195 pW; all sources in ngspice give 3.805 pW at the configured gmin and 0.00603 pW at 1e-15
- sky130_fd_sc_hd__nand2_1/ff_n40C_1v95/leakage/!A&!B: Liberty gives 9.658e-05 pW; all sources in ngspice give 3.806 pW at the configured gmin and 0.004299 pW at 1e-15

## ff_100C_1v95

Run: `python -m snorc.compare.cells run ff_100C_1v95 --jobs 3` at commit 24775c0 on 2026-12-20; then `python -m snorc.compare.cells run ff_100C_1v95 --jobs 2 --cells sdfxtp_1` at commit 16a1f71 on 2026-12-20; then `python -m snorc.compare.cells run ff_100C_1v95 --jobs 2 --resume --cells sdfxtp_1` at commit f5f08d3 on 2026-12-21.
signoff's median over the cells it judged is 16.98%.

| cell | transients | core-minutes | worst centre, kit grid | worst centre, refined | points added | kit median (signed) | kit median at the kit's points | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---|---|---|---:|---:|---|---|---|
| a2bb2o_1 | 3118 | 43.0 | 0.82 (B1-X-101 cell_rise) | 0.41 (B2-X-011 fall_transition) | A1_N-X +1 slews +0 loads, A2_N-X +1 slews +1 loads, B1-X +2 slews +0 loads, B2-X +2 slews +0 loads | 22.90% (+22.9%) | 22.68% | 0.38 (delay/B2-X/rise/between) | -0.51% (slew/B2-X@A1_N&!A2_N&B1/rise) | no, kit median 22.90% (limit 10%) |
| mux2i_4 | 3152 | 125.5 | 1.36 (A0-Y-00 cell_fall) | 0.49 (A1-Y-01 fall_transition) | A0-Y +7 slews +4 loads, A1-Y +4 slews +3 loads, S-Y +4 slews +3 loads | 10.18% (+9.8%) | 10.64% | 0.31 (delay/A0-Y@A1&!S/fall/between) | +0.25% (delay/S-Y@!A0&A1/fall) | no, kit median 10.18% (limit 10%) |
| fa_2 | 4832 | 137.0 | 0.82 (CIN-SUM-00 cell_rise) | 0.49 (CIN-COUT-10 cell_rise) | A-COUT +1 slews +0 loads, A-SUM +1 slews +1 loads, B-COUT +1 slews +1 loads, B-SUM +1 slews +1 loads, CIN-COUT +1 slews +1 loads, CIN-SUM +4 slews +1 loads | 16.49% (+16.5%) | 15.25% | 0.43 (slew/B-SUM@A&CIN/fall/between) | -0.47% (slew/A-SUM@B&CIN/rise) | no, kit median 16.49% (limit 10%) |
| ebufn_8 | 1578 | 49.2 | 4.68 (enable cell_rise) | 0.54 (enable cell_rise) | A-Z +1 slews +0 loads, TE_B-Z +6 slews +5 loads | 20.54% (+20.5%) | 24.63% | 0.12 (delay/TE_B-Z~neg/rise/between) | -0.21% (slew/TE_B-Z~neg/rise) | no, kit median 20.54% (limit 10%) |
| sdfxtp_1 | 10544 | 289.6 | 3.70 (greatest fall_constraint) | 3.06 (greatest rise_constraint) | D-setup_rising +1 slews +1 loads, D-hold_rising +1 slews +0 loads, SCD-setup_rising +1 slews +2 loads, SCD-hold_rising +2 slews +1 loads, SCE-setup_rising +1 slews +1 loads, SCE-hold_rising +2 slews +2 loads, CLK-min_pulse_width fall_constraint +1 slews +0 loads, CLK-min_pulse_width rise_constraint +1 slews +0 loads | | | | | no, `snorc lib` failed: snorc lib: no cell left to write at ff_100C_1v95: sky130_fd_sc_hd__sdfxtp_1 D-setup_rising: greatest rise_constraint at clock slew 0.255 ns, pin slew 1.25 ns is 2.53 of the bound after 1 rounds (table 170.4 ps, ngspice 151.3 ps); sky130_fd_sc_hd__sdfxtp_1 D-hold_rising: greatest rise_constraint at clock slew 0.75 ns, pin slew 0.255 ns is 3.06 of the bound after 1 rounds (table -70.94 ps, ngspice -83.75 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-setup_rising: greatest rise_constraint at clock slew 0.1325 ns, pin slew 0.1325 ns is 1.61 of the bound after 1 rounds (table 121.9 ps, ngspice 112.8 ps); sky130_fd_sc_hd__sdfxtp_1 SCD-hold_rising: greatest fall_constraint at clock slew 0.1325 ns, pin slew 0.1325 ns is 1.26 of the bound after 1 rounds (table -102.7 ps, ngspice -96.56 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-setup_rising: greatest rise_constraint at clock slew 0.3775 ns, pin slew 0.255 ns is 1.49 of the bound after 1 rounds (table 138.8 ps, ngspice 150 ps); sky130_fd_sc_hd__sdfxtp_1 SCE-hold_rising: greatest rise_constraint at clock slew 0.75 ns, pin slew 0.1325 ns is 2.14 of the bound after 1 rounds (table -61.41 ps, ngspice -68.75 ps) |
| inv_1 | 550 | 0.7 | 1.41 (A-Y cell_fall) | 0.49 (A-Y cell_fall) | A-Y +5 slews +5 loads | 20.06% (+20.1%) | 17.77% | 0.42 (delay/A-Y/fall/between) | -0.37% (slew/A-Y/fall) | no, kit median 20.06% (limit 10%) |
| buf_1 | 284 | 0.5 | 0.73 (A-X cell_rise) | 0.38 (A-X cell_rise) | A-X +2 slews +1 loads | 21.43% (+21.4%) | 21.90% | 0.24 (delay/A-X/fall/between) | -0.21% (slew/A-X/rise) | no, kit median 21.43% (limit 10%) |
| nand2_1 | 1126 | 2.5 | 1.09 (B-Y-1 cell_fall) | 0.45 (B-Y-1 rise_transition) | A-Y +5 slews +5 loads, B-Y +4 slews +5 loads | 20.84% (+20.8%) | 20.46% | 0.20 (delay/A-Y/rise/between) | -0.47% (slew/A-Y/fall) | no, kit median 20.84% (limit 10%) |

tests/cases/block/liberty/ff_100C_1v95/ holds a2bb2o_1, mux2i_4, fa_2, ebufn_8, inv_1, buf_1, nand2_1, sdfxtp_1.
Of these the released library leaves out a2bb2o_1 (kit median 22.90%, 22.68% at the kit's points), mux2i_4 (kit median 10.18%, 10.64% at the kit's points), fa_2 (kit median 16.49%, 15.25% at the kit's points), ebufn_8 (kit median 20.54%, 24.63% at the kit's points), inv_1 (kit median 20.06%, 17.77% at the kit's points), buf_1 (kit median 21.43%, 21.90% at the kit's points), nand2_1 (kit median 20.84%, 20.46% at the kit's points), sdfxtp_1 (left out by refinement, kit median of its block library 16.30%, 16.30% at the kit's points, and signoff's median of its constraints against the kit (kit_median_error_ff_100C_1v95_constraints_pct) 12.18%).
