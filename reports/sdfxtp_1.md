# sky130_fd_sc_hd__sdfxtp_1

sdfxtp_1 is the library's flop: a rising-edge D flop with a scan multiplexer in front of it. Q takes
`(D&!SCE) | (SCD&SCE)` on the rising edge of CLK. The netlist is `snorc extract`'s R+C netlist with stress
parameters, as for every other cell (reports/extraction.md), and README.md ("Characterising a flop") gives the
method.

| pin | direction | Liberty |
|-----|-----------|---------|
| CLK | input | `clock : "true"`, min_pulse_width |
| D | input | nextstate_type data, setup_rising and hold_rising |
| SCD | input | nextstate_type scan_in, setup_rising and hold_rising |
| SCE | input | nextstate_type scan_enable, setup_rising and hold_rising |
| Q | output | function IQ, rising_edge from CLK, non_unate |

## Definitions

| figure | definition |
|--------|------------|
| CLK to Q | 50% of CLK to 50% of Q, with the data settled a settle time before the clock and Q stored at the other level by a pulse of fast clock edges |
| setup | the latest data edge before CLK (both at 50%) at which Q takes the new level no more than 10% later than with the data settled long before |
| hold | the earliest data change after CLK at which Q still takes the old level by the same 10% |
| minimum pulse width | the shortest CLK pulse after which Q takes the data by the same 10%, never narrower than the clock's own ramp |
| leakage | an operating point for each state of CLK, D, SCD, SCE and Q, from a nodeset of the state that a transient stored, stepped down in gmin |
| input internal power | the energy of each pin's edge with Q held, less leakage, averaged over the side states (a data pin with the clock low and high) |

Q carries a fixed load while a constraint is found, the third of the kit's Q load index (3.44 fF at tt), stated in
the header of every library. The search windows and settle times of each corner are in snorc/char/flop.py
(`TIMES`).

## Runs at tt_025C_1v80

The records of tt come from four runs on 2026-12-21, each taking what the one before left
(`snorc lib --resume` runs only what the records lack):

| command | commit | what it ran |
|---------|--------|-------------|
| `python -m snorc.compare.cells run tt_025C_1v80 --cells sdfxtp_1 --jobs 3` | c932b1c | leakage, three clock states, the pulses and round 0 of every constraint table; it stopped when the fourth clock state found Q at 1.292 V before the measured edge at 0.163 pF (design review T27) |
| `python -m snorc.compare.cells run tt_025C_1v80 --cells sdfxtp_1 --resume --jobs 4` | 5a22d87 | the fourth clock state, round 1 of every constraint table, and round 2 of D's setup tables before constraint tables were cut to one round |
| `snorc lib --cells build/cells/tt_025C_1v80/lists/sky130_fd_sc_hd__sdfxtp_1.txt --corner tt_025C_1v80 --resume --jobs 4 ...` | f4432e8 | the toggles of the four input pins (design review T28) |
| `python -m snorc.compare.cells run tt_025C_1v80 --cells sdfxtp_1 --from-runs --jobs 4` | fade357 | nothing new: the verdict, the block library and signoff's reference of it |

They took 14591 transients and 362 core-minutes, counted as wall-clock time of each ngspice job while other
corners shared the eight cores, so the figure is an upper bound. The 948 constraint entries took 13.0 probes on
average (18 at most), 13284 transients, at 1.38 s each under that load.

## Verdict at tt_025C_1v80

sdfxtp_1 is left out of the tt library and listed in signoff/pending. CLK to Q and both pulse tables meet the
bound at the centres of their grid cells, but after one round of refinement every setup and hold table still
misses it somewhere:

| table | kit grid | after one round | worst centre after the round |
|-------|---------:|----------------:|------------------------------|
| CLK to Q | 0.31 | | CLK-Q-D00 cell_fall at 1.075 ns, 2.38 fF |
| D setup | 1.85 | 1.40 | rise_constraint at 0.1325 ns, 0.1325 ns (135.1 ps in the table, 126.3 ps simulated) |
| D hold | 3.27 | 2.66 | fall_constraint at 0.75 ns, 0.1325 ns (-23.44 ps, -18.12 ps) |
| SCD setup | 1.86 | 1.38 | rise_constraint at 0.1325 ns, 0.1325 ns (162.3 ps, 151.9 ps) |
| SCD hold | 1.06 | 1.69 | rise_constraint at 1.25 ns, 0.255 ns (-89.53 ps, -97.81 ps) |
| SCE setup | 1.72 | 1.74 | rise_constraint at 1 ns, 0.75 ns (228.3 ps, 210 ps) |
| SCE hold | 4.34 | 3.59 | rise_constraint at 1.25 ns, 0.1325 ns (-31.25 ps, -38.44 ps) |
| pulse, high | 3.46 | 0.38 | the bend added at 0.0983 ns |
| pulse, low | 5.82 | 0.68 | the bend added at 0.1585 ns |

Shares are of 5% or 2 ps, whichever is larger, and the points are given as the clock's slew and the constrained
pin's slew. Points added to a table reveal centres that the kit's grid hid, so SCD's hold grew worse after its
round. Before the rounds were cut to one, the second round of D's setup tables grew them to 8 x 6 points and
brought their worst centre to 1.02 of the bound. The block library
tests/cases/block/liberty/tt_025C_1v80/sky130_fd_sc_hd__sdfxtp_1.lib holds the cell with these tables, and signoff's
reference of it (`--only reference`, scratch configuration cells-tt_025C_1v80-block) gives a kit median of 5.81%
for CLK to Q (kit_median_error_tt_025C_1v80_extracted_pct) and 9.20% for the constraints
(kit_median_error_tt_025C_1v80_constraints_pct, a figure and not a gate).

## Against the kit at tt_025C_1v80

CLK to Q, the kit's grid points at the corners and the middle of the table (slew, load):

| table | 10 ps, 0.5 fF | 122 ps, 9.0 fF | 1.5 ns, 163 fF |
|-------|---------------|----------------|----------------|
| cell_rise | 270.8 ps (kit 270.7) | 376.1 (370.9) | 1646.6 (1568.5) |
| cell_fall | 282.5 (265.5) | 365.2 (346.1) | 1105.9 (1059.7) |
| rise_transition | 25.7 (23.8) | 105.6 (97.2) | 1620.5 (1500.4) |
| fall_transition | 19.8 (17.4) | 57.1 (53.8) | 764.3 (724.4) |

D's constraints at the corners of the kit's grid (clock slew, D slew), the greatest over the side states:

| table | 10 ps, 10 ps | 10 ps, 1.5 ns | 1.5 ns, 10 ps | 1.5 ns, 1.5 ns |
|-------|--------------|---------------|---------------|----------------|
| setup rise | 128.8 ps (kit 98.4) | 375.0 (326.5) | 19.1 (5.9) | 230.0 (202.2) |
| setup fall | 209.4 (202.2) | 734.7 (724.4) | 2.5 (-2.7) | 523.4 (515.9) |
| hold rise | -72.8 (-68.8) | -274.7 (-261.5) | -0.3 (7.9) | -199.1 (-182.3) |
| hold fall | -89.7 (-123.7) | -518.1 (-606.9) | 77.2 (55.5) | -415.9 (-447.2) |

The minimum pulse width at 10 ps is 163.9 ps high and 264.2 ps low (kit 167.6 and 240.1), and at 0.5 and 1.5 ns
it is the clock's ramp, 833.3 ps and 2.5 ns, as the kit writes it. Pin capacitances lie 1% to 22% above the kit's
(D rising 1.80 fF against 1.78 fF, SCE falling 3.89 fF against 3.19 fF). The mean leakage of the 32 states is
16.1 pW against the kit's 9.6 pW.

## Search cost and the CI sample

A table's entries run in one ngspice process, each a reference and a search of 13 probes on average at tt. The
CI sample rebuilds one table on every CI run: SCD's hold fall_constraint (tests/cases/ci_table.txt), whose two side
states take 13 entries on the kit's grid and 9 more in its round, where its worst centre falls from 1.06 to 0.83
of the bound. Its cost in CI is in reports/ci-budget.md. The constraint gate (`python -m snorc.char.constraintcheck`)
checks that table's last grid entry and the centre of its last grid cell against the second deck on every CI run.

## The other corners

The records of ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 come in part from runs of 2026-12-21
that were stopped before their constraint tables' round ended. A record holds a digest of the decks and settings
that made it, and `--resume` took the records whose digest is the current one and ran what they lacked. The runs
that ended each corner, at commit f5f08d3 on 2026-12-21:

| corner | command | what it ran |
|--------|---------|-------------|
| ss_n40C_1v60 | `python -m snorc.compare.cells run ss_n40C_1v60 --cells sdfxtp_1 --resume --no-sample --jobs 2`, then the same with `--jobs 4` | the toggles and round 1 of the constraint tables; the first run stopped where a table's folder still held the lock of a stopped run (design review T30), and the second ran what was left |
| ss_100C_1v60 | the same two commands for ss_100C_1v60 | as at ss_n40C_1v60 |
| ff_n40C_1v95 | `python -m snorc.compare.cells run ff_n40C_1v95 --cells sdfxtp_1 --resume --no-sample --jobs 2` | everything the stopped runs had not: CLK to Q, the pulses, the toggles, and both rounds of most constraint tables |
| ff_100C_1v95 | the same command for ff_100C_1v95 | as at ff_n40C_1v95 |

Each ended with signoff's reference of the corner's block library,
tests/cases/block/liberty/CORNER/sky130_fd_sc_hd__sdfxtp_1.lib. The project's constraint gate then ran on each block
library (`python -m snorc.char.constraintcheck --netlists build/extracted --runs build/gate/CORNER --jobs N LIBRARY`,
in a working tree at f5f08d3 whose changes touch neither the gate nor its deck): its 28 checks are the last grid
entry and the centre of the last grid cell of each setup, hold and pulse table.

| corner | transients | core-minutes | constraint entries (probes each) | CLK to Q, worst centre | pulses high and low, worst centre | setup and hold, worst centre after the round | kit median of CLK to Q (signed) | signoff's constraint median | constraint gate, worst |
|--------|-----------:|-------------:|------------------|------:|-----------|-------------|----------------|------:|------------------------|
| tt_025C_1v80 | 14591 | 362.3 | 948 (13.0) | 0.31 | 0.38, 0.68 | 1.38 to 3.59 | 5.81% (+5.8%) | 9.20% | 1.22, D hold rise_constraint at the centre 1.25 ns, 1 ns |
| ss_n40C_1v60 | 17575 | 507.1 | 872 (17.6) | 0.37 | 0.67, 0.42 | 4.25 to 14.64 | 9.13% (-9.1%) | 11.32% | 1.04, SCE hold rise_constraint at the centre 4.375 ns, 3.75 ns |
| ss_100C_1v60 | 17807 | 502.7 | 956 (16.1) | 0.37 | 0.63, 0.80 | 4.79 to 18.79 | 11.43% (-11.4%) | 15.18% | 0.56, SCE setup fall_constraint at the centre 4.375 ns, 4.375 ns |
| ff_n40C_1v95 | 11502 | 339.8 | 788 (12.0) | 0.38 | 0.24, 0.52 | 1.49 to 2.94 | 18.56% (+18.6%) | 15.04% | 1.23, D hold rise_constraint at the centre 1.25 ns, 1 ns |
| ff_100C_1v95 | 10544 | 289.6 | 732 (11.6) | 0.34 | 0.27, 0.43 | 1.26 to 3.06 | 16.30% (+16.3%) | 12.18% | 1.17, D hold rise_constraint at the centre 1.25 ns, 1 ns |

Shares are of 5% or 2 ps, whichever is larger. Core-minutes are the wall-clock time of each ngspice job while 8
to 13 processes shared the eight cores, so they are upper bounds. The kit medians are signoff's
kit_median_error_CORNER_extracted_pct and kit_median_error_CORNER_constraints_pct over the block library, and
reports/cells.md gives each corner's run.

sdfxtp_1 is left out at every corner, because at every corner its setup and hold tables miss the bound at some
centre after their round. At ss_100C_1v60 its CLK to Q kit median (11.43%) misses the limit of 10% as well, and at
the fast corners it stands 16% to 19% off the kit, as the other cells do there (reports/corners.md). The slow corners
miss most: the kit's grid there is 10 ps, 2.5 ns and 5 ns, and the tables bend within the first interval of the
pin's slew, where they cross zero and the bound is its 2 ps floor (design review T29). At ss_100C_1v60 D's setup
rise_constraint at a clock slew of 3.75 ns is -153.7 ps at a D slew of 10 ps, 202.5 ps at 1.255 ns and 398.1 ps at
2.5 ns. The constraint gate checks only the last cell of each table, where the slews are large and the tables are
nearly linear, so at ss_100C_1v60 it finds 0.56 of the bound where refinement found 18.79 elsewhere. Where it exceeds
1 (every corner but ss_100C_1v60) it agrees with refinement's verdict. The grid entries that it
bisects again agree with the tables within 0.08 of the bound at every corner.

signoff's arcs check was also run on each block library, in a scratch configuration that is a copy of the
corner's block.toml under a name of its own (`signoff run build/cells/CORNER/flop-arcs.toml --only arcs` in the
study's worktree at f5f08d3 on 2026-12-21). It passed 35 of 35 items at tt_025C_1v80, ss_n40C_1v60 and
ss_100C_1v60, and 67 of 67 at ff_n40C_1v95, whose library holds `when` arcs. At ff_100C_1v95 it failed one item of
35: SCD's rise_power plus fall_power at 10 ps is 37 fJ in the table, while signoff's runs give -0.4782 to 21.4 fJ.
snorc's figure is the mean of SCD's toggles with SCE high, which draw 53 to 55 fJ with CLK low and 20 to 21 fJ
with CLK high before leakage (design review T26). signoff's range reaches 49.21 fJ at ff_n40C_1v95, so at
ff_100C_1v95 its states seem to hold no CLK-low state with SCE high. The case is listed as
plan:case:sdfxtp_1_data_pin_energy_states (design review T31).
