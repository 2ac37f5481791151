# Cells at each corner

Each cell of cells.txt is characterised on its own at every corner on the R+C netlist with stress
parameters, and signoff judges it (`--only logic,liberty,arcs,reference`, signoff 1.6c) in a scratch
configuration of that corner. A cell enters the corner's library, liberty/CORNER/, when its median error
against the kit's tables is at most 10% and every delay and slew item of signoff's arcs check passes. The
library is then written from the same run records (`snorc lib --from-runs`), and liberty/CORNER/cells.txt
lists its cells. You rerun one corner, and then this report, from the project's root:

```
python -m snorc.compare.cells run CORNER --jobs 8
python -m snorc.compare.cells report
```

Transients count two for each grid point of every arc state and for each slew of every state in which
an input toggles while the outputs hold, one for each input edge. Core-minutes are the summed run time of the cell's ngspice jobs, each one
process on one thread. The kit median is the median absolute error of every delay and slew entry of the
cell, `when` arcs included, from signoff's reference table, with the signed median beside it. The worst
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

## tt_025C_1v80

Run: `python -m snorc.compare.cells run tt_025C_1v80 --jobs 2` at commit 822cff2 on 2026-12-20.
signoff's median over the cells it judged is 5.84%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---:|---|---|---|
| a2bb2o_1 | 1456 | 9.3 | 7.35% (+6.9%) | 0.36 (delay/A2_N-X@!A1_N&B1&!B2/fall/between) | -0.54% (slew/A2_N-X@!A1_N&B1&!B2/rise) | yes |
| mux2i_4 | 672 | 15.7 | 3.60% (+2.4%) | 0.62 (delay/A1-Y@!A0&S/fall/between) | -0.27% (slew/A1-Y@!A0&S/fall) | yes |
| fa_2 | 1764 | 44.5 | 4.49% (+3.4%) | 0.56 (delay/A-SUM@!B&!CIN/rise/between) | -0.58% (slew/B-SUM@A&CIN/rise) | yes |
| ebufn_8 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__ebufn_8: output Z is three-state, which snorc does not characterise yet |
| sdfxtp_1 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__sdfxtp_1: a sequential cell, which snorc does not characterise yet |
| inv_1 | 98 | 0.1 | 6.76% (+6.8%) | 0.36 (slew/A-Y/fall/between) | -0.38% (slew/A-Y/fall) | yes |
| buf_1 | 98 | 0.2 | 7.56% (+7.6%) | 0.37 (delay/A-X/fall/between) | -0.42% (slew/A-X/fall) | yes |
| nand2_1 | 224 | 0.4 | 8.10% (+8.1%) | 0.80 (delay/B-Y/fall/between) | -0.53% (slew/A-Y@B/rise) | yes |

Rough comparisons that failed in the scratch run (those of cells in the library stand in
signoff/pending):

- sky130_fd_sc_hd__nand2_1/tt_025C_1v80/leakage/!A&!B: Liberty gives 0.009994 pW; all sources in ngspice give 3.304 pW at the configured gmin and 0.0136 pW at 1e-15

## ss_n40C_1v60

Run: `python -m snorc.compare.cells run ss_n40C_1v60 --jobs 2` at commit 822cff2 on 2026-12-20.
signoff's median over the cells it judged is 9.53%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---:|---|---|---|
| a2bb2o_1 | 1456 | 9.6 | 9.08% (-9.1%) | 0.54 (delay/B1-X@A1_N&!A2_N&B2/rise/between) | -0.84% (slew/A2_N-X@!A1_N&B1&!B2/rise) | yes |
| mux2i_4 | 672 | 17.5 | 12.33% (-11.7%) | 1.19 (delay/A0-Y@A1&!S/fall/between) | -0.38% (slew/A1-Y@!A0&S/fall) | no, kit median 12.33% (limit 10%); 1 delay or slew items fail, first sky130_fd_sc_hd__mux2i_4/ss_n40C_1v60/delay/A0-Y@A1&!S/fall/between |
| fa_2 | 1764 | 50.0 | 9.83% (-9.7%) | 0.58 (delay/CIN-COUT@A&!B/rise/between) | -0.53% (slew/B-SUM@A&CIN/rise) | yes |
| ebufn_8 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__ebufn_8: output Z is three-state, which snorc does not characterise yet |
| sdfxtp_1 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__sdfxtp_1: a sequential cell, which snorc does not characterise yet |
| inv_1 | 98 | 0.1 | 3.40% (-3.1%) | 0.46 (slew/A-Y/fall/between) | -0.64% (slew/A-Y/rise) | yes |
| buf_1 | 98 | 0.2 | 10.89% (-10.9%) | 0.42 (delay/A-X/fall/between) | -0.49% (slew/A-X/fall) | no, kit median 10.89% (limit 10%) |
| nand2_1 | 224 | 0.4 | 9.37% (-9.4%) | 1.06 (delay/A-Y@B/fall/between) | -0.67% (slew/B-Y@A/fall) | no, 2 delay or slew items fail, first sky130_fd_sc_hd__nand2_1/ss_n40C_1v60/delay/A-Y/fall/between |

Rough comparisons that failed in the scratch run (those of cells in the library stand in
signoff/pending):

- sky130_fd_sc_hd__a2bb2o_1/ss_n40C_1v60/leakage/A1_N&!A2_N&B1&B2: Liberty gives 0.005017 pW; all sources in ngspice give 14.95 pW at the configured gmin and 0.01923 pW at 1e-15
- sky130_fd_sc_hd__mux2i_4/ss_n40C_1v60/leakage/!A0&!A1&!S: Liberty gives 0.0003881 pW; all sources in ngspice give 23.04 pW at the configured gmin and 0.02358 pW at 1e-15
- sky130_fd_sc_hd__inv_1/ss_n40C_1v60/leakage/!A: Liberty gives 2.771e-05 pW; all sources in ngspice give 2.56 pW at the configured gmin and 0.002794 pW at 1e-15
- sky130_fd_sc_hd__nand2_1/ss_n40C_1v60/leakage/!A&!B: Liberty gives 4.837e-06 pW; all sources in ngspice give 2.56 pW at the configured gmin and 0.002824 pW at 1e-15

## ss_100C_1v60

Run: `python -m snorc.compare.cells run ss_100C_1v60 --jobs 2` at commit 822cff2 on 2026-12-20.
signoff's median over the cells it judged is 12.50%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---:|---|---|---|
| a2bb2o_1 | 1456 | 10.0 | 10.29% (-10.3%) | 0.90 (delay/B2-X@!A1_N&A2_N&B1/rise/between) | -0.74% (slew/A2_N-X@!A1_N&B1&!B2/rise) | no, kit median 10.29% (limit 10%) |
| mux2i_4 | 672 | 17.1 | 13.57% (-12.8%) | 0.88 (delay/A0-Y@!A1&!S/fall/between) | -0.50% (slew/A0-Y@!A1&!S/fall) | no, kit median 13.57% (limit 10%) |
| fa_2 | 1764 | 47.6 | 12.98% (-13.0%) | 0.97 (slew/CIN-SUM@!A&!B/fall/between) | -0.65% (slew/A-SUM@B&!CIN/rise) | no, kit median 12.98% (limit 10%) |
| ebufn_8 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__ebufn_8: output Z is three-state, which snorc does not characterise yet |
| sdfxtp_1 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__sdfxtp_1: a sequential cell, which snorc does not characterise yet |
| inv_1 | 98 | 0.1 | 6.20% (-4.4%) | 1.10 (delay/A-Y/rise/between) | -0.41% (slew/A-Y/fall) | no, 1 delay or slew items fail, first sky130_fd_sc_hd__inv_1/ss_100C_1v60/delay/A-Y/rise/between |
| buf_1 | 98 | 0.2 | 9.01% (-9.0%) | 0.41 (delay/A-X/rise/between) | -0.27% (slew/A-X/fall) | yes |
| nand2_1 | 224 | 0.3 | 6.81% (-6.5%) | 1.18 (delay/B-Y@A/fall/between) | -0.69% (slew/A-Y@B/rise) | no, 2 delay or slew items fail, first sky130_fd_sc_hd__nand2_1/ss_100C_1v60/delay/A-Y@B/rise/between |

## ff_n40C_1v95

Run: `python -m snorc.compare.cells run ff_n40C_1v95 --jobs 2` at commit 822cff2 on 2026-12-20.
signoff's median over the cells it judged is 18.60%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---:|---|---|---|
| a2bb2o_1 | 1456 | 9.1 | 21.47% (+21.5%) | 0.58 (delay/B1-X@A1_N&!A2_N&B2/rise/between) | -0.37% (slew/B2-X@!A1_N&A2_N&B1/rise) | no, kit median 21.47% (limit 10%) |
| mux2i_4 | 672 | 15.3 | 10.79% (+10.6%) | 0.80 (delay/A1-Y@A0&S/fall/between) | -0.16% (slew/S-Y@A0&!A1/rise) | no, kit median 10.79% (limit 10%) |
| fa_2 | 1764 | 43.2 | 19.89% (+19.9%) | 0.44 (slew/A-SUM/fall/between) | -0.55% (slew/B-SUM@!A&CIN/rise) | no, kit median 19.89% (limit 10%) |
| ebufn_8 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__ebufn_8: output Z is three-state, which snorc does not characterise yet |
| sdfxtp_1 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__sdfxtp_1: a sequential cell, which snorc does not characterise yet |
| inv_1 | 98 | 0.1 | 16.08% (+16.1%) | 0.05 (slew/A-Y/rise/between) | -0.19% (delay/A-Y/rise) | no, kit median 16.08% (limit 10%) |
| buf_1 | 98 | 0.2 | 19.10% (+19.1%) | 0.15 (delay/A-X/rise/between) | -0.29% (slew/A-X/fall) | no, kit median 19.10% (limit 10%) |
| nand2_1 | 224 | 0.4 | 17.56% (+17.6%) | 1.32 (delay/A-Y/fall/between) | -0.45% (slew/A-Y/fall) | no, kit median 17.56% (limit 10%); 1 delay or slew items fail, first sky130_fd_sc_hd__nand2_1/ff_n40C_1v95/delay/A-Y/fall/between |

Rough comparisons that failed in the scratch run (those of cells in the library stand in
signoff/pending):

- sky130_fd_sc_hd__mux2i_4/ff_n40C_1v95/leakage/!A0&!A1&!S: Liberty gives 0.02564 pW; all sources in ngspice give 34.27 pW at the configured gmin and 0.06038 pW at 1e-15
- sky130_fd_sc_hd__inv_1/ff_n40C_1v95/leakage/!A: Liberty gives 0.00195 pW; all sources in ngspice give 3.805 pW at the configured gmin and 0.00603 pW at 1e-15
- sky130_fd_sc_hd__nand2_1/ff_n40C_1v95/leakage/!A&!B: Liberty gives 9.658e-05 pW; all sources in ngspice give 3.806 pW at the configured gmin and 0.004299 pW at 1e-15

## ff_100C_1v95

Run: `python -m snorc.compare.cells run ff_100C_1v95 --jobs 2` at commit 822cff2 on 2026-12-20.
signoff's median over the cells it judged is 17.74%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | worst grid-point item | in the library |
|---|---:|---:|---:|---|---|---|
| a2bb2o_1 | 1456 | 9.0 | 22.68% (+22.7%) | 0.38 (delay/B2-X@!A1_N&A2_N&B1/rise/between) | -0.54% (slew/B1-X@A1_N&!A2_N&B2/rise) | no, kit median 22.68% (limit 10%) |
| mux2i_4 | 672 | 15.5 | 10.64% (+10.0%) | 1.20 (delay/A0-Y@!A1&!S/fall/between) | -0.24% (slew/S-Y@!A0&A1/fall) | no, kit median 10.64% (limit 10%); 1 delay or slew items fail, first sky130_fd_sc_hd__mux2i_4/ff_100C_1v95/delay/A0-Y@!A1&!S/fall/between |
| fa_2 | 1764 | 43.9 | 15.25% (+15.2%) | 0.80 (delay/CIN-SUM@!A&!B/rise/between) | -0.47% (slew/A-SUM@B&CIN/rise) | no, kit median 15.25% (limit 10%) |
| ebufn_8 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__ebufn_8: output Z is three-state, which snorc does not characterise yet |
| sdfxtp_1 | | | | | | no, `snorc lib` failed: snorc lib: cell sky130_fd_sc_hd__sdfxtp_1: a sequential cell, which snorc does not characterise yet |
| inv_1 | 98 | 0.1 | 17.77% (+17.8%) | 1.06 (delay/A-Y/fall/between) | -0.37% (slew/A-Y/fall) | no, kit median 17.77% (limit 10%); 1 delay or slew items fail, first sky130_fd_sc_hd__inv_1/ff_100C_1v95/delay/A-Y/fall/between |
| buf_1 | 98 | 0.2 | 21.90% (+21.9%) | 0.30 (delay/A-X/fall/between) | -0.40% (slew/A-X/fall) | no, kit median 21.90% (limit 10%) |
| nand2_1 | 224 | 0.6 | 20.46% (+20.5%) | 0.83 (delay/B-Y@A/fall/between) | -0.48% (slew/A-Y/fall) | no, kit median 20.46% (limit 10%) |
