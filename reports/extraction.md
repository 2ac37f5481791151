# Extraction

`snorc extract CELL` runs Magic 8.3 twice on the kit's layout of a cell and writes one flat ngspice subcircuit to
build/extracted/CELL.spice. The netlist has Magic's resistor networks and every coupling capacitor counted once.
Code calls `snorc.extract.magic.extract_cell(cell, out_dir, work_dir)`. It returns the path of the netlist, or it
raises `ExtractError` with one line that names the cell and the reason. Until the command line is wired, you run
it as `python3 -m snorc.extract.magic CELL...`.

## How a cell is extracted

Each run has its own folder under build/extract/CELL/. The folder holds a copy of the kit's sky130A.magicrc as
.magicrc, with an `addpath` line for the library's mag folder added.

| run | script | Magic settings | used for |
|-----|--------|----------------|----------|
| R+C | snorc/extract/rc.tcl | `extract do resistance`, `ext2spice extresist on`, `cthresh 0` | the written netlist |
| C-only | snorc/extract/c.tcl | plain `extract all`, `ext2spice extresist off`, `cthresh 0` | the capacitance check |

Both runs write flat ngspice (`ext2spice lvs`, then `hierarchy off` and `subcircuit top on`). snorc reads Magic's
netlist together with the .ext and .res.ext files and makes the corrections below. It then checks the result and
writes it under a temporary name, which is renamed at the end. A failed extraction therefore leaves no file. The
ports are put in the kit's SPICE order. The header names the generator (`snorc extract`), the Magic version, the
kit and the check figures.

## Corrections to Magic's netlist

Magic counts coupling twice on every net that extresist resolves. Its extresist reader adds each coupling
capacitor of a net to that net's own capacitance to the substrate (ResReadCapacitor: "Coupling capacitors are added
twice, moving the capacitance to the substrate", under its signal option, which the rnode sums below show was taken).
extresist spreads this sum over the net's subnodes as rnode capacitance, and ext2spice writes it to the substrate
node. ext2spice also writes every coupling capacitor. The open Magic issue "`extresist` converts coupling
capacitance to substrate capacitance and can double-count preserved coupling caps" (RTimothyEdwards/magic)
describes the same fault.

snorc scales all the ground capacitors of a net by one factor, so that they add up to the net's substrate
capacitance on its .ext node line. This covers the main node and every NET.nK and NET.tK subnode. The scale keeps
extresist's split across the subnodes, and each coupling capacitor stays once. Resistors and devices are not
changed. The same rule applied to the C-only netlist must give a factor of 1 to within Magic's rounding, and
the driver checks this.

ext2spice writes capacitors in fF rounded to 0.01 aF. It writes a capacitor under 1 aF as 0 or leaves it out.
snorc checks that each coupling capacitor of the .ext file appears exactly once between the right nets, and gives
it its .ext value. A left-out ground capacitor under 1 aF is added on the net's node. a2bb2o_1 has four coupling
capacitors under 1 aF, and the largest is 0.85 aF.

The driver stops in two cases:

- extresist replaces a net (a `killnode` line), because ext2spice then drops every coupling capacitor of that
  net.
- A capacitor would be negative after the scale. The Magic issue "`extresist` can emit negative capacitance due
  to negative area accumulation in `ResCalcEastWest()`" (RTimothyEdwards/magic) reports this fault. On fa_2,
  extresist writes 11 negative rnodes. All of them merge into port nodes whose sum stays positive.

## Checks

| check | rule |
|-------|------|
| devices | the same count, and the same multiset of (model, W, L) as the kit's SPICE netlist, W and L in metres to a relative 1e-6 |
| ports | the same names as the kit's `.subckt`, written in its order |
| capacitance | each signal net's total in the written netlist is within 3% of the same net's total in the C-only run, or within 0.05 aF for a net under 1.7 aF |

Both netlists give W and L in microns, as the kit's models take them. Signal nets are all nets except VPWR, VGND,
VPB and VNB, and internal nets are included. A net's total is the sum of every capacitor with one end on the net
(on any of its subnodes) and the other end on another net. The substrate node VNB counts as another net. When
several nets are out of band, the error names the worst one relative to its limit and gives the count.

### The band

The two runs give the same coupling capacitors. Some nets get slightly more substrate capacitance in the
`extract do resistance` run than in the plain run. Across six cells the largest excess on a signal net is 1.60%.

| cell | worst signal net against C-only | Magic's R+C against C-only, resistive signal nets |
|------|------:|------:|
| a2bb2o_1 | X +0.52% | 1.68 to 1.88 times |
| mux2i_4 | a_109_47# +0.87% | 1.69 to 1.94 times |
| fa_2 | a_829_47# +1.33% | 1.87 to 1.90 times |
| ebufn_8 | a_455_47# +0.84% | 1.70 to 1.97 times |
| sdfxtp_1 | a_1092_183# +0.19% | 1.67 to 1.85 times |
| o311ai_2 | a_55_47# +1.60% | 1.70 to 1.94 times |

The band of 3% is nearly twice the largest difference between the two Magic runs. It sits far below the
double count, which adds 67% to 97%. The band also fails a netlist that has lost a coupling capacitor larger than
3% of a net's total. The floor of 0.05 aF covers the rounding of the scaled ground capacitors on the smallest nets.
The cause of the difference between the runs was not found. A probe on a copy of the a2bb2o_1 layout with the
n-diffusion erased showed no difference on X.

## Capacitance study on a2bb2o_1

### The double count in Magic's files

For every net that extresist resolves, the rnode capacitance equals the net's coupling capacitance. The ground
capacitance that Magic writes equals the substrate capacitance plus that coupling. Values are in aF.

| net | substrate (.ext) | coupling (.ext) | rnodes (.res.ext) | ground written by Magic | written less substrate less rnodes |
|-----|----:|----:|----:|----:|----:|
| A1_N | 78.2 | 325.4 | 325.4 | 403.6 | +0.00 |
| A2_N | 70.1 | 320.7 | 320.7 | 390.9 | +0.01 |
| B1 | 172.9 | 370.6 | 370.6 | 543.5 | +0.00 |
| B2 | 73.1 | 515.8 | 515.8 | 588.9 | +0.00 |
| X | 95.3 | 254.6 | 254.6 | 349.9 | -0.01 |
| VGND | 459.4 | 555.5 | 555.5 | 1014.9 | -0.01 |
| VPWR | 359.9 | 651.3 | 651.3 | 1011.2 | +0.01 |
| VPB | 782.0 | 556.9 | 556.9 | 1338.9 | -0.02 |

The five internal nets get no resistor network in this run, so Magic writes them once.

### Net totals

Values are in fF.

| net | C-only | R+C as Magic wrote it | R+C as snorc writes it | snorc against C-only |
|-----|----:|----:|----:|----:|
| A1_N | 0.4034 | 0.7289 | 0.4036 | +0.04% |
| A2_N | 0.3907 | 0.7113 | 0.3909 | +0.05% |
| B1 | 0.5430 | 0.9141 | 0.5435 | +0.10% |
| B2 | 0.5889 | 1.1047 | 0.5889 | +0.00% |
| X | 0.3481 | 0.6043 | 0.3499 | +0.52% |
| a_76_199# | 1.0421 | 1.0452 | 1.0452 | +0.30% |
| a_226_47# | 0.8831 | 0.8858 | 0.8858 | +0.31% |
| a_489_413# | 0.3376 | 0.3375 | 0.3376 | +0.00% |
| a_556_47# | 0.0146 | 0.0139 | 0.0146 | +0.00% |
| a_226_297# | 0.0091 | 0.0077 | 0.0091 | +0.00% |
| VGND (supply) | 1.0095 | 1.5697 | 1.0149 | +0.53% |
| VPWR (supply) | 1.0112 | 1.6609 | 1.0112 | -0.00% |
| VPB (supply) | 1.3389 | 1.8958 | 1.3389 | +0.00% |

All capacitors together come to 5.126 fF in the C-only netlist, 8.689 fF in Magic's R+C netlist and 5.140 fF in
snorc's. Apart from the ground capacitors, snorc's netlist and the C-only netlist differ only in the resistors
(74 against none). Every device sits on the same nets with the same W and L, and the coupling capacitors are equal
pair by pair. Each net's ground capacitance differs only by the difference between the runs described under
the band. The largest such difference is 5.4 aF on VGND, and on X it is 1.8 aF.

### Hand check

VPB is checked by hand in the C-only run. Its .ext node line gives 260652 units of nwell area. The internal unit
is 0.005 µm (`magscale 1 2` on the 0.01 µm lambda of sky130A). This is confirmed by X's n-diffusion, whose 6760
units equal the 0.169 µm² source area of its nfet in the netlist. The area is therefore 6.5163 µm². sky130A.tech
gives nwell an area capacitance of 120 aF/µm² (`defaultareacap nwell well dnwell dwell 120`) and no perimeter
term. That makes 781.956 aF, which is the .ext value and the 0.78196 fF written in the C-only netlist.

The perimeter coefficient is checked on tests/cases/extract/snorc_li_wire.mag, a local-interconnect wire
2.0 µm by 0.2 µm with nothing nearby. By hand the wire has 0.4 µm² × 36.99 aF/µm² plus 4.4 µm × 40.70 aF/µm
(`defaultareacap` and `defaultperimeter` of allli), or 193.876 aF. Magic gives the same value, and
test_wire_capacitance_by_hand repeats the comparison. A signal net of the cell cannot be checked this simply.
The local interconnect of X alone would have 227.0 aF unshielded. Magic gives 93.5 aF, because the parts over
the nwell, the diffusion and the poly couple to those nets, and nearby shapes shield the fringe. Diffusion has no
area term in the tech file, because the device models carry the junction capacitance.

### Delays

The testbench drives A1_N through a 100 ps ramp (0 to 100%) with A2_N, B1 and B2 held at 0. X is loaded with 5 fF.
It uses the tt models included file by file and `.option klu method=gear reltol=1e-4 chgtol=1e-16`. Delays are
50% to 50%, in ps.

| netlist | X rise | X fall |
|---------|----:|----:|
| C-only | 293.54 | 239.24 |
| R+C as Magic wrote it | 313.74 | 252.98 |
| R+C as snorc writes it | 311.48 | 251.35 |
| R+C as snorc writes it, VPWR and VGND resistors at 1 mOhm | 295.10 | 239.56 |

Removing the double count takes 2.3 ps (rise) and 1.6 ps (fall) off Magic's netlist. On this path the doubled
coupling sits only on X, against a load of 5 fF. snorc's netlist is still 17.9 ps (6.1%) slower than C-only on
the rise and 12.1 ps (5.1%) slower on the fall. The last row shows that 91% and 97% of this comes from the
resistors of VPWR and VGND inside the cell. These resistors run through the diffusion and contacts to the
transistor sources, including contacts of 585 Ω each on p-diffusion in the tech file. The kit's FET models
already carry a source and drain resistance of rsh × nrs (for sky130_fd_pr__nfet_01v8,
rsh = 89.1·nf/w + 443.5 and nrs = 0.14/w). Part of the contact and diffusion resistance may therefore be counted
twice. This stays open below.

## Open points

These stay on the list of unmet figures:

- The rail resistance inside the cell slows a2bb2o_1 by 5% to 6% against C-only, and it may overlap the models'
  own source and drain resistance. This needs a decision before cells are characterised at scale. The judge is
  signoff's reference check against the kit's tables.
- The architecture asks for the resistance of every net. `extract do resistance` resolves only the nets that Magic
  judges worth it (9 of 14 on a2bb2o_1, the ports and the wells). `extresist all` resolves every net, but then
  ext2spice drops the coupling capacitors of the internal nets (24 of 54 on a2bb2o_1), so the driver refuses it.
- The cause of the difference of up to 1.6% in substrate capacitance between the two Magic runs is not known.
- The scale places more of a net's substrate capacitance on its main node than extresist's split of the rnodes
  does, because the node line's lump sits there. Its effect on delay was not measured.

## Figures

Every figure above was made on 2026-12-19 with Magic 8.3.629 and ngspice 45 by these commands, run from the
repository's root:

    python3 -m snorc.extract.magic --study sky130_fd_sc_hd__a2bb2o_1
    python3 -m snorc.extract.magic a2bb2o_1 mux2i_4 fa_2 ebufn_8 sdfxtp_1 o311ai_2

The exceptions are the probe with the n-diffusion erased and the count of dropped coupling capacitors under
`extresist all`, which came from Magic runs by hand on the same day. `python3 -m pytest tests/test_extract.py -q`
runs the tests (24 passed in 1.8 s).
