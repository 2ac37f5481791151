# sky130_fd_sc_hd__conb_1

conb_1 is the tie cell. HI is tied to VPWR and LO to VGND, each through a poly resistor, so the cell has no inputs,
no arcs and one leakage state. The kit's Liberty gives HI the function `"1"` and LO the function `"0"`, and snorc
writes them the same way.

| pin | direction | function |
|-----|-----------|----------|
| HI | output | `1` |
| LO | output | `0` |
| VPWR, VGND, VPB, VNB | pg_pin | primary_power, primary_ground, nwell, pwell |

## Netlist

`snorc extract sky130_fd_sc_hd__conb_1` writes two sky130_fd_pr__res_generic_po devices (w=0.48, l=0.045), X0 from
VPWR to HI and X1 from LO to VGND, checked against the kit's SPICE by model, W and L. Beside them are four wire
resistors of 144 to 189 ohm and 19 coupling and ground capacitors. The combined models define
sky130_fd_pr__res_generic_po as a resistor with two terminals and no body, so the netlist holds no junction and
no path from VPWR or VPB to VGND or VNB. HI and LO carry no load in the leakage deck.

The operating point therefore reads exactly 0 A on both sides. At tt the deck printed `ireturn=0 isupply=-0` at
gmin 1e-15 and again at 1e-16, where the state settles. The kit's Liberty gives a cell_leakage_power of 3.24 pW
(0.003240037 nW) at tt. No element of this netlist can carry that current, and snorc copies no figure from the
kit, so the library holds 0.

## What snorc writes

A leakage reading of 0 A is a measurement when it balances, and it is written as 0 W. The rules for readings of
exactly 0 A are these:

| readings | result |
|----------|--------|
| 0 A returned, 0 A supplied, at two gmins | the state settles at the second gmin and writes 0 W |
| 0 A returned after a non-zero reading | not settled, so the deck steps on to the next gmin |
| 0 A returned while the sources at vdd deliver any current | fails with one line, even under the 3 fA floor |
| nan or inf on either side | fails with one line that names the cell, corner and point (state index and gmin) |

A return of exactly 0 A needs a supply of exactly 0 A, because the 3 fA floor of the balance check stands for
rounding in two solved currents. Applied to a return of 0 A, that floor would let up to 3 fA that nothing returns
be written as 0 W. Readings that are not 0 keep the 1% or 3 fA rule and the 2% gmin share unchanged. The deck
takes the share of a 0 A reading as 0 after another 0 and as unbounded after a current, because ngspice stops on a
division by 0.

The written cell at tt is:

```
cell ("sky130_fd_sc_hd__conb_1") {
    area : 3.7536;
    cell_leakage_power : 0;
    leakage_power () {
        value : 0;
    }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("HI") {
        direction : "output";
        function : "1";
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
    pin ("LO") {
        direction : "output";
        function : "0";
        related_power_pin : "VPWR";
        related_ground_pin : "VGND";
    }
}
```

The pg_pin groups are shown on one line each here. Pin names, directions, functions, pg_pin types and area
match the kit's cell. As for every other cell, snorc does not write the kit's cell_footprint,
power_down_function, related_bias_pin or an output's max_transition. An output's max_capacitance is the last
load of its own index, and a constant output has no index, so HI and LO get none.

## Sign-off

You can repeat the check with these commands from the project's root:

    build/venv/bin/snorc extract sky130_fd_sc_hd__conb_1 --out build/tie/extracted --work build/tie/work
    build/venv/bin/snorc lib --cells build/tie/cells.txt --corner tt --netlists build/tie/extracted \
        --out build/tie/liberty --run-dir build/tie/runs --jobs 1
    signoff run build/tie/signoff.toml --only logic,liberty,arcs,reference

build/tie/cells.txt holds the one cell name. build/tie/signoff.toml is a scratch configuration written as
`snorc.compare.cells` writes one: it includes signoff/snorc.limits.toml and has the corner tt_025C_1v80 (tt,
1.8 V, 25 C) with the library just written, `cells = ["sky130_fd_sc_hd__conb_1"]` and `netlist =
"build/tie/extracted/{cell}.spice"`, the netlist that was characterised.

signoff 1.6c ran at commit 24775c0-dirty on 2026-12-20. Its last line was:

    SIGNOFF FAIL tie-tt_025C_1v80 (not signed off): 2 passed; failed: arcs; not applicable: reference; not run: lock, spec, rebuilt, goals, faults

| check | result | items |
|-------|--------|-------|
| logic | pass | HI and LO agree with their functions (1 step each) |
| liberty | pass, 7 of 7 | OpenSTA reads with 0 complaints, Yosys reads, 0 conditions differ, 0 pins disagree, 0 of 0 tables, 0 senses |
| arcs | error, 0 of 1 | `run`: "the libs hold no entry that is simulated here: add delay tables, or name no lib and set models.no_liberty", with the note "no Liberty arc to simulate: sky130_fd_sc_hd__conb_1" |
| reference | not applicable | no shipped table of the same arc and range |

The failed item has no figure. The arcs check finds nothing to simulate in a library that holds only the tie
cell, and it judges no item of conb_1, leakage included. To see conb_1 beside a cell with tables, you can run the
same flow with conb_1 and inv_1 in one cells file (build/tie/pair, 512 transients in 40 s). signoff then gives
`SIGNOFF PARTIAL tie-pair-tt_025C_1v80` with logic 3 of 3, liberty 10 of 10, arcs 13 of 13 and reference 1 of 1
(kit median 7.41%, inv_1 only), and the note "no Liberty arc to simulate: sky130_fd_sc_hd__conb_1" remains. In
both runs the arcs check simulates nothing of conb_1, so the 0 W figure is checked only by tests/test_tie_cell.py
and tests/test_leakage.py.

## What was run and what was not

conb_1 was extracted and characterised at tt_025C_1v80 alone, and signoff judged it at that corner in the two
scratch configurations above. The tests in tests/test_tie_cell.py and tests/test_leakage.py were run.

conb_1 was not characterised at the ss and ff corners. It is not in cells.txt, in any committed library or in
signoff/snorc.toml, and `signoff run signoff/snorc.toml` was not run with it. The deck's rule for 0 A after a
current was checked in ngspice with set values, not on a netlist that reads that way, and no netlist that makes
ngspice print nan was run.
