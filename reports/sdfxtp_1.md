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

The runs at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 were stopped before the constraint tables'
round ended, so sdfxtp_1 has no figures there yet (plan:cell:sdfxtp_1_corners in signoff/pending).
