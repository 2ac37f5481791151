# sky130_fd_sc_hd__ebufn_8

ebufn_8 is the library's first three-state cell. Z follows A while TE_B is low and floats while TE_B is high, so
Liberty gives Z the function `(A)` and the three_state function `(TE_B)`. The netlist is `snorc extract`'s R+C
netlist with stress parameters, as for every other cell (reports/extraction.md).

| pin | direction | role |
|-----|-----------|------|
| A | input | data, timed to Z with the driver on |
| TE_B | input | enable, active low |
| Z | output, three-state | driven to A, or floating |

## Arcs

| related pin | timing_type | timing_sense | tables | states |
|-------------|-------------|--------------|--------|--------|
| A | combinational | positive_unate | cell_rise, cell_fall, rise_transition, fall_transition | TE_B low, no `when` |
| TE_B | three_state_enable | negative_unate | cell_rise (A high), cell_fall (A low), rise_transition, fall_transition | A low, A high |
| TE_B | three_state_disable | positive_unate | cell_rise (0 to Z, A low), cell_fall (1 to Z, A high); transitions a scalar 0 | A low, A high |

Liberty reads a disable arc's cell_rise as the output's 0 to Z and its cell_fall as 1 to Z. The enable and disable
arcs carry no `when`, as in the kit, because each of their tables comes from one level of A. A gets its input
power from A toggling while TE_B is high, where Z floats. Z carries no internal power related to TE_B, and
signoff/pending lists that (plan:power:three_state_enable_pin).

## Definitions

Each enable and disable is a transient of its own from the operating point, at every point of the arc's index,
with TE_B driven by the library's driver waveform and Z loaded by the point's load.

| figure | how it is measured |
|--------|--------------------|
| enable delay and transition | Z floats at the operating point, is pulled to the rail opposite A for 1.6 ns through 12 time constants of its load, and is let go 40 ps before TE_B falls. The delay is read 50% to 50% and the transition 20% to 80%, as for every other arc. |
| disable delay | Z is pulled towards the rail opposite A through 20 kOhm for the whole run. The delay ends when Z has gone 5% of the way from the level that its driver held against the pull to that rail. |
| disable transition | a scalar 0, as the kit writes it for this cell |
| Z capacitance | TE_B high, a source at Z ramps 0 to vdd and back at the least slew of the index, and the charge over the swing is averaged over A low and A high. |
| A and TE_B capacitance | charge over swing of the input's source, from A's arc and from the enable and disable edges, over the kit's grid points |

The enable starts Z as signoff's runs start an enabled output. In a one-off comparison deck at tt (2026-12-20,
not kept in the project), Z held at the other rail from the operating point left the internal node of the
pull-up stack at 0.49 V and not 0.85 V, and Z rose 5.5% later (design review T16).

The pull and the share settle the disable. A pull that is too strong drags Z off its rail while the driver still
holds it, and ebufn_8's pull-up is weak. A pull that is too weak adds its own time, which is 20 kOhm x C x 0.051 here (0.4 ns at the kit's largest load, 0.39 pF). With
20 kOhm every held level stays well inside the 20% slew threshold, which the measurement requires (a Z held
further off fails with one line).

| corner | Z held with A high (V) | Z held with A low (V) |
|--------|-----------------------:|----------------------:|
| tt_025C_1v80 | 1.664 (7.6% below vdd) | 0.0587 |
| ss_n40C_1v60 | 1.436 (10.3%) | 0.0545 |
| ss_100C_1v60 | 1.447 (9.6%) | 0.0701 |
| ff_n40C_1v95 | 1.818 (6.8%) | 0.0515 |
| ff_100C_1v95 | 1.823 (6.5%) | 0.0629 |

The held levels are the `vheld1` fields of the disable decks of the runs below.

signoff 1.6c does not simulate three_state_disable entries (its arcs check says so in a note) and leaves them out
of the kit median, so none of its items can settle the definition. tests/test_threestate.py stands in. An ideal
switch that lets go of 0.1 pF leaves its held level by a share x after -R C ln(1 - x) within 1% on both rails, for
x = 0.05 and 0.3, and closing through 1 kOhm it gives ln(2) R C within 1%. The enable items of signoff's arcs
check, which start Z at the other rail, agree with the tables within 1% at tt. The kit's disable tables are flat
in the load, so the kit's figure is not of this kind, and the comparison below is only reported.

## Results

Every corner was run with `python -m snorc.compare.cells run CORNER --jobs 3 --cells sky130_fd_sc_hd__ebufn_8`
on 2026-12-20, at commit 8e0d8e1 and, for ff_n40C_1v95, again at 0eb5278 after its enable stalled (design review
T20). Five corners shared eight cores, so the core-minutes are upper bounds. The kit median is signoff's over the
written tables, with the median at the kit's own grid points beside it, and a cell must meet 10% in both.

| corner | transients | core-minutes | worst centre, kit grid, then refined | points added to TE_B to Z | kit median, at the kit's points | worst arcs item (share) | in the library |
|---|---:|---:|---|---|---:|---|---|
| tt_025C_1v80 | 1656 | 56.3 | 1.59, then 0.66 (disable cell_fall) | 6 slews, 6 loads | 7.42%, 10.18% | 0.34 (delay A-Z rise, between) | no, 10.18% at the kit's points |
| ss_n40C_1v60 | 1398 | 49.5 | 1.60, then 0.95 (disable cell_fall) | 7 slews, 3 loads | 12.67%, 12.44% | 0.42 (slew A-Z fall, between) | no, 12.67% |
| ss_100C_1v60 | 2354 | 72.8 | 3.64, then 1.58 (disable cell_fall) | 9 slews, 8 loads | 12.93%, 13.96% (block library) | not judged | no, its disable centre |
| ff_n40C_1v95 | 1508 | 26.2 | 2.42, then 0.48 (disable cell_fall) | 4 slews, 6 loads | 14.43%, 21.09% | 0.15 (slew A-Z fall, between) | no, 14.43% |
| ff_100C_1v95 | 1578 | 53.9 | 4.68, then 0.54 (enable cell_rise) | 6 slews, 5 loads | 20.54%, 24.63% | 0.12 (delay TE_B-Z rise, between) | no, 20.54% |

A to Z gained 1 to 3 slews at the corners other than tt. No delay or slew item of signoff's arcs check misses at
any corner it judged, and no rough comparison fails (capacitance, leakage, energy of A and of Z).

At ss_100C_1v60 the 1 to Z disable delay crosses zero at long slews, where the bound is its 2 ps floor. The
centre at 2.178 ns and 0.4735 pF misses by 1.58 of the bound after the second round (table -37.66 ps, ngspice
-34.49 ps), so `snorc lib` leaves the cell out there and signoff's arcs check does not judge it (design review
T18). The cell study writes it all the same into the block's library of the corner,
tests/cases/block/liberty/ss_100C_1v60/, and signoff's reference check of that file (`--only reference`) gives
the kit median in the table.

Every corner was run again on 2026-12-20 at commit 24775c0 as part of the whole cell study
(`python -m snorc.compare.cells run CORNER`, reports/cells.md), with the same netlists and decks. ebufn_8 took
the same transients at every corner and gave the same kit medians and worst centres. Its core-minutes differ
(27.0 to 51.9, against 26.2 to 72.8 in the table), because both are wall-clock times of runs that shared eight
cores with others, and reports/cells.md gives the later ones.

At tt, ebufn_8 meets signoff's median over the written tables (7.42%) but not the median at the kit's grid
points (10.18%), because signoff interpolates the kit's table at the points that refinement added. At the kit's
points, the transition tables of A to Z and of the enable lie 26% to 32% above the kit's at the median, the
delays 6% to 13%. The slower edges come with more charge on Z. With the driver off, the extracted Z carries
17.0 fF where the kit gives 9.75 fF.

Each corner where ebufn_8 is left out stands in signoff/pending with its figure, the fast corners in the rows of
the corners without a library.

| corner | A (fF), kit | TE_B (fF), kit | Z rise, fall (fF) | Z, kit (fF) |
|---|---|---|---|---:|
| tt_025C_1v80 | 4.837, 4.474 | 11.78, 10.54 | 17.16, 16.88 | 9.750 |
| ss_n40C_1v60 | 4.476, 4.166 | 10.60, 10.08 | 15.71, 15.29 | 9.599 |
| ss_100C_1v60 | not written | not written | 17.80, 17.46 | 9.457 |
| ff_n40C_1v95 | 4.915, 4.505 | 11.88, 10.36 | 16.47, 16.23 | 9.782 |
| ff_100C_1v95 | 5.152, 4.680 | 12.85, 10.84 | 17.98, 17.88 | 9.653 |

At tt, tests/test_offcap.py compares Z's capacitance with the imaginary part of Z's admittance in an AC run
with TE_B high, averaged over Z's bias from 0 to vdd. The two agree within 5%.

Three points of the tt tables against the kit's (not a gate):

| table | 10 ps, 10.2 fF | 282 ps, 51.5 fF | 1.5 ns, 0.39 pF |
|---|---|---|---|
| disable cell_rise (0 to Z) | 122.7 ps, kit 70.5 ps | 244.7 ps, kit 150.2 ps | 680.0 ps, kit 253.9 ps |
| disable cell_fall (1 to Z) | 76.1 ps, kit 51.5 ps | 60.2 ps, kit 31.9 ps | 136.1 ps, kit -68.2 ps |
| enable cell_rise | 85.8 ps, kit 72.8 ps | 294.1 ps, kit 294.4 ps | 1599.2 ps, kit 1683.1 ps |
| enable cell_fall | 139.9 ps, kit 118.9 ps | 312.6 ps, kit 292.3 ps | 987.8 ps, kit 958.9 ps |
| enable rise_transition | 77.7 ps, kit 45.0 ps | 228.9 ps, kit 209.1 ps | 1435.4 ps, kit 1520.5 ps |
| enable fall_transition | 44.9 ps, kit 25.2 ps | 102.2 ps, kit 86.6 ps | 551.5 ps, kit 550.4 ps |

The tt library of the run above was scored at random points between the grid points (`python -m
snorc.compare.draw build/cells/tt_025C_1v80/liberty/sky130_fd_sc_hd__ebufn_8/tt_025C_1v80/snorc_sky130_fd_sc_hd__tt_025C_1v80.lib
--corner tt_025C_1v80 --points 8 --seed 1 --jobs 3` at commit 58c49a9, 2026-12-20). None of the 16 draws
exceeded the bound. The worst was 0.240 (A to Z cell_fall at 1.243 ns and 0.1256 pF), and the worst of TE_B to Z
0.183 (disable cell_fall at 0.6106 ns and 0.2859 pF).

## Cause of the miss

To find out why ebufn_8 misses at tt, it was characterised again on three netlists, with a2bb2o_1 beside it as a
cell that meets the bar. The netlists are the kit's SPICE netlist as it is (plain-combined), the library's R+C
netlist with stress parameters (rc-stress), and Magic's C-only netlist of the same extraction (c-stress). The
C-only netlist has the devices of the R+C netlist, with the same W, L, sa, sb and sd, but no resistors, and it
leaves nrd and nrs to the models' default, as the kit netlist does. Every run used the combined models. The three
runs were started together on 2026-12-20 from commit 24775c0 with uncommitted changes (recorded as
24775c0-dirty):

```
python -m snorc.compare.corners run plain-combined --jobs 2 --cells ebufn_8 a2bb2o_1 --corners tt_025C_1v80
python -m snorc.compare.corners run rc-stress --jobs 2 --cells ebufn_8 a2bb2o_1 --corners tt_025C_1v80
python -m snorc.compare.corners run c-stress --jobs 2 --cells ebufn_8 a2bb2o_1 --corners tt_025C_1v80
```

You print the tables below, the rise transition's steps and the resistances from these runs' records with
`python -m snorc.compare.corners cause`. It reads each run's medians.json and its ebufn_8 library under
build/corners/subset/CONFIG/, the kit's Liberty of tt_025C_1v80 for comparison, and the rc-stress netlist
build/corners/subset/rc-stress/extracted/sky130_fd_sc_hd__ebufn_8.spice. Each kit median is signoff's over the
written tables, followed by the median at the kit's grid points (reports/corners.md). The transitions are A to Z
at three of the kit's grid points (slew, load), in ps.

| configuration | ebufn_8 | a2bb2o_1 | rise, 10 ps, 10.2 fF | rise, 282 ps, 51.5 fF | rise, 1.5 ns, 0.39 pF | fall, 10 ps, 10.2 fF | fall, 282 ps, 51.5 fF | fall, 1.5 ns, 0.39 pF |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| plain-combined | 17.53%, 14.98% | 15.00%, 15.80% | 46.6 (+10.4%) | 158.3 (-22.2%) | 1069.7 (-28.7%) | 27.7 (-3.3%) | 63.2 (-26.9%) | 366.1 (-33.6%) |
| rc-stress | 7.42%, 10.18% | 7.28%, 7.35% | 70.5 (+66.9%) | 220.8 (+8.6%) | 1415.8 (-5.6%) | 44.6 (+55.9%) | 96.2 (+11.3%) | 547.1 (-0.7%) |
| c-stress | 15.20%, 14.94% | 3.77%, 3.76% | 58.5 (+38.4%) | 172.5 (-15.2%) | 1104.2 (-26.3%) | 34.7 (+21.2%) | 70.3 (-18.7%) | 373.8 (-32.2%) |
| kit's table |  |  | 42.2 | 203.4 | 1499.3 | 28.6 | 86.4 | 551.0 |

The delays at the same points move with the transitions, by smaller shares. The exception is the kit's own
netlist at 10 ps and 10.2 fF, whose delays are 8.3% and 8.7% short of the kit's while its transitions lie within
10.4%.

| configuration | cell_rise, 10 ps, 10.2 fF | cell_rise, 282 ps, 51.5 fF | cell_rise, 1.5 ns, 0.39 pF | cell_fall, 10 ps, 10.2 fF | cell_fall, 282 ps, 51.5 fF | cell_fall, 1.5 ns, 0.39 pF |
|---|---:|---:|---:|---:|---:|---:|
| plain-combined | 84.3 (-8.3%) | 244.0 (-17.4%) | 989.7 (-26.2%) | 109.9 (-8.7%) | 271.4 (-10.4%) | 864.9 (-13.3%) |
| rc-stress | 116.9 (+27.2%) | 310.9 (+5.3%) | 1295.2 (-3.4%) | 141.7 (+17.7%) | 312.7 (+3.2%) | 998.2 (+0.0%) |
| c-stress | 105.2 (+14.4%) | 276.7 (-6.3%) | 1080.3 (-19.4%) | 128.1 (+6.4%) | 289.1 (-4.6%) | 889.8 (-10.8%) |
| kit's table | 91.9 | 295.2 | 1340.4 | 120.4 | 303.0 | 997.8 |

Over every slew of the kit's grid, the signed median of the A to Z tables against the kit's splits by load:

| configuration | transitions (rise, fall), loads to 23.5 fF | transitions, loads from 51.5 fF | delays (rise, fall), loads to 23.5 fF | delays, loads from 51.5 fF |
|---|---|---|---|---|
| plain-combined | +2.1%, -5.6% | -27.0%, -32.2% | -9.6%, -7.2% | -24.4%, -17.8% |
| rc-stress | +46.7%, +40.5% | -1.5%, +3.1% | +18.4%, +9.7% | -2.4%, +1.5% |
| c-stress | +21.5%, +13.1% | -23.3%, -28.8% | +10.0%, +2.9% | -18.5%, -10.8% |

The resistance of the R+C netlist, Z's contacts among it, is what the kit's tables need at large loads. Each of the
four p+ drain strips on Z reaches the metal through one contact cut, which the R+C netlist writes as 585 ohm.
Solved by nodal analysis from the rc-stress netlist's resistors, with the terminals of each group joined, Z's
network is 151 ohm from the pin to the eight pull-up drains and 100 ohm to the eight pull-down drains. The node
between the two pull-up stacks adds 98 ohm between them, and VPWR 81 ohm from its pin to the pfet sources. From
51.5 fF up, the R+C netlist lies within 3.1% of the kit's A to Z tables at the median. The C-only netlist and the
kit's own netlist, which lack that resistance, are 11% to 32% faster than the kit there. At 0.39 pF the kit's own
netlist gives a rise transition 28.7% below the kit's.

At the loads up to 23.5 fF, which are four of the kit's seven, the order is reversed. The R+C transitions lie
41% to 47% above the kit's at the median, the C-only ones 13% to 22%, and those of the kit's own netlist within
6%. At 10 ps and 10.2 fF the R+C rise transition exceeds the kit's by 28.3 ps. Of that, the resistors add
12.0 ps to the C-only netlist, the extracted capacitance, junction areas and stress parameters of the C-only
netlist add 11.8 ps to the kit's netlist, and the kit's netlist lies 4.4 ps above the kit's table.

ebufn_8 therefore misses at the kit's grid points because the kit's tables agree with the R+C netlist at large
loads and with the kit's own netlist at small loads, and no netlist run here agrees with both. The miss is not
the contact resistance alone. Without resistors ebufn_8 moves further away (15.20% over the written tables and
14.94% at the kit's points), and the kit's own netlist misses the kit's tables by more than either extracted
netlist (17.53%, signed -17.0%). a2bb2o_1 comes closer to the kit without resistors (3.77% against 7.28%). The
library keeps the R+C netlist, and no bar changes.

The rc-stress run repeats the tt run of the results above (7.42% and 10.18%). Only tt was run, and neither the
rc configuration nor any other corner. The enable and disable arcs are in the medians, but only A to Z was
compared point by point.
