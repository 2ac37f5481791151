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
for a rising output, less the load's C V^2, averaged over the states. Leakage comes from 16 operating points, one
per input state, at gmin 1e-15.

## Results

The figures come from `snorc lib --cells cells.txt --corner CORNER` and `signoff run signoff/snorc.toml`
(signoff 1.6c), run on 2026-12-19 at commit a7868f5. The tt library was written the same way and judged by signoff
in a copy of the configuration with a `lib` at tt, which was not committed. The ff figures come from a probe run
on the same netlist, made from the working tree that became commit 08a7e90, before each ngspice process had a run
folder of its own.

| corner | kit median (limit 10%) | worst delay or slew against ngspice, on grid / between points (share of 5% or 2 ps) | in the library |
|--------|----------:|---------------------------|----------------|
| tt_025C_1v80 | 10.57% | 0.45 / 0.59 | no, listed in signoff/pending |
| ss_n40C_1v60 | 9.63% | 0.56 / 0.54 | yes |
| ss_100C_1v60 | 7.37% | 0.70 / 0.90 | yes, and the CI sample |
| ff_n40C_1v95 | 26.06% | not judged | no, listed |
| ff_100C_1v95 | 25.58% | not judged | no, listed |

signoff ends SIGNOFF OPEN. logic, liberty, arcs and reference pass for a2bb2o_1 at both slow corners, and
[[rebuilt]] finds the CI sample equal to the committed ss_100C_1v60 library. The open items are the cells and
corners that are not built or are left out, and one leakage state at ss_n40C_1v60. That state leaks about 15 fA,
and signoff's reference for it lies 1.38 times below snorc's figure, where its rough comparison allows 1.35. The
row in signoff/pending gives the runs behind this. The capacitance of the four inputs, the other leakage states
that signoff samples and the energy of X lie within its factor of 1.35 at both corners.

The largest error between grid points is 4.5% at ss_100C_1v60 (B2 to X rise, state !A1_N&A2_N&B1, at 1075 ps and
42 fF). signoff samples one point between grid points for each table, and no other point between the grid points
was simulated. The grids are the kit's, and the refinement that adds points where the error between points needs
them is not built yet.

### tt against the kit

At tt the library misses the kit median by 0.57 points, so the tt library is left out until it passes. The
tables agree with ngspice on the same netlist (worst 0.59 of the allowed error), so the gap lies between this
netlist with the kit's device models and the kit's own characterisation. The rise transition carries most of it.

| table | median error against the kit | range |
|-------|-----:|------:|
| cell_rise | +11.3% | -1.1% to +20.3% |
| cell_fall | +5.8% | -22.1% to +13.8% |
| rise_transition | +21.3% | +3.3% to +22.6% |
| fall_transition | +4.3% | -12.9% to +19.1% |

A C-only netlist of the same layout gives 9.37% at tt, and a netlist that counts the source and drain resistance
twice gives 15.15%. These and the other netlists that were tried are compared in reports/extraction.md. No
netlist was chosen for its median.

## Cost

588 transients and 16 operating points make one corner. With two ngspice processes on this machine the runs took
the time below, measured with `/usr/bin/time` on 2026-12-19.

| corner | wall time (s) | core-minutes |
|--------|----:|----:|
| tt_025C_1v80 | 52 | 1.7 |
| ss_n40C_1v60 | 63 | 2.1 |
| ss_100C_1v60 | 60 | 2.0 |

A transient costs about 0.2 core-seconds, against the 0.9 s that the plan assumed for this cell.
