# snorc

snorc characterises the standard cells of sky130_fd_sc_hd into NLDM Liberty from ngspice runs on netlists that
Magic extracts with resistance and coupling capacitance. It is built for timing sign-off at the typical, cold and
hot corners of the kit, where timing from unextracted netlists or lumped wire capacitance is not trusted.

## Set-up

snorc needs these tools on PATH: ngspice 45, Magic 8.3, OpenSTA (`sta`), Yosys and the sign-off command
`signoff`. The kit is read from `$PDK_ROOT/sky130A` (default `/opt/pdk`). On a fresh machine you need only one of
the two commands below, because each creates a virtual environment in build/venv with Python 3.11 and installs
snorc into it with its test packages. No Debian package is needed beyond the tools.

| command | what it does |
|---------|--------------|
| `make lib` | extracts every cell of cells.txt with `snorc extract`, then runs `snorc lib` at each corner that is signed off (ss_n40C_1v60 and ss_100C_1v60) |
| `make test` | runs pytest, extracts the five cells, rebuilds the CI sample (a2bb2o_1 at ss_100C_1v60) into build/rebuilt, has OpenSTA read and Yosys map every Liberty written, runs `signoff run signoff/snorc.toml` and prints signoff/pending |

If `python3.11` is not on PATH, pass the interpreter as `make lib PYTHON=/path/to/python3.11`. Characterisation
runs two ngspice processes at a time, and `JOBS=N` changes that. `CORNERS="..."` changes the corners of
`make lib`. CI runs `.ci/run`, which checks the tools, finds Python 3.11 and calls `make test`.

snorc imports numpy and liberty-parser. scipy, spicelib and matplotlib, which the specification names for the
reduction and the figures, are added when those commands are built.

## Commands

| command | status | what it does |
|---------|--------|--------------|
| `snorc extract sky130_fd_sc_hd__o311ai_2` | built | extracts the kit's layout with Magic (R+C) into build/extracted/CELL.spice |
| `snorc lib --cells cells.txt --corner tt` | built | characterises the listed cells into liberty/CORNER/snorc_sky130_fd_sc_hd__CORNER.lib |
| `snorc reduce tests/cases/bus7.spice --port in1 --out far1,far2 --tol 2ps` | not built yet | reduces a linear RC net to an ngspice state-space subcircuit |
| `snorc sdf top.v` | not built yet | writes SDF and Verilog models with specify blocks |
| `snorc plot` | not built yet | draws the figures |

A command that is not built yet prints one line saying so and exits with a non-zero status. A command that
fails names the input and the reason on one line, and writes nothing in place of a failed run.

`snorc lib` takes `--corner` as tt or a full corner name (tt_025C_1v80, ss_n40C_1v60, ss_100C_1v60,
ff_n40C_1v95, ff_100C_1v95). It reads the netlists from build/extracted, so run `snorc extract` on the same
cells first, and it writes the run folders under build/runs.

## Sign-off

Only a run of `signoff run signoff/snorc.toml` whose last line is `SIGNOFF PASS` is signed off. Everything that
is not met yet stands in signoff/pending, one row a line, as a key and a plain reason. An accuracy gate never
stands there, and tests/test_pending.py fails when a row names one.

A corner whose library misses the kit median is left out of the committed libraries and stands in
signoff/pending with its measured median. a2bb2o_1 misses at tt (10.57%) and at both fast corners, so
`snorc lib --corner tt` still writes a library, but that library is not committed or signed off
(reports/a2bb2o_1.md).
