# Extraction

`snorc extract CELL` runs Magic 8.3 twice on the kit's layout of a cell and writes one flat ngspice subcircuit to
build/extracted/CELL.spice. The netlist has Magic's resistor networks and two corrections. Every coupling
capacitor is counted once, and every FET has nrd=0 nrs=0, which leaves its source and drain resistance to the
layout. You run it as `python3 -m snorc.cli extract CELL...`. `python3 -m snorc.extract.magic CELL...` does the
same and also prints each cell's check figures. Code calls `snorc.extract.magic.extract_cell(cell, out_dir,
work_dir)`. It returns the path of the netlist, or it raises `ExtractError` with one line that names the cell and
the reason.

## How a cell is extracted

Each run has its own folder under build/extract/CELL/. The folder holds a copy of the kit's sky130A.magicrc as
.magicrc, with an `addpath` line for the library's mag folder added.

| run | script | Magic settings | used for |
|-----|--------|----------------|----------|
| R+C | snorc/extract/rc.tcl | `extract do resistance`, `ext2spice extresist on`, `cthresh 0` | the written netlist |
| C-only | snorc/extract/c.tcl | plain `extract all`, `ext2spice extresist off`, `cthresh 0` | the capacitance check |

Both runs write flat ngspice (`ext2spice lvs`, then `hierarchy off` and `subcircuit top on`). snorc reads Magic's
netlist together with the .ext and .res.ext files, makes the two corrections below and checks the result. The
ports are put in the kit's SPICE order. The netlist is written under a temporary name and renamed at the end, so
a failed extraction leaves no file. The header names the generator (`snorc extract`), the Magic version, the kit,
both corrections and the check figures. It carries no date.

Magic writes resistors and capacitors in an order that changes from run to run. snorc sorts them by their two
node names and then by value, and numbers them again from R0 and C0. Two runs on the same layout therefore give
the same file, with one exception on sdfxtp_1 that is listed under the open points.

## Coupling counted once

Magic counts coupling twice on every net that extresist resolves. Its extresist reader adds each coupling
capacitor of a net to that net's own capacitance to the substrate (ResReadCapacitor: "Coupling capacitors are added
twice, moving the capacitance to the substrate"). extresist spreads this sum over the net's subnodes as rnode
capacitance, and ext2spice writes it to the substrate node. ext2spice also writes every coupling capacitor. The
open Magic issue "`extresist` converts coupling capacitance to substrate capacitance and can double-count
preserved coupling caps" (RTimothyEdwards/magic) describes the same fault.

snorc scales all the ground capacitors of a net by one factor, so that they add up to the net's substrate
capacitance on its .ext node line. This covers the main node and every NET.nK and NET.tK subnode. The scale keeps
extresist's split across the subnodes, and each coupling capacitor stays once. The same rule applied to the
C-only netlist must give a factor of 1 to within Magic's rounding, and the driver checks this.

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

## Source and drain resistance counted once

The kit's FET subcircuits in libs.tech/combined/continuous/models_fet.spice (for example
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt) default to `nrd = {0.14/w} nrs = {0.14/w}`. Their BSIM4
models set `rsh = {swx_nrds}`, with swx_nrds = 89.1·nf/w + 443.5 for nfet_01v8 and 361·nf/w + 1489 for
pfet_01v8_hvt. An instance that gives no nrd or nrs therefore gets rsh × nrs of resistance in series with its
source and again with its drain. This is the models' estimate before layout.

Magic's R+C run extracts the resistance of the same diffusion and its contacts. The default extract style of
sky130A.tech gives n-diffusion 120 Ω/sq, p-diffusion 197 Ω/sq, 185 Ω for each ndc contact and 585 Ω for each pdc
contact. Magic writes no nrd or nrs, and its netlist therefore counts this resistance twice. snorc sets nrd=0
nrs=0 on every sky130_fd_pr__ FET of the written netlist (`layout_resistance`). The layout's resistance then
replaces the models' default, in the same way as Magic's ad, as, pd and ps replace theirs. A device that already
has nrd or nrs fails.

The models' default for the devices of a2bb2o_1 (nf = 1) is shown below. The last column is a second simulation.
It gives the change in Vds/Id of one device between the default and nrd=0 nrs=0, at Vds = 10 mV, |Vgs| = 1.8 V
and tt, which must equal both sides together.

| device | rsh (Ω/sq) | rsh × nrs, one side (Ω) | both sides by hand (Ω) | both sides from ngspice (Ω) |
|--------|----:|----:|----:|----:|
| nfet_01v8, w = 0.42 µm | 655.6 | 218.5 | 437.1 | 435.3 |
| nfet_01v8, w = 0.65 µm | 580.6 | 125.0 | 250.1 | 249.0 |
| pfet_01v8_hvt, w = 0.42 µm | 2348.5 | 782.8 | 1565.7 | 1563.2 |
| pfet_01v8_hvt, w = 1 µm | 1850.0 | 259.0 | 518.0 | 516.8 |

The layout's values are of the same size. Magic's network on a2bb2o_1 gives 157 Ω to 289 Ω from the VGND port to
the sources of the 0.42 µm nfets, and 675 Ω to 751 Ω from the VPWR port to the sources of the 0.42 µm pfets.
These figures also contain the local interconnect and metal of each path.

## Checks

| check | rule |
|-------|------|
| devices | the same count, and the same multiset of (model, W, L) as the kit's SPICE netlist, W and L in metres to a relative 1e-6 |
| ports | the same names as the kit's `.subckt`, written in its order |
| capacitance | each signal net's total in the written netlist is within 3% of the same net's total in the C-only run, or within 0.05 aF for a net under 1.7 aF |
| source and drain resistance | no FET of Magic's netlist has nrd or nrs before snorc sets both to 0 |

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
| a_489_413# | 0.3376 | 0.3376 | 0.3376 | +0.00% |
| a_556_47# | 0.0146 | 0.0139 | 0.0146 | +0.00% |
| a_226_297# | 0.0091 | 0.0077 | 0.0091 | -0.00% |
| VGND (supply) | 1.0095 | 1.5697 | 1.0149 | +0.53% |
| VPWR (supply) | 1.0112 | 1.6609 | 1.0112 | -0.00% |
| VPB (supply) | 1.3389 | 1.8958 | 1.3389 | +0.00% |

All capacitors together come to 5.126 fF in the C-only netlist, 8.689 fF in Magic's R+C netlist and 5.140 fF in
snorc's. Apart from the ground capacitors and nrd and nrs, snorc's netlist and the C-only netlist differ only in
the resistors (74 against none). Every device sits on the same nets with the same W and L, and the coupling
capacitors are equal pair by pair. Each net's ground capacitance differs only by the difference between the runs
described under the band. The largest such difference is 5.4 aF on VGND, and on X it is 1.8 aF.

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

## Delays on a2bb2o_1

The testbench drives A1_N through a 100 ps ramp (0 to 100%) with A2_N, B1 and B2 held at 0. X is loaded with 5 fF.
It uses the tt models included file by file and `.option klu method=gear reltol=1e-4 chgtol=1e-16`. Delays are
50% to 50%, in ps. The third netlist is snorc's with nrd and nrs taken out again.

| netlist | X rise | X fall |
|---------|----:|----:|
| C-only (models' default nrd and nrs) | 293.54 | 239.24 |
| R+C as Magic wrote it | 313.74 | 252.98 |
| R+C, coupling counted once, models' default nrd and nrs | 311.48 | 251.35 |
| R+C as snorc writes it (coupling counted once, nrd=0 nrs=0) | 289.72 | 233.18 |

Counting coupling once takes 2.3 ps (rise) and 1.6 ps (fall) off Magic's netlist. On this path the doubled
coupling sits only on X, against a load of 5 fF. Counting source and drain resistance once takes another 21.8 ps
(7.0%) and 18.2 ps (7.2%). snorc's netlist is then 3.8 ps (1.3%) faster than C-only on the rise and 6.1 ps (2.5%)
on the fall. This comes from device terminals that now have no source or drain resistance at all. With the
models' default kept on those terminals (the probe under the open points), the netlist is 5.5 ps and 4.7 ps
slower than C-only instead.

## Kit median on a2bb2o_1

The medians below come from signoff's reference check. It takes the median error of all 3136 delay and slew
entries of the library against the kit's tt tables. Each netlist was characterised with
`snorc lib --cells cells.txt --corner tt` (cells.txt holding a2bb2o_1) and judged with
`signoff run signoff/snorc.toml --only arcs,reference` on 2026-12-19. The specification's limit for extracted
netlists is 10%.

| netlist | kit median |
|---------|---:|
| C-only (models' default rsh × nrs) | 9.37% |
| R+C, coupling counted once, models' default rsh × nrs (source and drain resistance counted twice) | 15.15% |
| R+C, Magic's diffusion and diffusion-contact resistance set to 1 mΩ/sq in a copy of the tech file, models' default kept | 9.85% |
| R+C, coupling counted once, nrd=0 nrs=0 (what snorc writes) | 8.27% |

The third row was a probe and was not adopted. Its milliohm resistors made the leakage currents numerically
noisy, and one state came out at -25 fW. In every case signoff's arcs check (the Liberty against fresh ngspice on
the same netlist) passed 137 of 137 items.

## Open points

These stay on the list of unmet figures:

- Terminals on nets without a resistor network now have no source or drain resistance, neither the models' nor
  the layout's. On a2bb2o_1 this holds for 13 of the 24 source and drain terminals, and three devices (X0, X4,
  X7) have it on both sides. The other cells have 34 of 68 (mux2i_4), 34 of 64 (fa_2), 38 of 76 (ebufn_8),
  42 of 64 (sdfxtp_1) and 20 of 40 (o311ai_2). A probe that sets nrd or nrs to 0 only where the terminal's net
  has a resistor network, and keeps the models' default elsewhere, gives 299.05 ps (rise) and 243.96 ps (fall)
  in the delay testbench. That is 9.3 ps and 10.8 ps slower than what snorc writes. Its kit median was not
  measured. The choice belongs in `layout_resistance` and is judged by signoff's reference check.
- The architecture asks for the resistance of every net. `extract do resistance` resolves only the nets that Magic
  judges worth it (9 of 14 on a2bb2o_1, the ports and the wells). `extresist all` resolves every net, but then
  ext2spice drops the coupling capacitors of the internal nets (24 of 54 on a2bb2o_1), so the driver refuses it.
- The cause of the difference of up to 1.6% in substrate capacitance between the two Magic runs is not known.
  A probe on a copy of the a2bb2o_1 layout with the n-diffusion erased showed no difference on X.
- The scale places more of a net's substrate capacitance on its main node than extresist's split of the rnodes
  does, because the node line's lump sits there. Its effect on delay was not measured.
- sdfxtp_1 is not written identically on every run. In 3 of 18 runs, extresist gave the rnode VPWR.n25
  18.745 aF instead of 18.7449 aF, and ext2spice rounded it to 0.01875 fF instead of 0.01874 fF. After the scale
  that capacitor differs by 0.05% and the other ground capacitors of VPWR by about 4e-6, with the net's total
  unchanged. The other five cells gave identical files in 8 runs each.

## Figures

The study tables, the delays and the band were made on 2026-12-19 with Magic 8.3.629 and ngspice 45 by these
commands, run from the repository's root:

    python3 -m snorc.extract.magic --study sky130_fd_sc_hd__a2bb2o_1
    python3 -m snorc.extract.magic a2bb2o_1 mux2i_4 fa_2 ebufn_8 sdfxtp_1 o311ai_2

The following came from short scripts run by hand on the same day on `extract()` and `delay_deck()`, and are not
committed: the single-device check of rsh × nrs, the port-to-source resistances (effective resistance of each
net's resistor network), the count of terminals without a resistor network, the probe with nrd and nrs set per
terminal and the repeated runs. The probe with the n-diffusion erased and the count of dropped coupling capacitors
under `extresist all` came from Magic runs by hand on the same day and were not repeated after the corrections.
`python3 -m pytest tests/test_extract.py -q` runs the tests (29 passed in 2.3 s).
