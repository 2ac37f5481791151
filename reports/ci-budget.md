# CI budget

CI runs `.ci/run` on 2 cores and must end within 60 minutes. The plan gives each step the minutes below. The
measured column comes from one run of `bash .ci/run` on a fresh clone of commit ea269ee, with an empty HOME,
`CI=true` and the run held to two cores by `taskset -c 0,1`, on 2026-12-19. Each step's time is read from the
time stamps that `make test` prints.

| CI step | planned (min) | measured (min) | note |
|---------|--------------:|---------------:|------|
| install (pip into build/venv, no Debian package) | 4 | 0.3 | |
| pytest | 4 | 0.3 | 137 tests |
| `snorc extract` for the five cells | 1 | 0.1 | |
| rebuild of the CI sample, compared by `[[rebuilt]]` | 8 | 1.0 | a2bb2o_1 at ss_100C_1v60, 588 transients |
| OpenSTA reading and Yosys mapping of the Liberty written | 2 | 0.02 | SPEF and SDF are not written yet |
| signoff: liberty, logic, arcs and reference | 10 | 0.1 | a2bb2o_1 at two corners |
| signoff: bench `reduce` | 3 | not built yet | |
| signoff: bench `paths` | 12 | not built yet | |
| signoff: the three faults | 6 | not built yet | |
| total | 50 | 1.8 | |
