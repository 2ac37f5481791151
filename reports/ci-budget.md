# CI budget

CI runs `.ci/run` on 2 cores and must end within 60 minutes. The plan gives each step the minutes below. Each
measured figure names the run that made it (command and date), and a step that is not built yet says so.

| CI step | planned (min) | measured (min) | run |
|---------|--------------:|---------------:|-----|
| install (pip, no apt package needed) | 4 | not measured yet | |
| pytest | 4 | not measured yet | |
| `snorc extract` for the five cells | 1 | not measured yet | |
| rebuild of the CI sample, compared by `[[rebuilt]]` | 8 | not measured yet | |
| OpenSTA reading of SPEF and SDF, Yosys mapping | 2 | not measured yet | SPEF and SDF not built yet |
| signoff: liberty, logic, arcs and reference | 10 | not measured yet | |
| signoff: bench `reduce` | 3 | not built yet | |
| signoff: bench `paths` | 12 | not built yet | |
| signoff: the three faults | 6 | not built yet | |
| total | 50 | not measured yet | |
