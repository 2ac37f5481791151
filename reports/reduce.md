# Reduced RC nets

`snorc reduce` turns a linear RC net into a state-space subcircuit of a few states by the method of "An efficient
DC-gain matched balanced truncation realization for VLSI interconnect circuit order reduction", section 3. Two
nets written by the project serve as its cases. rc_tree_floating.spice is an RC tree of seven capacitive nodes
with a floating capacitor between two branches and its output across the leaf capacitor, in the shape of the
paper's first example. bus7.spice holds seven coupled met2 lines of 16 sections each (1000 um, 112 capacitive
nodes), with line 1 driven at in1 and every other line held at its near end by 1 kOhm. Its values come from the
kit's Magic tech file and are derived in the file's header, and tests/cases/make_bus7.py generates it.

## The README's calls

The figures below come from `snorc reduce tests/cases/bus7.spice --port in1 --out far1,far2 --tol 2ps`, the same
call on the RC tree with `--port in --out out`, and the bus7 call with `--method btr`, run at commit 8714926 on
2026-12-20.

| net | states | rank | order from the bound | order verified | bound 2 x tail | measured H-infinity error | Elmore delay |
|-----|-------:|-----:|---------------------:|---------------:|---------------:|--------------------------:|-------------:|
| bus7, DBTR | 112 | 35 | 5 | 5 | 0.01571 | 0.01086 | far1 72.97 ps |
| bus7, plain truncation | 112 | 35 | 5 | 5 | 0.01571 | 0.01028 | far1 72.97 ps |
| RC tree, DBTR | 7 | 7 | 3 | 3 | 0.003592 | 0.003573 | out 65.12 ps |

far2 is a victim (DC gain 5e-15 in the full net), so it is judged by its glitch peak and has no Elmore delay. The
Elmore delay of far1 lies well above the 40.18 ps that ngspice gives for a 35 ps slew with 12 fF (below), because
the coupling capacitance to the held victims adds to the first moment.

## Against the full net in ngspice

The bench `reduce` chose the order of each case at its training stimuli, reduced the net again with each unseen
load set built in, and simulated the written subcircuit beside the full net in ngspice at the unseen slews (35 ps
and 140 ps). The figures come from `signoff run signoff/snorc.toml` in `bash .ci/run` on a fresh clone of commit
8714926 on 2026-12-20, held to two cores. Each figure is the worst error over what the specification allows (5% or
2 ps, and 5% or 2 mV for a glitch height), so a figure of 1 is at the bar.

| row | figure | worst point |
|-----|-------:|-------------|
| reduce_delay_slew | 0.0185 | bus7 far1, 12 fF and 6 fF, 35 ps: slew 191.289 ps against 191.405 ps |
| reduce_glitch_height | 0.0073 | bus7 far2, same point: 770.965 mV against 770.683 mV |
| reduce_glitch_time | 0.213 | bus7 far2, 3 fF and 2 fF, 35 ps: 51.650 ps against 51.100 ps |
| reduce_dc_gain | 2.6e-11 | bus7 far1 (limit 1e-6) |

The glitch time is read at ngspice's time points, which are 0.05 ps apart. The DC gain error comes mostly from the
12 digits of the written coefficients, and the models' own arithmetic gives 6e-15.

## Bound and DC offset

`pytest -s tests/test_reduce.py` at commit 8714926 on 2026-12-20 measured the H-infinity error of both methods
against twice the tail of Hankel singular values that the test solves for itself. Every error lay under the bound, and at k = 1 the tail is large (0.14 on
the RC tree, 0.77 on bus7), which is where the planted controllability-gramian fault fails.

| net | k | plain truncation | DBTR | bound |
|-----|--:|-----------------:|-----:|------:|
| RC tree | 1 | 0.1219 | 0.1144 | 0.1421 |
| RC tree | 2 | 0.01441 | 0.01441 | 0.01443 |
| bus7 | 1 | 0.6525 | 0.6810 | 0.7678 |
| bus7 | 3 | 0.05080 | 0.03483 | 0.09488 |
| bus7 | 5 | 0.01028 | 0.01086 | 0.01571 |

On the RC tree, plain truncation's DC offset equals twice the signed tail to the printed digits at every order
(-0.1133 at k = 1, +0.01441 at k = 2), and DBTR's offset is 0 to 2e-16. On a current-driven ladder read at its
driven node, which is state-space symmetric, plain truncation's error is 2.000000000 times the tail at k = 1 to 4,
so the constant of the bound is 2 and not the 1 of the transcribed paper.

## Larger nets

Above 1000 states both gramians are solved in the eigenbasis of the symmetrised state matrix. A probe line of 2000
RC sections (5 Ohm and 0.5 fF each, written to /tmp, not committed) reduced to 5 states at 2 ps in 19 s and 0.8 GB
on six cores. No case of more than 112 states is in the tests.
