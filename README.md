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
| `make lib` | extracts every cell of cells.txt with `snorc extract`, runs `snorc lib` with liberty/CORNER/cells.txt at each corner that holds a library, and writes the CI sample into liberty/sample |
| `make test` | runs pytest, extracts the eight cells, rebuilds the CI sample (a2bb2o_1, inv_1, buf_1 and nand2_1 at tt_025C_1v80, with the one sdfxtp_1 table that tests/cases/ci_table.txt names) into build/rebuilt, runs the constraint gate on the rebuilt sample and on each corner library that holds sdfxtp_1, has OpenSTA read and Yosys map every Liberty written, runs `signoff run signoff/snorc.toml` (with the bench `reduce` and the planted faults) and prints signoff/pending |

If `python3.11` is not on PATH, pass the interpreter as `make lib PYTHON=/path/to/python3.11`. Characterisation
runs as many ngspice processes at a time as the machine has cores, one thread each, and `JOBS=N` changes that. `CORNERS="..."` changes the corners of
`make lib`. reports/cells.md gives the transients and core-minutes of each cell at each corner, most of them in
fa_2, mux2i_4 and ebufn_8 and in the points that grid refinement adds. CI runs `.ci/run`, which checks the tools, finds Python 3.11 and calls `make test`.

snorc imports numpy, scipy, liberty-parser and klayout (KLayout's Python module from PyPI, which reads the kit's
GDS for the stress parameters). spicelib and matplotlib, which the specification names for the figures, are
added when `snorc plot` is built.

## Commands

| command | status | what it does |
|---------|--------|--------------|
| `snorc extract sky130_fd_sc_hd__o311ai_2` | built | extracts the kit's layout with Magic (R+C) into build/extracted/CELL.spice |
| `snorc lib --cells cells.txt --corner tt` | built | characterises the listed cells into liberty/CORNER/snorc_sky130_fd_sc_hd__CORNER.lib |
| `snorc lib ... --arc PIN-OUT` | built | runs one arc again and writes the library with every other table from the earlier run's records |
| `snorc lib ... --only sdfxtp_1:D-setup_rising-rise` | built | reduces the flop to that one constraint table, with no delay, power or capacitance (the CI sample) |
| `snorc reduce tests/cases/bus7.spice --port in1 --out far1,far2 --tol 2ps` | built | reduces a linear RC net to an ngspice state-space subcircuit in build/reduced/NET.sp |
| `snorc sdf top.v` | not built yet | writes SDF and Verilog models with specify blocks |
| `snorc plot` | not built yet | draws the figures |

A command that is not built yet prints one line saying so and exits with a non-zero status. A command that
fails names the input and the reason on one line, and writes nothing in place of a failed run.

`snorc lib` takes `--corner` as tt or a full corner name (tt_025C_1v80, ss_n40C_1v60, ss_100C_1v60,
ff_n40C_1v95, ff_100C_1v95). It reads the netlists from build/extracted, so run `snorc extract` on the same
cells first, and it writes the run folders under build/runs. `--plain` characterises the kit's own SPICE netlist
of each cell instead, and `--models discrete` simulates with the kit's older discrete corner models
(libs.tech/ngspice) instead of the combined ones that signoff uses. Both serve the five-corner study
(`python -m snorc.compare.corners run CONFIGURATION`, then `python -m snorc.compare.corners report`, see
reports/corners.md), and no committed library is made with them. `snorc extract --capacitance-only` writes
Magic's C-only netlist in place of the R+C one, with the same devices and the sa, sb and sd of the R+C netlist,
no resistors, and nrd and nrs left to the models' default as in the kit's netlist. The study's configuration
c-stress characterises it. `python -m snorc.compare.corners run CONFIGURATION --cells CELL ... --corners CORNER
...` runs only those cells and corners, under build/corners/subset/CONFIGURATION/, so the full study's records
stay as they are, and `python -m snorc.compare.corners report --subset` writes their section of
reports/corners.md. reports/ebufn_8.md uses such runs to explain why ebufn_8 misses the kit's tables, and `python -m
snorc.compare.corners cause` prints the tables and resistances of its section "Cause of the miss" from them.

`snorc extract` writes every transistor with sa, sb and sd from the kit's GDS, and leakage is written once it has
settled in gmin (reports/extraction.md and reports/a2bb2o_1.md). The poly resistors of the tie cell conb_1
(sky130_fd_pr__res_generic_po) are written as Magic gives them, without stress parameters, and checked against the
kit's SPICE by model, W and L like the transistors. Any other device stops the extraction.

## Characterising a cell

The pins, functions and index grids come from the kit's Liberty of the corner. For each input and each output
whose function depends on it, every state of the other inputs that lets the input move the output is swept over
the grid, one ngspice process per state. Each grid point runs two transients, one for each input edge, and each
starts from the DC operating point of its input level. A floating stack node keeps the charge that an earlier edge
left, so a second edge in the same transient is slower or faster than the same edge from rest (mux2i_4's S to Y
@!A0&A1 rise at tt takes 106.9 ps as the second edge and 111.0 ps from the operating point, as signoff measures
it). Each state becomes a `when` arc with its `sdf_cond` and its own timing_sense. The arc without `when` holds,
entry by entry and for each output edge, the greatest delay and, separately, the greatest transition over the
states, so a tool that reads the default arc alone never sees a slew smaller than the cell can give. An input
whose states differ in sense (S of mux2i_4, every input to SUM of fa_2) gets a non_unate default arc. A cell may
have several outputs, each with the kit's load index of its own (COUT and SUM of fa_2).

| figure | how it is measured |
|--------|--------------------|
| delay | 50% of the input to 50% of the output, along the kit's driver ramp |
| transition | 20% to 80% of the output, over slew_derate_from_library |
| pin capacitance | charge into the pin over the swing, averaged over every state at the kit's grid points |
| output internal power | energy from VPWR and VPB over the edge, less leakage and C V^2 of the load of every output that rises, shared equally between outputs that switch together. The energy is taken over the window of the output under test, so where fa_2's other output switches after that window (COUT's tables at small and middle slews and loads), the entry lacks that output's charge while its C V^2 is still taken off, and reads below this definition |
| input internal power | the same energy while the input toggles and every output holds, each edge from the operating point of its input level, over the input slew |
| leakage | an operating point for each input state, stepped down in gmin until it settles, with the currents of all sources balanced |

Every output of the cell carries the point's load, not only the output under test, because an output that is
not under test still loads the cell's internal nodes (fa_2's A to SUM @B&!CIN rise at tt, 53 ps and 34.65 fF, takes
708.2 ps with COUT open and 685.4 ps with COUT loaded). The energy of an edge is therefore taken less C V^2 for
every output that rises in it. An output that must hold is checked against the level its function gives, within
0.2% of vdd. A point whose output is still recovering from a charge-sharing dip runs again with twice and then
four times its window, and only an output still away from that level after the last window stops the command.

The kit's index grids are too coarse in places for 5% between points, because OpenSTA interpolates linearly in
the index values and a table errs most near the centre of a grid cell. After an arc's sweep, snorc therefore
simulates the centre of every grid cell (the midpoint of both index intervals) in the same state and deck, and
takes the bilinear value of each delay and transition table there, for every state and for the default arc. A
centre's figure is its error as a share of 5% or 2 ps, whichever is larger. Where a centre exceeds 0.5, the
midpoint of that cell's slew interval, load interval or both is added to the arc's index. The axis with the larger
second difference across the cell is taken, and both where the two are within a factor of 2. Every state of an
arc shares its index, and the kit's points stay. There are at most two rounds. A cell with an arc whose centres
still exceed 1.0 after the second round is left out of the library, and `snorc lib` prints the arc, the point and
the figure. A refined table carries its own index_1 and index_2, under a template of its own size, because
yosys-abc refuses a table whose index differs in size from its template. Pin capacitance is averaged over the
kit's grid points alone, so that it does not depend on where points were added.

A three-state output (Z of ebufn_8) is timed from its data pin with the driver on, and from its enable pin by a
three_state_enable and a three_state_disable arc, each from every state of the data pins. For an enable, Z
floats at the operating point, is pulled to the other rail for 1.6 ns and let go 40 ps before the edge, as
signoff starts an enabled output, and the delay is read 50% to 50%. For a disable, Z is pulled towards the other
rail through 20 kOhm for the whole run, and the delay ends when Z has gone 5% of the way from the level that its
driver held to that rail. The pull's own part of it is 20 kOhm x C x 0.051. A driver that holds Z more than 20%
of the swing from its rail against the pull fails with one line, and so does a Z that never leaves. The disable's
transitions are written as a scalar 0, as the kit writes them, and its cell_rise is Z's 0 to Z and cell_fall its
1 to Z. Z carries its three_state function and its capacitance with the driver off, the charge of a ramp at Z
over its swing with TE_B high, averaged over the levels of A. reports/ebufn_8.md gives the figures.

The leakage deck reads the current that returns through the sources held at 0 V and, beside it, the current that
the sources at vdd deliver. The two must agree within 1% of the larger or within 3 fA, or the state fails with one
line. The deck solves with Sparse 1.3 rather than KLU, because KLU's operating point of mux2_1 at tt left 2.3 pA
out of KCL (state A0&!A1&!S read 0.153 pW where it leaks 4.35 pW), while Sparse balanced every reading measured.
A state that reads exactly 0 A on both sides at two gmins has settled and is written as 0 W. The tie cell conb_1
reads so, because its netlist holds two poly resistors and no junction (reports/conb_1.md). A return of exactly 0 A
fails unless the sources at vdd also deliver exactly 0 A, and a reading that is not finite fails with one line that
names the point (state index and gmin), as every deck's records do.

Every run leaves its records (results.json, with the netlist's and decks' fingerprint and the run time) in the run
folder, with every point simulated, centres and added points included, and refinement.json beside each cell's
folder with the worst centre of each round and the index each arc ends with. `--arc PIN-OUT` (or `--arc CELL:PIN-OUT` where two cells of the list have the arc) runs the states of that
arc again and takes every other table from those records, so a miss costs one arc. `--from-runs` runs nothing and takes
the rounds of refinement again from the records. A record that is missing or was made from another netlist, corner or deck stops the command.

## Characterising a flop

sdfxtp_1 is written as the kit writes it: an `ff ("IQ","IQ_N")` group clocked on CLK with next_state
`(D&!SCE) | (SCD&SCE)`, CLK with `clock : "true"`, D, SCD and SCE with their nextstate_type, Q with function IQ and
the `test_cell` group. The flop's state at the DC operating point is not known, because each latch is bistable, so
every transient begins with a pulse of fast clock edges that stores Q's first level. CLK to Q is then swept like a
combinational arc, with centre checks and refinement, in four side states (D passed with SCD low or high, SCD
passed with D low or high), each giving Q's rise and fall. The arc without `when` holds the greatest entry, and the
states get `when` arcs only where one differs from it by more than half of 5% or 2 ps.

| table | definition |
|-------|------------|
| setup_rising | the latest data edge before the clock (both at 50%) at which Q takes the new level with a CLK to Q delay at most 10% above its delay with the data settled long before |
| hold_rising | the earliest data change after the clock at which Q still takes the old level by the same 10% |
| min_pulse_width | the shortest clock pulse (high: rise_constraint, low: fall_constraint) after which Q takes the data by the same 10%, never narrower than the clock's own ramp |

D is constrained with SCE low, SCD with SCE high and SCE with D and SCD at opposite levels, and each table holds
the greatest over those side states. Q carries a fixed load, the third of the kit's Q load index, which the
library's header comment states. Each table is found in one ngspice `.control` loop. An entry first simulates the
data settled long before, for the reference delay, and then starts at the value of the entry before it, steps
outward from 20 ps, doubling, until two probes disagree, and bisects down to 0.5 ps. The window of each corner
(snorc/char/flop.py, `TIMES`) bounds the search, and a window whose end agrees with the probe before it fails the
entry, naming both probes. Capture is judged by Q's level a settle time after the clock, and the delay only where
Q captured. Every probe prints a record keyed by entry and step, and snorc judges each record again before it takes
the passing end. Constraint tables are refined at the centres of their grid cells like delay tables, but only where a
centre exceeds the whole bound, since signoff checks a constraint at grid points alone, and in one round, since each
entry is a search of about 14 transients. A table whose centres still exceed the bound leaves the cell out. Pulse tables bend where the
pulse meets the clock's ramp, and a missed midpoint adds that bend.

Leakage is read for every state of CLK, D, SCD, SCE and Q. A transient stores Q and moves the inputs to the state,
and an operating point with a nodeset of every node at the transient's end then steps down in gmin as for the
other cells, with Q checked. The input pins' power and capacitance come from toggles with Q held. A data pin
toggles with the clock low and with it high, and the two are averaged, because its energy differs severalfold
between them (reports/sdfxtp_1.md).

`python -m snorc.char.constraintcheck LIBRARY ...` is the project's own constraint gate. For each setup, hold and
pulse table of sdfxtp_1 it bisects one grid entry and one centre again with a second deck, which has explicit data
edges and the expected Q and approaches from the other side, and it fails where the table misses by more than 5%
or 2 ps. CI runs it on the CI sample's one table of the flop and on every corner library that holds the flop.
At every corner the flop's setup and hold tables still miss the bound at centres after their round of
refinement, so no library holds it yet, and reports/sdfxtp_1.md gives the figures of each corner.

## Libraries at each corner

`python -m snorc.compare.cells run CORNER --jobs N` characterises each cell of cells.txt on its own at that
corner, has signoff judge them in a scratch configuration, and writes liberty/CORNER/cells.txt and the library
with the cells that pass (`snorc lib --from-runs`). With `--cells CELL ...` only those cells run again, and the
others keep their records and figures from the corner's last run. At tt_025C_1v80 it also writes the CI sample into
liberty/sample. `python -m snorc.compare.cells report` writes reports/cells.md, with each cell's transients,
core-minutes, worst centre before and after refinement, kit median and worst arcs item at every corner. A cell must
meet the kit median both as signoff takes it, over every entry of the written tables, and at the kit's own grid
points, because signoff interpolates the kit's table at the points that refinement adds. `python -m
snorc.compare.cells judge CORNER` applies the verdict again to the records and signoff report of an earlier run
and writes the library, with no simulation.

The block is timed at every corner with every built cell, whether or not the released library holds it, so the
cell study also writes each cell's own library of the corner, from the same run records, to
tests/cases/block/liberty/CORNER/CELL.lib. These files are test inputs and are never released. Each header names
the command and commit that wrote it, the commit of the run, and why the released library leaves the cell out
where it does. A cell whose centres still miss after refinement is written as well, with the figure, and signoff's reference
check (`--only reference`, under the name cells-CORNER-block) gives the kit median of that file. Each file
has a library name of its own (snorc_sky130_fd_sc_hd__CORNER_CELL), because OpenSTA warns when two libraries of one
name are read together. With `--cells`, only those cells' files are written again. reports/cells.md names, for
each corner, the cells that these files hold but the released library leaves out, with their kit medians.

`python -m snorc.compare.draw LIBRARY --corner CORNER --points N --seed S` is a score and not a gate. It draws N
random slews and loads for every arc of a written library, simulates every state there with snorc's deck, and
prints each table's error as a share of 5% or 2 ps, with the worst draw and how many exceed 1.0. A three-state
arc's enable and disable tables are judged against the greatest of the states that give each edge.

## Reducing a net

`snorc reduce` follows section 3 of "An efficient DC-gain matched balanced truncation realization for VLSI
interconnect circuit order reduction". The port is driven by an ideal voltage and the sinks are node voltages.
Both gramians come from scipy's Lyapunov solver (from the eigenbasis of the symmetrised state matrix above 1000
states), the observability gramian is factored by pivoted Cholesky, and the Hankel singular values come from the
SVD of the two factors' product. The default method maps G(s) to G(1/s), truncates and maps back, so every sink
keeps its DC gain. `--method btr` gives plain truncation for comparison.

| option | meaning |
|--------|---------|
| `--port P` | the driven node |
| `--out A,B` | the sinks. A sink whose DC gain is under 1e-3 of the port's is a victim and is judged by its glitch peak |
| `--tol T` | a time (`2ps`) or a share of the swing (`1%`, `5mV`) |
| `--load A=2f,B=1f` | loads built into the model. Another load needs another reduction |
| `--method dbtr\|btr` | DC-gain matched (default) or plain balanced truncation |
| `--model PATH` | the subcircuit file, build/reduced/NET.sp by default |

The order starts at the least k whose bound, twice the tail of the Hankel singular values, meets the tolerance. A
time tolerance becomes a voltage share through the least 50% slope of the normalised step response, which is an
estimate and not a bound. k then rises until every driven sink meets the tolerance in 50% delay and 10-90% slew,
and every victim meets 5% or 2 mV in glitch height and the tolerance in glitch time, at the training slews and
loads of the net file. k never passes the numerical rank, and a tolerance that the rank cannot meet is refused
with the smallest one that can. The report prints the Hankel singular values, both orders, the bound, the
measured H-infinity error, the DC gains of net and model, the Elmore delay of every driven sink and the net's
total capacitance.

A net file is a flat SPICE netlist of R and C elements whose first line is its title. Lines that start with `*>`
give the port swing and the stimuli:

    *> swing 1.8
    *> training slews 20p 80p
    *> training load far1=1f far2=1f
    *> unseen slews 35p 140p
    *> unseen load far1=3f far2=2f

A net can hold elements of value 0 as extractors write them (OpenRCX writes 0 F capacitors at pin nodes). A
capacitor of 0 F is dropped and a resistor of 0 ohm joins its two nodes, which keep the name of the port or of the
first sink among them. A sink joined to the port follows it exactly and has an Elmore delay of 0. A port, sink or load
on a node joined to ground is refused, and so is a net whose every sink is joined to the port. An element between two joined
nodes carries nothing and is dropped. The report and the model header give the number of each, and a negative
value is refused with its line number. The bench simulates the full net with each 0 ohm resistor written as a 0 V
source, because ngspice raises a 0 ohm resistor to 1e-12 ohm, and the RC tree then settled 0.26 V short.

The written model is a subcircuit with the port and the sinks as pins. Each state is a node with 1 pF to ground,
scaled so that a full port step gives it about 1 V, and the sinks are B sources. The port draws no current, so you
must drive it from a voltage source. The bench `reduce` (`python -m snorc.reduce.bench
tests/cases/reduce_bench.txt`) reduces every case of its list at the order chosen from the training stimuli,
reduces it again with each unseen load set built in, and simulates the written model beside the full net in
ngspice at the unseen slews. Figures are in reports/reduce.md.

## Sign-off

Only a run of `signoff run signoff/snorc.toml` whose last line is `SIGNOFF PASS` is signed off. Everything that
is not met yet stands in signoff/pending, one row a line, as a key and a plain reason. An accuracy gate never
stands there, and tests/test_pending.py fails when a row names one.

A cell that misses the kit median at a corner, or whose delay or slew disagrees with ngspice there, is left out of
that corner's library and stands in signoff/pending with its measured figure. The libraries now hold these
cells (reports/cells.md), with the median that signoff's reference check gives over each library in CI (`.ci/run`
at 7f950b7 on 2026-12-20):

| corner | cells in the library | kit median of the library |
|--------|----------------------|--------------------------:|
| tt_025C_1v80 | a2bb2o_1, mux2i_4, fa_2, inv_1, buf_1, nand2_1 | 5.88% |
| ss_n40C_1v60 | a2bb2o_1, fa_2, inv_1, nand2_1 | 8.94% |
| ss_100C_1v60 | inv_1, buf_1, nand2_1 | 6.90% |
| ff_n40C_1v95 | none | |
| ff_100C_1v95 | none | |

The fast corners stand 11% to 22% off the kit for every cell, because the kit's tables spread wider between
corners than the combined models that signoff simulates (reports/corners.md). A corner without a library stands
as a project row, because signoff only notes a corner without a library once the configuration holds spec rows.

Yosys maps tests/cases/map/map_top.v with every library written, through `read_liberty -lib`, `synth`,
`dfflibmap` where the library has a flop, and `abc -liberty`. yosys-abc needs an inverter, a buffer and a
two-input gate, so a library without inv_1, buf_1 or nand2_1 cannot be mapped, and its mapping stands in
signoff/pending as a `plan:ci:yosys_map` row.
