# CI budget

CI runs `.ci/run` on 2 cores and must end within 60 minutes. The plan gives each step the minutes below. The
measured column comes from one run of `bash .ci/run` on a fresh clone of commit 1eb4be1, with an empty HOME,
`CI=true` and the run held to two cores by `taskset -c 0,1`, on 2026-12-21, while the other six cores were idle.
Each step's time is read from the time stamps that `make test` prints, and signoff's steps from the seconds that
signoff prints for each check. signoff runs its checks side by side, so its lines add up to more than its 1.8
minutes. The whole run took 27 minutes. The planned column is the architecture's plan, which has no line for the project's constraint gate.

| CI step | planned (min) | measured (min) | note |
|---------|--------------:|---------------:|------|
| install (pip into build/venv, no Debian package) | 1 | 1.0 | |
| pytest | 8 | 9.2 | 831 tests and two expected failures, with extractions of fa_2, mux2i_4, mux2_1, o311ai_2, conb_1, sdfxtp_1, dlxtp_1 and inv_1 |
| `snorc extract` for the eight cells | 1 | 0.4 | two Magic sessions a cell, stress parameters from the GDS |
| rebuild of the CI sample with grid centres and refinement, and one constraint table, compared by `[[rebuilt]]` | 14 | 14.1 | a2bb2o_1, inv_1, buf_1 and nand2_1 at tt_025C_1v80 and sdfxtp_1's SCD hold fall_constraint (`--only`), 4882 transients in all, about 600 of them the table's searches; the rounds of the four cells wait for the table's |
| constraint gate on the rebuilt sample | not in the plan | 0.6 | one grid entry and one centre of the table, 0.68 of the bound at worst |
| OpenSTA reading and Yosys mapping of the Liberty written | 1 | 0.05 | four libraries, one of them a listed miss; SPEF and SDF are not written yet |
| signoff: liberty, logic, arcs and reference | 4 | 1.8 | six cells at tt_025C_1v80, four at ss_n40C_1v60, three at ss_100C_1v60 (arcs 123 s, logic 93 s, reference 18 s), and the bench `reduce` (90 s) beside them |
| signoff: bench `reduce` | 4 | in the line above | bus7 and the RC tree, held at tt_025C_1v80 |
| the block's flat extraction and SPEF | 3 | not built yet | |
| signoff: bench `paths` | 12 | not built yet | |
| signoff: the planted faults | 6 | 0.4 | the two reduce faults in four entries (25 s) |
| total | 54 | 27 | |

A batched bisection, one table's entries in one `.control` loop, costs 13.0 probes an entry on average at tt
(948 entries of sdfxtp_1, reports/sdfxtp_1.md). The sample's table was chosen because it settles in one round of
refinement with 22 entries a side state, where D's setup tables still missed after two rounds at tt.

The work outside CI is measured per cell and corner in reports/cells.md. With grid refinement one corner of all
six cells costs 116 to 266 core-minutes, against 68 to 78 on the kit's grids, most of it in fa_2 and mux2i_4.
Those core-minutes were taken while five corners ran side by side on eight cores, so they are upper bounds.
