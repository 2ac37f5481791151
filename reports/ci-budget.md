# CI budget

CI runs `.ci/run` on 2 cores and must end within 60 minutes. The plan gives each step the minutes below. The
measured column comes from one run of `bash .ci/run` on a fresh clone of commit 7f950b7, with an empty HOME,
`CI=true` and the run held to two cores by `taskset -c 0,1`, on 2026-12-20, while characterisation runs used the
other six cores. Each step's time is read from the time stamps that `make test` prints, and signoff's steps from
the seconds that signoff prints for each check. signoff runs its checks side by side, so its lines add up to more
than its 1.8 minutes.

| CI step | planned (min) | measured (min) | note |
|---------|--------------:|---------------:|------|
| install (pip into build/venv, no Debian package) | 4 | 0.6 | |
| pytest | 6 | 5.0 | 564 tests and two expected failures, with extractions of fa_2, mux2i_4, mux2_1, o311ai_2, conb_1, sdfxtp_1 and inv_1 |
| `snorc extract` for the eight cells | 1 | 0.3 | two Magic sessions a cell, stress parameters from the GDS |
| rebuild of the CI sample with grid centres and refinement, compared by `[[rebuilt]]` | 14 | 6.6 | a2bb2o_1, inv_1, buf_1 and nand2_1 at tt_025C_1v80, 4282 transients (1876 on the kit's grids before refinement), the leakage steps; no constraint table yet |
| OpenSTA reading and Yosys mapping of the Liberty written | 2 | 0.02 | four libraries, one of them a listed miss; SPEF and SDF are not written yet |
| signoff: liberty, logic, arcs and reference | 8 | 1.5 | six cells at tt_025C_1v80, four at ss_n40C_1v60, three at ss_100C_1v60 (arcs 88 s, logic 78 s, reference 9 s) |
| signoff: bench `reduce` | 3 | 1.2 | bus7 and the RC tree, 6 ngspice runs, held at tt_025C_1v80 |
| signoff: bench `paths` | 12 | not built yet | |
| signoff: the planted faults | 6 | 0.3 | the two reduce faults in four entries |
| total | 56 | 14.3 | |

The work outside CI is measured per cell and corner in reports/cells.md. With grid refinement one corner of all
six cells costs 116 to 266 core-minutes, against 68 to 78 on the kit's grids, most of it in fa_2 and mux2i_4.
Those core-minutes were taken while five corners ran side by side on eight cores, so they are upper bounds.
