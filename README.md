# snorc

snorc characterises the standard cells of sky130_fd_sc_hd into NLDM Liberty from ngspice runs on netlists that
Magic extracts with resistance and coupling capacitance. It is built for timing sign-off at the typical, cold and
hot corners of the kit, where timing from unextracted netlists or lumped wire capacitance is not trusted.

## Set-up

snorc needs these tools on PATH: ngspice 45, Magic 8.3, OpenSTA (`sta`), Yosys and the sign-off command
`signoff`. The kit is read from `$PDK_ROOT/sky130A` (default `/opt/pdk`). On a fresh machine you need only one of
the two commands below, because each creates a virtual environment in build/venv with Python 3.11 and installs
snorc into it with its test packages.

| command | what it does |
|---------|--------------|
| `make lib` | extracts every cell of cells.txt with `snorc extract`, then runs `snorc lib --cells cells.txt --corner tt` |
| `make test` | runs pytest, extracts the five cells, rebuilds the CI sample into build/rebuilt, maps a small design with Yosys and every written Liberty, runs `signoff run signoff/snorc.toml` and prints signoff/pending |

If `python3.11` is not on PATH, pass the interpreter as `make lib PYTHON=/path/to/python3.11`. Characterisation
runs two ngspice processes at a time, and `JOBS=N` changes that. CI runs `.ci/run`, which checks the tools,
finds Python 3.11 and calls `make test`.

## Commands

| command | status | what it does |
|---------|--------|--------------|
| `snorc extract sky130_fd_sc_hd__a2bb2o_1` | built | extracts the kit's layout with Magic (R+C) into build/extracted/CELL.spice |
| `snorc lib --cells cells.txt --corner tt` | built | characterises the listed cells into liberty/CORNER/snorc_sky130_fd_sc_hd__CORNER.lib |
| `snorc reduce tests/cases/bus7.spice --port in1 --out far1,far2 --tol 2ps` | not built yet | reduces a linear RC net to an ngspice state-space subcircuit |
| `snorc sdf top.v` | not built yet | writes SDF and Verilog models with specify blocks |
| `snorc plot` | not built yet | draws the figures |

A command that is not built yet prints one line saying so and exits with a non-zero status.

## Sign-off

Only a run of `signoff run signoff/snorc.toml` whose last line is `SIGNOFF PASS` is signed off. Everything that
is not met yet stands in signoff/pending, one row a line, as a key and a plain reason. An accuracy gate never
stands there, and tests/test_pending.py fails when a row names one.
