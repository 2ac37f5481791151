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

Transients count the grid points of every arc state and the slews of every state in which an input
toggles while the outputs hold. Core-minutes are the summed run time of the cell's ngspice jobs, each one
process on one thread. The kit median is the median absolute error of every delay and slew entry of the
cell, `when` arcs included, from signoff's reference table, with the signed median beside it. The worst
item is the delay or slew entry of signoff's arcs check that lies furthest outside the range of ngspice
figures that signoff gives for it, as a share of 5% or 2 ps. A share above 1 fails.

## tt_025C_1v80

Run: `python -m snorc.compare.cells run tt_025C_1v80 --jobs 7` at commit 90e3be0 on 2026-12-20.
signoff's median over the cells it judged is 5.41%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | in the library |
|---|---:|---:|---:|---|---|
| a2bb2o_1 | 728 | 7.1 | 6.86% (+6.2%) | 0.58 (delay/B2-X@A1_N&!A2_N&B1/fall/between) | yes |
| mux2i_4 | 336 | 10.0 | 2.91% (+1.3%) | 0.74 (delay/S-Y@!A0&A1/rise) | yes |
| fa_2 | 882 | 26.5 | 4.38% (+3.2%) | 0.71 (delay/B-SUM@A&CIN/fall/between) | yes |
| inv_1 | 49 | 0.1 | 6.76% (+6.8%) | 0.36 (slew/A-Y/fall/between) | yes |
| buf_1 | 49 | 0.1 | 7.56% (+7.6%) | 0.37 (delay/A-X/fall/between) | yes |
| nand2_1 | 112 | 0.3 | 8.10% (+8.1%) | 0.80 (delay/B-Y/fall/between) | yes |

Rough comparisons that failed in the scratch run (those of cells in the library stand in
signoff/pending):

- sky130_fd_sc_hd__nand2_1/tt_025C_1v80/leakage/!A&!B: Liberty gives 0.009994 pW; all sources in ngspice give 3.304 pW at the configured gmin and 0.0136 pW at 1e-15

## ss_n40C_1v60

Run: `python -m snorc.compare.cells run ss_n40C_1v60 --jobs 7` at commit 84ddd04 on 2026-12-20.
signoff's median over the cells it judged is 9.66%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | in the library |
|---|---:|---:|---:|---|---|
| a2bb2o_1 | 728 | 5.2 | 9.10% (-9.1%) | 0.55 (delay/B2-X@A1_N&!A2_N&B1/fall) | yes |
| mux2i_4 | 336 | 6.6 | 12.44% (-12.3%) | 1.19 (delay/A0-Y@A1&!S/fall/between) | no, kit median 12.44% (limit 10%); 1 delay or slew items fail, first sky130_fd_sc_hd__mux2i_4/ss_n40C_1v60/delay/A0-Y@A1&!S/fall/between |
| fa_2 | 882 | 18.6 | 9.86% (-9.8%) | 0.73 (delay/CIN-SUM/rise/between) | yes |
| inv_1 | 49 | 0.1 | 3.40% (-3.1%) | 0.46 (slew/A-Y/fall/between) | yes |
| buf_1 | 49 | 0.1 | 10.89% (-10.9%) | 0.42 (delay/A-X/fall/between) | no, kit median 10.89% (limit 10%) |
| nand2_1 | 112 | 0.3 | 9.37% (-9.4%) | 1.06 (delay/A-Y@B/fall/between) | no, 2 delay or slew items fail, first sky130_fd_sc_hd__nand2_1/ss_n40C_1v60/delay/A-Y/fall/between |

Rough comparisons that failed in the scratch run (those of cells in the library stand in
signoff/pending):

- sky130_fd_sc_hd__a2bb2o_1/ss_n40C_1v60/leakage/A1_N&!A2_N&B1&B2: Liberty gives 0.005017 pW; all sources in ngspice give 14.95 pW at the configured gmin and 0.01923 pW at 1e-15
- sky130_fd_sc_hd__mux2i_4/ss_n40C_1v60/leakage/!A0&!A1&!S: Liberty gives 0.0003881 pW; all sources in ngspice give 23.04 pW at the configured gmin and 0.02358 pW at 1e-15
- sky130_fd_sc_hd__inv_1/ss_n40C_1v60/leakage/!A: Liberty gives 2.771e-05 pW; all sources in ngspice give 2.56 pW at the configured gmin and 0.002794 pW at 1e-15
- sky130_fd_sc_hd__nand2_1/ss_n40C_1v60/leakage/!A&!B: Liberty gives 4.837e-06 pW; all sources in ngspice give 2.56 pW at the configured gmin and 0.002824 pW at 1e-15

## ss_100C_1v60

Run: `python -m snorc.compare.cells run ss_100C_1v60 --jobs 7` at commit 90e3be0 on 2026-12-20.
signoff's median over the cells it judged is 12.81%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | in the library |
|---|---:|---:|---:|---|---|
| a2bb2o_1 | 728 | 5.1 | 10.71% (-10.7%) | 0.90 (delay/B2-X@!A1_N&A2_N&B1/rise/between) | no, kit median 10.71% (limit 10%) |
| mux2i_4 | 336 | 7.9 | 13.66% (-13.4%) | 0.88 (delay/A0-Y@!A1&!S/fall/between) | no, kit median 13.66% (limit 10%) |
| fa_2 | 882 | 23.3 | 13.38% (-13.4%) | 0.97 (slew/CIN-SUM@!A&!B/fall/between) | no, kit median 13.38% (limit 10%) |
| inv_1 | 49 | 0.1 | 6.20% (-4.4%) | 1.10 (delay/A-Y/rise/between) | no, 1 delay or slew items fail, first sky130_fd_sc_hd__inv_1/ss_100C_1v60/delay/A-Y/rise/between |
| buf_1 | 49 | 0.2 | 9.01% (-9.0%) | 0.41 (delay/A-X/rise/between) | yes |
| nand2_1 | 112 | 0.3 | 6.81% (-6.5%) | 1.18 (delay/B-Y@A/fall/between) | no, 2 delay or slew items fail, first sky130_fd_sc_hd__nand2_1/ss_100C_1v60/delay/A-Y@B/rise/between |

## ff_n40C_1v95

Run: `python -m snorc.compare.cells run ff_n40C_1v95 --jobs 7` at commit 90e3be0 on 2026-12-20.
signoff's median over the cells it judged is 18.22%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | in the library |
|---|---:|---:|---:|---|---|
| a2bb2o_1 | 728 | 5.7 | 21.38% (+21.4%) | 0.59 (delay/B2-X@A1_N&!A2_N&B1/fall/between) | no, kit median 21.38% (limit 10%) |
| mux2i_4 | 336 | 7.3 | 10.66% (+10.0%) | 0.89 (slew/A1-Y@!A0&S/rise/between) | no, kit median 10.66% (limit 10%) |
| fa_2 | 882 | 19.2 | 19.62% (+19.6%) | 0.77 (delay/B-COUT@A&!CIN/fall/between) | no, kit median 19.62% (limit 10%) |
| inv_1 | 49 | 0.1 | 16.08% (+16.1%) | 0.05 (slew/A-Y/rise/between) | no, kit median 16.08% (limit 10%) |
| buf_1 | 49 | 0.1 | 19.11% (+19.1%) | 0.15 (delay/A-X/rise/between) | no, kit median 19.11% (limit 10%) |
| nand2_1 | 112 | 0.3 | 17.56% (+17.6%) | 1.32 (delay/A-Y/fall/between) | no, kit median 17.56% (limit 10%); 1 delay or slew items fail, first sky130_fd_sc_hd__nand2_1/ff_n40C_1v95/delay/A-Y/fall/between |

Rough comparisons that failed in the scratch run (those of cells in the library stand in
signoff/pending):

- sky130_fd_sc_hd__mux2i_4/ff_n40C_1v95/leakage/!A0&!A1&!S: Liberty gives 0.02564 pW; all sources in ngspice give 34.27 pW at the configured gmin and 0.06038 pW at 1e-15
- sky130_fd_sc_hd__inv_1/ff_n40C_1v95/leakage/!A: Liberty gives 0.00195 pW; all sources in ngspice give 3.805 pW at the configured gmin and 0.00603 pW at 1e-15
- sky130_fd_sc_hd__nand2_1/ff_n40C_1v95/leakage/!A&!B: Liberty gives 9.658e-05 pW; all sources in ngspice give 3.806 pW at the configured gmin and 0.004299 pW at 1e-15

## ff_100C_1v95

Run: `python -m snorc.compare.cells run ff_100C_1v95 --jobs 7` at commit 90e3be0 on 2026-12-20.
signoff's median over the cells it judged is 17.35%.

| cell | transients | core-minutes | kit median (signed) | worst delay or slew item (share) | in the library |
|---|---:|---:|---:|---|---|
| a2bb2o_1 | 728 | 5.1 | 22.49% (+22.5%) | 0.44 (delay/B2-X@A1_N&A2_N&B1/fall) | no, kit median 22.49% (limit 10%) |
| mux2i_4 | 336 | 7.1 | 10.97% (+9.5%) | 1.20 (delay/A0-Y@!A1&!S/fall/between) | no, kit median 10.97% (limit 10%); 1 delay or slew items fail, first sky130_fd_sc_hd__mux2i_4/ff_100C_1v95/delay/A0-Y@!A1&!S/fall/between |
| fa_2 | 882 | 22.0 | 14.93% (+14.9%) | 0.89 (delay/CIN-SUM@A&B/fall/between) | no, kit median 14.93% (limit 10%) |
| inv_1 | 49 | 0.1 | 17.77% (+17.8%) | 1.06 (delay/A-Y/fall/between) | no, kit median 17.77% (limit 10%); 1 delay or slew items fail, first sky130_fd_sc_hd__inv_1/ff_100C_1v95/delay/A-Y/fall/between |
| buf_1 | 49 | 0.1 | 21.90% (+21.9%) | 0.30 (delay/A-X/fall/between) | no, kit median 21.90% (limit 10%) |
| nand2_1 | 112 | 0.3 | 20.46% (+20.5%) | 0.83 (delay/B-Y@A/fall/between) | no, kit median 20.46% (limit 10%) |
