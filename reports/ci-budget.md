# CI budget

CI runs `.ci/run` on 2 cores and must end within 60 minutes. The plan gives each step the minutes below. The
measured column comes from one run of `bash .ci/run` on a fresh clone of commit 0869f35, with an empty HOME,
`CI=true` and the run held to two cores by `taskset -c 0,1`, on 2026-12-20. Each step's time is read from the
time stamps that `make test` prints, and signoff's steps from the seconds that signoff prints for each check.
signoff runs its checks side by side, so its lines add up to more than its 2.2 minutes.

| CI step | planned (min) | measured (min) | note |
|---------|--------------:|---------------:|------|
| install (pip into build/venv, no Debian package) | 4 | 1.0 | |
| pytest | 4 | 5.5 | 507 tests and two expected failures, with extractions of fa_2, mux2i_4, mux2_1, o311ai_2, conb_1 and sdfxtp_1 |
| `snorc extract` for the eight cells | 1 | 0.3 | two Magic sessions a cell, stress parameters from the GDS |
| rebuild of the CI sample, compared by `[[rebuilt]]` | 8 | 3.9 | a2bb2o_1, inv_1, buf_1 and nand2_1 at tt_025C_1v80, 1876 transients (one for each input edge of a grid point), the leakage steps |
| OpenSTA reading and Yosys mapping of the Liberty written | 2 | 0.03 | four libraries, two of them listed misses; SPEF and SDF are not written yet |
| signoff: liberty, logic, arcs and reference | 10 | 1.8 | six cells at tt_025C_1v80, three at ss_n40C_1v60, one at ss_100C_1v60 (arcs 109 s, logic 84 s, reference 14 s) |
| signoff: bench `reduce` | 3 | 1.4 | bus7 and the RC tree, 6 ngspice runs, held at tt_025C_1v80 |
| signoff: bench `paths` | 12 | not built yet | |
| signoff: the planted faults | 6 | 0.4 | the two reduce faults in four entries |
| total | 50 | 13.0 | |

The work outside CI is measured per cell and corner in reports/cells.md. One corner of all six cells costs 68 to
78 core-minutes, fa_2 most of it, since each grid point runs one transient for each input edge.
