# sky130_fd_sc_hd__a2bb2o_1

a2bb2o_1 is the first cell that snorc characterises. Its netlist comes from `snorc extract`, with every net
resolved into resistors, every coupling capacitor counted once and the source and drain resistance taken from the
layout (reports/extraction.md). `snorc lib` sweeps the kit's 7x7 grid of input slew and output load for every
sensitising state of every arc, and writes one `when` arc per state beside a default arc that holds the slowest
state at each entry.

## Arcs

X is `(B1&B2) | (!A1_N&!A2_N)`. Each input has three sensitising states of the other three inputs, so the cell
has 12 arc states and 16 timing groups (four default arcs and twelve `when` arcs).

| pin | sense | states (`when`) |
|-----|-------|-----------------|
| A1_N | negative_unate | !A2_N&!B1&!B2, !A2_N&!B1&B2, !A2_N&B1&!B2 |
| A2_N | negative_unate | !A1_N&!B1&!B2, !A1_N&!B1&B2, !A1_N&B1&!B2 |
| B1 | positive_unate | !A1_N&A2_N&B2, A1_N&!A2_N&B2, A1_N&A2_N&B2 |
| B2 | positive_unate | !A1_N&A2_N&B1, A1_N&!A2_N&B1, A1_N&A2_N&B1 |

One transient per grid point gives the rise and the fall of the output, its delay (50% to 50%), its transition
(20% to 80%), the charge into the input pin and the energy drawn from VPWR and VPB. Pin capacitance is the mean
charge over swing of every point of every state. Internal power is the energy per output edge less leakage and,
for a rising output, less the load's C V^2, averaged over the states. Leakage comes from the operating point of each of
the 16 input states, stepped down in gmin as the section on leakage below describes.

## Results

The netlist is `snorc extract`'s R+C netlist with sa, sb and sd on every transistor (reports/extraction.md), and
leakage is written once it has settled in gmin. All five corners were characterised with
`snorc lib --cells cells.txt --corner CORNER --jobs 4` at commit 119483a on 2026-12-20 and judged by
`signoff run --only logic,liberty,arcs,reference` (signoff 1.6c) in a scratch copy of signoff/snorc.toml with a
`lib` at every corner. The libraries of tt_025C_1v80 and ss_n40C_1v60 that held a2bb2o_1 alone were written again by
`make lib` at commits 9497a41 and dbf4d0c, with the same tables. The libraries now committed hold the cells of
reports/cells.md, where a2bb2o_1's figures at every corner agree with this table. The "before" column is the library of the last issue,
whose netlist had no stress parameters (the fast corners from a probe run on that netlist).

| corner | kit median before | kit median now (limit 10%) | signed median now | worst delay or slew against ngspice, on grid / between points (share of 5% or 2 ps) | in the library |
|--------|------:|------:|------:|------|----------------|
| tt_025C_1v80 | 10.57% | 6.86% | +6.2% | 0.44 / 0.58 | yes, and the CI sample |
| ss_n40C_1v60 | 9.63% | 9.10% | -9.1% | 0.55 / 0.54 | yes |
| ss_100C_1v60 | 7.37% | 10.71% | -10.7% | 0.70 / 0.91 | no, listed in signoff/pending |
| ff_n40C_1v95 | 26.06% | 21.38% | +21.4% | 0.52 / 0.59 | no, listed |
| ff_100C_1v95 | 25.58% | 22.49% | +22.5% | 0.44 / 0.44 | no, listed |

The kit median is signoff's figure, the median absolute error of all 3136 delay and slew entries, `when` arcs
included, against the kit's tables. The share is the distance of each sampled table entry from ngspice's figure
of the slowest allowed state, taken from report.json. signoff's arcs check passes at all five corners, so the
libraries agree with ngspice on this netlist everywhere. The corners that stay out miss only the kit median.

The stress parameters move every corner the same way. With them the cell is 3 to 6 points faster against the
kit than before, and most of the change is in the rise tables, which the pull-ups drive (at tt the signed
rise_transition median went from +21.3% to +9.8%, and fall_transition from +4.3% to +5.6%). That brings tt inside
the bar and pushes ss_100C_1v60 out of it. The kit's own tables spread wider between corners than the combined models that
signoff simulates (reports/corners.md), so one netlist cannot meet 10% at every corner, and no netlist was chosen
for its median.

Signed median error per table, in percent:

| table | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|-------|----:|----:|----:|----:|----:|
| cell_rise | +5.7 | -8.8 | -7.9 | +20.3 | +22.5 |
| cell_fall | +4.6 | -13.4 | -15.3 | +16.9 | +18.5 |
| rise_transition | +9.8 | -7.9 | -4.9 | +27.7 | +33.8 |
| fall_transition | +5.6 | -9.5 | -15.1 | +12.8 | +13.1 |

signoff on the configuration of that issue ended SIGNOFF OPEN. logic, liberty, arcs and reference passed for
a2bb2o_1 at tt_025C_1v80 and ss_n40C_1v60, and [[rebuilt]] compared the CI sample with the tt_025C_1v80 library.
The open items are the cells and corners that are not built or are left out, and one leakage state at
ss_n40C_1v60 whose converged figure lies 3.8 times below signoff's reading at gmin 1e-15 (Leakage and gmin, below).

The grids are the kit's. The largest error between grid points is 0.91 of the allowed at ss_100C_1v60 (A2_N to X,
rise transition). signoff samples one point between grid points for each table, and no other point between the
grid points was simulated. The refinement that adds points where the error between points needs them is not
built yet.

## Cost

588 transients and 32 to 34 operating points make one corner. With two ngspice processes on this machine the runs took
the time below, measured with `/usr/bin/time` on 2026-12-19 on the netlist without stress parameters. With four
processes a corner took 41 s to 48 s on 2026-12-20.

| corner | wall time (s) | core-minutes |
|--------|----:|----:|
| tt_025C_1v80 | 52 | 1.7 |
| ss_n40C_1v60 | 63 | 2.1 |
| ss_100C_1v60 | 60 | 2.0 |

A transient costs about 0.2 core-seconds, against the 0.9 s that the plan assumed for this cell.

## Leakage and gmin

ngspice puts gmin across every junction, and at 1e-15 S a junction reverse-biased by 1.6 V carries 1.6 fA, as much as
a cold state of this cell leaks. snorc therefore runs each input state at gmin 1e-15 and steps down by decades while
the extrapolated gmin share, (P(g) - P(g/10)) / 9, is 2% of P(g/10) or more. It writes the first P(g/10) under that
limit. All states of a cell and corner run in one ngspice process, and each state takes only the steps it needs.

A state still at the limit or above at 1e-18 is accepted when its gmin power there, (P(1e-17) - P(1e-18)) / 9, is
under 2% of the cell's leakage, the mean of every state's written figure, and snorc then writes P(1e-18). This
covers cold states that leak as little as 1e-18 S draws across one reverse junction (2.6 aW at 1.6 V). A state above
that floor fails the cell, and the error gives the figure at each gmin. A cell whose states all still move at 1e-18
always fails, because its largest state then holds 2% or more of the mean.

Three parts of the deck matter at a few femtowatts.

| part | why |
|------|-----|
| the nets of the extracted netlist are joined, and their resistors dropped | They carry picoamperes and drop nanovolts, but their sub-ohm values put 47 S beside 1e-18 S of gmin in one matrix. With them, ngspice found no operating point in 6 of this cell's 64 at ss_n40C_1v60 (every state at every gmin), and at tt it read one state 4.7 pA apart at VGND and at VPWR. |
| the current is read at the sources at 0 V (VGND, VNB and the inputs held low) | By KCL it equals what the sources at vdd deliver. A current read at 1.6 V is resolved only to the conductance at that node times 2.2e-16 V, the spacing of doubles near 1.6, which is 10 fA across the 0.021 ohm pin resistor of VPWR. Even with the nets joined, the sources at vdd read up to 3 fA (or 1e-5 of a larger current) apart from those at 0 V in the seven combinational cells of the plan. |
| ngspice's transient op is off | An op that fails is then an error. With it on, signoff's deck at gmin 1e-19 returned the end of a transient as its operating point, -332 nW. |

Every `op` starts from fresh junction voltages, so a state reads the same alone, in any order and after other states.
Note that `reset` between the ops would be wrong, because it reads the deck again and drops every `alter` and
`option gmin` made before it. A later state read up to 1.1% lower only after an op that had failed, and a failed op now
fails the run.

On the netlist without stress parameters, the state A1_N&!A2_N&B1&B2 at ss_n40C_1v60 settles at 1e-18. Its share is
30% from 1e-15 to 1e-16, 3.9% to 1e-17 and 0.40% to 1e-18, so snorc writes 3.48 fW. Every other state settles at 1e-16 with a share of at most 0.42%, 0.9% to
3.7% below the figures of the library built before this change. At ss_100C_1v60 the figures move by at most 0.37%,
and every other figure of the library by less than 1e-7 of itself.

### signoff's 17.55 fW against snorc's 24.22 fW

signoff simulates its own copy of the netlist, in which every resistor under 1 ohm is raised to 1 ohm, and snorc's deck
used the extracted 0.021 ohm and 0.157 ohm at the VPWR pin. The VPWR current is resolved to about 10 fA across 47 S but
to 0.2 fA across 1 S, so snorc's figure carried 4 to 5 fA of rounding and signoff's less than 0.7 fA. Raising only those
two resistors to 1 ohm brings snorc's deck to 17.45 fW, and snorc's netlist takes signoff's deck to 24.31 fW.

The table gives the state A1_N&!A2_N&B1&B2 at ss_n40C_1v60 in fW. signoff's deck is the one that
`signoff run signoff/snorc.toml --only arcs -v` (signoff 1.6c) wrote to
build/signoff/snorc/models/sky130_fd_sc_hd__a2bb2o_1/ss_n40C_1v60/leakage.sp, and snorc's before this change is the
deck of commit 7473097. Each was run with `ngspice -b` (ngspice-45) on a copy with `option gmin` stepped in its control
section, and the last row comes from `build/venv/bin/python -m pytest -s tests/test_leakage.py -k a2bb2o_1`. All runs
were made on 2026-12-20.

| deck | 1e-15 | 1e-16 | 1e-17 | 1e-18 |
|------|------:|------:|------:|------:|
| signoff's, all sources | 17.55 | 4.03 | 3.06 | 2.95 |
| signoff's, VPWR and VPB only | 17.37 | 3.85 | 2.88 | 2.78 |
| signoff's with snorc's netlist | 24.31 | 13.07 | 12.10 | 11.99 |
| snorc's before, VPWR and VPB | 24.22 | 12.91 | 11.98 | 11.81 |
| snorc's before, VPWR pin resistors at 1 ohm | 17.45 | 3.86 | 2.88 | 2.78 |
| snorc's before, read at the sources at 0 V | 18.12 | 4.86 | 3.61 | 3.48 |
| snorc's before, referenced to VPWR and read there | 18.11 | 4.85 | 3.60 | 3.48 |
| snorc's now | 18.11 | 4.85 | 3.60 | 3.48 |

Each other change to signoff's deck on its own moves its figure at 1e-15 by 0.61 fW at most: snorc's model files, its
options (18.15 fW with abstol 1e-17), no nodesets, the state alone in the circuit, and a first op at 1e-15 rather than
at the default gmin. In signoff's deck the op at 1e-18 converged only through gmin stepping, and at 1e-19 it has no
solution. The architecture gives 18.2 fW for signoff's deck at 1e-15, which this run did not reproduce.

With stress parameters, as committed, the same state reads 19.67, 6.41, 5.14 and 5.017 fW from 1e-15 to 1e-18, with
shares of 23%, 2.7% and 0.28%, and snorc writes 5.017 fW. The four figures stay the same to four digits with
reltol 1e-6, with abstol 1e-19 and with abstol 1e-15 in place of the deck's 1e-4 and 1e-17 (a script on
`snorc.char.leakage.leakage_deck`, run on 2026-12-20 and not committed). signoff's rough comparison reads
19.23 fW at gmin 1e-15, 3.8 times the figure that snorc writes, where it allows 1.35, so the state stands in
signoff/pending as a `tool:` row with both figures, and tests/test_leakage.py stands in for it.
