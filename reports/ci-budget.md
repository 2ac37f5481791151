# CI budget

CI runs `.ci/run` on 2 cores and must end within 60 minutes. The plan gives each step the minutes below. The
measured column comes from one run of `bash .ci/run` on a fresh clone of commit 8ef2a92, with an empty HOME,
`CI=true` and the run held to two cores by `taskset -c 0,1`, on 2026-12-20. Each step's time is read from the
time stamps that `make test` prints, and signoff's steps from the seconds that signoff prints for each check.

| CI step | planned (min) | measured (min) | note |
|---------|--------------:|---------------:|------|
| install (pip into build/venv, no Debian package) | 4 | 0.5 | klayout from PyPI added |
| pytest | 4 | 1.9 | 358 tests, eight extractions of sdfxtp_1 among them |
| `snorc extract` for the five cells | 1 | 0.1 | two Magic sessions for the R+C run, stress parameters from the GDS |
| rebuild of the CI sample, compared by `[[rebuilt]]` | 8 | 1.1 | a2bb2o_1 at tt_025C_1v80, 588 transients and the leakage steps |
| OpenSTA reading and Yosys mapping of the Liberty written | 2 | 0.02 | SPEF and SDF are not written yet |
| signoff: liberty, logic, arcs and reference | 10 | 0.3 | a2bb2o_1 at two corners |
| signoff: bench `reduce` | 3 | 0.6 | bus7 and the RC tree, 6 ngspice runs, held at tt_025C_1v80 |
| signoff: bench `paths` | 12 | not built yet | |
| signoff: the planted faults | 6 | 0.2 | the two reduce faults in four entries |
| total | 50 | 4.3 | |
