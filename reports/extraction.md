# Extraction

`snorc extract CELL` runs Magic 8.3 on the kit's layout of a cell, once for R+C and once for capacitance alone,
and writes one flat ngspice subcircuit to build/extracted/CELL.spice. Every net of the cell has Magic's resistor
network. snorc corrects Magic's netlist in three ways: every coupling capacitor is counted exactly once, the
source and drain resistance of each FET terminal is counted once, and the parasitics are written in a fixed
order. You run it as `snorc extract CELL...`, whose `--out` and `--work` options move the netlist and the run
folders away from build/extracted and build/extract.
`python3 -m snorc.extract.magic CELL...` does the same and prints each cell's check figures.
Code calls `snorc.extract.magic.extract_cell(cell, out_dir, work_dir)`. It returns the path of the netlist, or it
raises `ExtractError` with one line that names the cell and the reason.

## How a cell is extracted

Each run has its own folder under build/extract/CELL/. The folder holds a copy of the kit's sky130A.magicrc as
.magicrc, with an `addpath` line for the library's mag folder added.

| run | script | Magic settings | used for |
|-----|--------|----------------|----------|
| R+C | snorc/extract/rc.tcl (`extract do resistance`, the .ext file), then snorc/extract/resolve.tcl | `extresist all`, `ext2spice extresist on`, `cthresh 0` | the written netlist |
| C-only | snorc/extract/c.tcl | plain `extract all`, `ext2spice extresist off`, `cthresh 0` | the capacitance check |

The R+C run takes two Magic sessions in one folder. The first one extracts the .ext file. The second one reads it
with its coupling lines sorted, resolves the nets and writes the netlist (see the written order below). Both runs
write flat ngspice (`ext2spice lvs`, then `hierarchy off` and `subcircuit top on`). snorc reads Magic's
netlist together with the .ext and .res.ext files, makes the corrections below and checks the result. The ports
are put in the kit's SPICE order. The netlist is written under a temporary name and renamed at the end, so a
failed extraction leaves no file. The header names the generator (`snorc extract`), the Magic version, the kit,
the corrections and the check figures. It carries no date.

Without `extresist all`, `extract do resistance` resolves only the nets that Magic judges worth it, which on
a2bb2o_1 are 9 of its 14 nets (the ports and the wells). With it, all 14 get a resistor network, and the netlist
of a2bb2o_1 has 93 resistors instead of 74.

## Coupling counted once

Magic's R+C netlist miscounts coupling in two ways, one for each kind of resolved net.

- A net that keeps its own node (the ports and the wells) gets its coupling twice. The extresist reader adds each
  coupling capacitor of the net to the net's capacitance to the substrate (ResReadCapacitor: "Coupling capacitors
  are added twice, moving the capacitance to the substrate"). extresist spreads this sum over the net's rnodes, and
  ext2spice writes it to the substrate node and also writes every coupling capacitor. The open Magic issue
  "`extresist` converts coupling capacitance to substrate capacitance and can double-count preserved coupling
  caps" (RTimothyEdwards/magic) describes the same fault.
- A net that extresist replaces (a `killnode` line in the .res.ext file, every internal net under `extresist all`)
  loses its coupling. ext2spice drops every coupling capacitor of such a net and writes only the rnode
  capacitance, which holds the coupling moved to the substrate. The node's own capacitance to the substrate is
  not written at all.

snorc repairs both in two steps. `restore_dropped_couplings()` puts each coupling capacitor of the .ext file that
is missing from Magic's netlist back between the two nets' anchors. A net's anchor is its own node where the
netlist has it, else its rnode of largest capacitance. `fix_ground_capacitors()` then scales all the ground
capacitors of a net by one factor, so that they add up to the net's substrate capacitance on its .ext node line.
This covers the main node and every NET.nK and NET.tK subnode, and it keeps extresist's split across the
subnodes. The same rule applied to the C-only netlist must give a factor of 1 to within Magic's rounding, and the
driver checks this. Two internal nets of a2bb2o_1 (a_226_297# and a_556_47#) have no substrate capacitance in the
.ext file, so their four rnode capacitors are written as 0 fF.

ext2spice writes capacitors in fF rounded to 0.01 aF. It writes a capacitor under 1 aF as 0 or leaves it out.
snorc checks that each coupling capacitor of the .ext file appears exactly once between the right nets, and gives
it its .ext value. A left-out ground capacitor under 1 aF is added on the net's node. a2bb2o_1 has four coupling
capacitors under 1 aF, and the largest is 0.85 aF.

The driver stops in three cases:

- A coupling capacitor is missing between two nets that both kept their nodes.
- A replaced net has no rnode to carry its coupling.
- A capacitor would be negative after the scale. The Magic issue "`extresist` can emit negative capacitance due
  to negative area accumulation in `ResCalcEastWest()`" (RTimothyEdwards/magic) reports the cause. extresist
  writes negative rnodes on a2bb2o_1 (1), fa_2 (11) and ebufn_8 (1). All but one carry a port's own name and are
  written together with the port's node capacitance, whose sum stays positive. ext2spice leaves out the remaining
  one (a_407_309.t1 of ebufn_8, -17.95 aF), and the scale spreads the net's substrate capacitance over the other
  rnodes.

## Source and drain resistance counted once

The kit's FET subcircuits in libs.tech/combined/continuous/models_fet.spice (for example
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt) default to `nrd = {0.14/w} nrs = {0.14/w}`. Their BSIM4
models set `rsh = {swx_nrds}`, with swx_nrds = 89.1·nf/w + 443.5 for nfet_01v8 and 361·nf/w + 1489 for
pfet_01v8_hvt. An instance that gives no nrd or nrs therefore gets rsh × nrs of resistance in series with its
source and again with its drain. This is the models' estimate before layout.

Magic's R+C run extracts the resistance of the same diffusion and its contacts. The default extract style of
sky130A.tech gives n-diffusion 120 Ω/sq, p-diffusion 197 Ω/sq, 185 Ω for each ndc contact and 585 Ω for each pdc
contact. Magic writes no nrd or nrs, so its netlist counts this resistance twice. `layout_resistance(devices,
resistive_nodes)` sets nrd=0 on a sky130_fd_pr__ nfet or pfet whose drain node lies in one of Magic's resistor
networks, and nrs=0 where the source does. A terminal outside any network keeps the models' default. A device
that already has nrd or nrs fails. With every net resolved, all 12 FETs of a2bb2o_1 get nrd=0 nrs=0, and so does
every FET of the other five cells in the band. The four sky130_fd_pr__special_nfet_01v8 devices of sdfxtp_1 are
left alone, because their model already defaults to nrd = 0 nrs = 0 with rsh = 1.

The first version set nrd=nrs=0 on every FET while only 9 nets were resolved, which left 13 of the 24 source and
drain terminals of a2bb2o_1 with no source or drain resistance at all.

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
the terminals of the 0.42 µm nfets, and 675 Ω to 751 Ω from the VPWR port to the terminals of the 0.42 µm pfets.
These figures also contain the local interconnect and metal of each path.

## Stress parameters

Magic writes no SA, SB or SD, and the kit's BSIM4 cards for these devices carry a length-of-diffusion stress
model (saref 1.1 um or 1.75 um, non-zero ku0 and kvth0). A transistor written without them is simulated at the
reference stress, whatever its layout. snorc/extract/stress.py therefore reads the cell from the kit's GDS
(libs.ref/sky130_fd_sc_hd/gds) with KLayout's Python module and sets sa, sb and sd on every transistor.

| parameter | how it is measured |
|-----------|--------------------|
| sa, sb | along the channel from each gate edge to the outer edge of the diffusion on that side, through any other gate in the same diffusion, sa toward the lower coordinate |
| stepped diffusion | the gate is cut into slices of constant sa and sb, and the slices are combined by width as 1/(S + L/2) = sum (w_i / W) / (s_i + L/2) |
| sd | the spacing to a finger of the same transistor (same model and gate net) in the same diffusion, the mean of both sides where there are two, and 0 where there is none |

A gate is poly (66/20) over diffusion (65/20), and it must be a rectangle. Each gate is matched to Magic's device
by the device's location in the .ext file, which is the lower-left corner of its gate, because the .mag and the
GDS share origin and units. The device's W must equal the gate's width. Each transistor of the netlist is then
matched to its .ext device by model, nets, W and L. Fingers of one transistor, which share all of these, are told
apart by the subnodes that extresist gives each device in the .res.ext file. Extraction fails with one line that
names the device when a device has no gate, a gate has no device, or a netlist transistor matches no device or
more than one. Every ngspice netlist gets sa, sb and sd in microns, which the models' `.option scale=1.0u`
scales as it does W and L. A probe of an nfet at tt (W 0.42 um, Vgs = Vds = 1.8 V) gave the same drain current for sa = sb = 1.1 um as for
sa = sb = 0, which is the reference stress of that bin, and far less for 0.265e-6 (a value read as picometres).

BSIM4 reads sd only for a device with nf > 1. Magic writes every finger as a device of its own with nf = 1, so
sd has no effect in these netlists and is written for completeness.

Gates over stepped diffusion, as the header of each netlist counts them:

| cell | transistors | stepped gates |
|------|----:|----:|
| a2bb2o_1 | 12 | 2 |
| mux2i_4 | 34 | 0 |
| fa_2 | 32 | 13 |
| ebufn_8 | 38 | 8 |
| sdfxtp_1 | 32 | 4 |

The distances of a2bb2o_1, in um, with the stepped gates' slices:

| device | gate net | W | sa | sb | slices (width: sa, sb) |
|--------|----------|--:|---:|---:|------------------------|
| nfet | A1_N | 0.42 | 0.845 | 2.33 | |
| nfet | A2_N | 0.42 | 1.265 | 1.91 | |
| nfet | B1 | 0.42 | 2.915 | 0.26 | |
| nfet | B2 | 0.42 | 2.495 | 0.68 | |
| nfet | a_226_47# | 0.42 | 2.075 | 1.1 | |
| nfet | a_76_199# (output) | 0.65 | 0.26 | 0.6914 | 0.42: 0.26, 2.915; 0.23: 0.26, 0.25 |
| pfet_hvt | A1_N | 0.42 | 0.845 | 0.625 | |
| pfet_hvt | A2_N | 0.42 | 1.205 | 0.265 | |
| pfet_hvt | B1 | 0.42 | 1.1 | 0.26 | |
| pfet_hvt | B2 | 0.42 | 0.68 | 0.68 | |
| pfet_hvt | a_226_47# | 0.42 | 0.26 | 1.1 | |
| pfet_hvt | a_76_199# (output) | 1 | 0.26 | 0.4109 | 0.42: 0.26, 1.21; 0.58: 0.26, 0.26 |

tests/test_stress.py checks the method on a layout that tests/cases/stress/make_stress.py writes with KLayout (a
lone contacted gate, two gates sharing one diffusion, a gate over stepped diffusion and a gate with its channel
along y), each to 0.001 um, and on kit devices worked by hand from their drawn coordinates. The A1_N nfet of
a2bb2o_1 has its gate from x = 0.98 to 1.13 um in a diffusion from 0.135 to 3.46 um, so sa = 0.845 um and
sb = 2.33 um. The output nfet's diffusion ends at 3.46 um up to y = 0.655 um and at 0.795 um above, which gives the
slices of the table. inv_1's nfet, alone in its diffusion and contacted on both sides, has sa = sb = 0.26 um,
within 0.01 um of the 0.265 um that the kit's schematic netlist gives every device. nand2_1's B nfet shares its
diffusion with A's and has sa = 0.68 um, the pitch.

The stress parameters are kept because the devices have them. Their effect on the kit median of each corner is
in reports/corners.md.

## Written order

Magic writes resistors and capacitors in an order that changes from run to run. snorc sorts them by their two
node names and then by value, writes the two nodes of each in name order, and numbers them again from R0 and C0.

The values could change as well. Magic writes the coupling lines of the .ext file in the order of a hash keyed by
memory addresses, which moves with address-space randomisation. extresist adds each coupling capacitor to the
capacitance of both its nets in file order and in single precision, and it writes the rnode capacitances with six
digits. On sdfxtp_1 the rnode VPWR.n25 came out as 18.7449 aF or 18.745 aF, which ext2spice wrote as 0.01874 fF or
0.01875 fF. snorc therefore splits the R+C run in two. rc.tcl only extracts the .ext file, snorc sorts its
coupling lines by their two net names and then by value, and snorc/extract/resolve.tcl runs in the same folder.
Its `extresist all` resolves the sorted file at once, without extracting again, and ext2spice then writes the
netlist. The run fails if the second session writes no .res.ext file. Two runs on the same layout
therefore give the same file.

The runs below were made on sdfxtp_1, each with its own `--out` and `--work` folder.

| runs | count | netlists unlike the most common one |
|------|----:|----:|
| before the sort, sdfxtp_1 alone | 40 | 6 |
| before the sort, under `env LC_ALL=C` | 30 | 12 |
| before the sort, the band command (sdfxtp_1 after four other cells) | 30 | 8 |
| before the sort, under `setarch "$(uname -m)" -R` | 40 | 0 |
| after the sort, sdfxtp_1 alone | 40 | 0 |
| after the sort, the band command | 30 | 0 |
| after the sort, five `--work` path lengths, two environment sizes, `env LC_ALL=C` | 10 | 0 |

Before the sort every run wrote the coupling lines in another order, and two runs gave the same .res.ext file in
about one case in eleven. The locale and the order of the cells made no difference. Without address-space
randomisation all 40 runs agreed, but the order then followed the length of the `--work` path and the size of the
environment, and the path length also decided the value of VPWR.n25, so `setarch -R` is no fix. The largest
relative difference between the two netlists of sdfxtp_1 was 5.3e-4, on the capacitor of VPWR.n25.

The sort changes no value in the other cells. Before the two nodes of each element were written in name order,
mux2i_4, fa_2 and ebufn_8 had a few coupling capacitors (8, 13 and 3) whose two nodes came out the other way round
after the sort, because ext2spice orders the two nodes of a capacitor by their addresses in its own session. The
writer now puts them in name order, so that order no longer reaches the file. The runs in the table were made
while rc.tcl still resolved the nets and wrote a netlist of its own, which the second session replaced. rc.tcl
now only extracts, and the nine cells that snorc extracts (the five of the specification, o311ai_2, inv_1,
nand2_1 and buf_1) gave byte-identical netlists before and after that change (2026-12-20).

tests/test_extract_repeat.py extracts sdfxtp_1 eight times and compares the netlists and the .res.ext files.
Before the sort, eight netlists would all have agreed with a chance of 0.74^8 + 0.26^8 = 0.09, but eight .res.ext
files with a chance of no more than about 1e-5.

## Checks

| check | rule |
|-------|------|
| devices | the same count, and the same multiset of (model, W, L) as the kit's SPICE netlist, W and L in metres to a relative 1e-6 |
| ports | the same names as the kit's `.subckt`, written in its order |
| resistors | the resistors of Magic's netlist equal extresist's list in the .res.ext file pair by pair, less those with both ends on one node, to a relative 1e-3 (ext2spice writes some 0.5 mΩ above extresist's value) |
| coupling | every coupling capacitor of the .ext file exactly once in the written netlist, between the right nets |
| capacitance | each signal net's total in the written netlist is within 3% of the same net's total in the C-only run, or within 0.05 aF for a net under 1.7 aF |
| source and drain resistance | no FET of Magic's netlist has nrd or nrs before snorc sets them |

Both netlists give W and L in microns, as the kit's models take them. Signal nets are all nets except VPWR, VGND,
VPB and VNB, and internal nets are included. A net's total is the sum of every capacitor with one end on the net
(on any of its subnodes) and the other end on another net. The substrate node VNB counts as another net. When
several nets are out of band, the error names the worst one relative to its limit and gives the count.

### The band

The two Magic runs give the same coupling capacitors. Some nets get slightly more substrate capacitance in the
`extract do resistance` run than in the plain run. Across six cells the largest excess on a signal net is 1.60%.
The table gives, for each cell, the worst signal net of snorc's netlist, Magic's own R+C netlist against C-only
on the signal nets of each kind, the coupling capacitors that snorc restored, and the FET terminals that take
their resistance from the layout.

| cell | worst signal net against C-only | Magic's R+C against C-only, nets that keep their node | Magic's R+C against C-only, replaced nets | coupling capacitors restored | terminals with nrd=0 or nrs=0 |
|------|------:|------:|------:|------:|------:|
| a2bb2o_1 | X +0.52% | 1.41 to 1.61 times (5 nets) | 0.86 to 1.00 times (5 nets) | 32 of 54 | 24 of 24 |
| mux2i_4 | a_109_47# +0.87% | 1.27 to 1.58 times (4) | 0.76 to 1.00 times (5) | 43 of 64 | 68 of 68 |
| fa_2 | a_829_47# +1.33% | 1.48 to 1.75 times (5) | 0.89 to 1.00 times (12) | 77 of 102 | 64 of 64 |
| ebufn_8 | a_455_47# +0.84% | 1.10 to 1.49 times (3) | 0.80 to 1.00 times (4) | 27 of 41 | 76 of 76 |
| sdfxtp_1 | a_1092_183# +0.19% | 1.22 to 1.54 times (5) | 0.84 to 1.00 times (16) | 99 of 120 | 56 of 56 |
| o311ai_2 | a_55_47# +1.60% | 1.36 to 1.72 times (6) | 0.95 to 1.00 times (4) | 32 of 62 | 40 of 40 |

The band of 3% is nearly twice the largest difference between the two Magic runs. It sits far below the
double count, which adds 10% to 75% on the nets that keep their node, and it catches the loss of up to 24% on the
replaced nets. The band also fails a netlist that has lost a coupling capacitor larger than 3% of a net's total.
The floor of 0.05 aF covers the rounding of the scaled ground capacitors on the smallest nets.

### Resistance by hand

The gate of inv_1 is checked by hand. Its input A arrives on local interconnect, goes down one licon cut
(polycont, 0.17 µm square) into a poly pad, and runs on as a 0.15 µm poly line down to the nfet and up to the pfet.
extresist gives the net four nodes: the port A, the contact A.n0 and the gates A.t0 and A.t1.

extresist counts squares tile by tile. Within a tile, a resistor joins two successive breakpoints and has the
sheet resistance times their distance along the current, divided by the tile's width across it. The contact's
node sits at the centre of the contact, and the contact adds the tech file's resistance for one cut divided by the
number of cuts. A gate's node sits at the centre of its device tile, so half of the gate's width along the poly is
counted. The path runs straight through every tile, and neither poly nor local interconnect has a corner fraction
on its `resist` line. The ngspice() style of sky130A.tech gives poly 48.2 Ω/sq (`resist (allpolynonres)/active
48200`), local interconnect 12.8 Ω/sq (`resist (allli)/locali 12800`) and 152 Ω for each poly contact cut
(`contact pc,xpc 152000`). Coordinates are the drawn rectangles of sky130_fd_sc_hd__inv_1.mag in internal units
of 0.005 µm. extresist dissolves the contact into the pad, which is then one poly tile (64 199 150 265).

| resistor | path | squares | by hand (Ω) | .res.ext (Ω) | snorc's netlist (Ω) |
|----------|------|--------:|----:|----:|----:|
| A.n0 to A.t0 | pad from the contact centre (y = 232) to y = 199, 86 wide, then poly 120 177 150 199, then scnmos 120 47 150 177 to its centre (y = 112) | 33/86 + 22/30 + 65/30 = 3.2837 | 158.2753 | 158.275 | 158.275 |
| A.n0 to A.t1 | pad from the contact centre to y = 265, then poly 120 265 150 297, then scpmoshvt 120 297 150 497 to its centre (y = 397) | 33/86 + 32/30 + 100/30 = 4.7837 | 230.5753 | 230.575 | 230.576 |
| A to A.n0 | local interconnect 64 215 130 263 (48 high) from the port's rnode (x = 72) to the contact centre (x = 97), then one cut | 25/48 = 0.5208, and 152 Ω | 158.6667 | 158.667 | 158.667 |

tests/test_extract_resistor.py repeats the three comparisons with a relative tolerance of 1e-4. Magic writes six
digits and ext2spice adds up to 0.5 mΩ, a few parts in a million here. One internal unit more or less in the pad
moves the nfet figure by 0.35%, and leaving out the half gate would give 53.8 Ω, so the tolerance catches both
and any factor of 2. The figures were made on 2026-12-20 with Magic 8.3.629 by
`python3 -m snorc.extract.magic sky130_fd_sc_hd__inv_1 --out build/study/extracted --work build/study/work`.

## Capacitance study on a2bb2o_1

### What Magic writes

For every net the rnode capacitance equals the net's coupling capacitance. On a net that keeps its node, the
ground capacitance that Magic writes equals the substrate capacitance plus that coupling. On a replaced net it
equals the coupling alone, and Magic writes none of the net's coupling capacitors. Values are in aF.

| net | own node kept | substrate (.ext) | coupling (.ext) | rnodes (.res.ext) | ground written by Magic | coupling written by Magic | ground written less substrate less rnodes |
|-----|:--:|----:|----:|----:|----:|----:|----:|
| A1_N | yes | 78.2 | 325.4 | 325.4 | 403.6 | 181.1 | +0.00 |
| A2_N | yes | 70.1 | 320.7 | 320.7 | 390.9 | 164.3 | +0.01 |
| B1 | yes | 172.9 | 370.6 | 370.6 | 543.5 | 328.8 | +0.00 |
| B2 | yes | 73.1 | 515.8 | 515.8 | 588.9 | 297.2 | +0.00 |
| X | yes | 95.3 | 254.6 | 254.6 | 349.9 | 140.0 | -0.01 |
| a_226_297# | no | 0.0 | 9.1 | 9.1 | 9.1 | 0.0 | -0.01 |
| a_226_47# | no | 125.9 | 759.9 | 759.9 | 759.9 | 0.0 | -125.91 |
| a_489_413# | no | 22.9 | 314.6 | 314.6 | 314.6 | 0.0 | -22.94 |
| a_556_47# | no | 0.0 | 14.6 | 14.6 | 14.6 | 0.0 | -0.00 |
| a_76_199# | no | 107.0 | 938.2 | 938.2 | 938.2 | 0.0 | -106.96 |
| VGND | yes | 459.4 | 555.5 | 555.5 | 1014.9 | 279.7 | -0.01 |
| VPB | yes | 782.0 | 556.9 | 556.9 | 1338.9 | 343.1 | -0.02 |
| VPWR | yes | 359.9 | 651.3 | 651.3 | 1011.2 | 285.7 | +0.01 |

Magic writes 22 of the 54 coupling capacitors of the .ext file, the ones between two nets that keep their nodes.
snorc restores the other 32 (1.783 fF). Their anchors are a_226_297.t0, a_226_47.n1, a_489_413.t2, a_556_47.t0
and a_76_199.n1, which carry 34% to 50% of their nets' rnode capacitance.

### Net totals

Values are in fF.

| net | C-only | R+C as Magic wrote it | R+C as snorc writes it | snorc against C-only |
|-----|----:|----:|----:|----:|
| A1_N | 0.4034 | 0.5847 | 0.4036 | +0.04% |
| A2_N | 0.3907 | 0.5552 | 0.3909 | +0.05% |
| B1 | 0.5430 | 0.8723 | 0.5435 | +0.10% |
| B2 | 0.5889 | 0.8861 | 0.5889 | -0.00% |
| X | 0.3481 | 0.4899 | 0.3499 | +0.52% |
| a_226_297# | 0.0091 | 0.0091 | 0.0091 | -0.00% |
| a_226_47# | 0.8831 | 0.7599 | 0.8858 | +0.31% |
| a_489_413# | 0.3376 | 0.3146 | 0.3376 | -0.00% |
| a_556_47# | 0.0146 | 0.0146 | 0.0146 | +0.00% |
| a_76_199# | 1.0421 | 0.9382 | 1.0452 | +0.30% |
| VGND (supply) | 1.0095 | 1.2946 | 1.0149 | +0.53% |
| VPB (supply) | 1.3389 | 1.6820 | 1.3389 | +0.00% |
| VPWR (supply) | 1.0112 | 1.2969 | 1.0112 | +0.00% |

All capacitors together come to 5.126 fF in the C-only netlist, 8.688 fF in Magic's R+C netlist and 5.140 fF in
snorc's. Apart from the ground capacitors and nrd and nrs, snorc's netlist and the C-only netlist differ only in
the resistors (93 against none). Every device sits on the same nets with the same W and L, and the coupling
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
The local interconnect of X alone would have 227.0 aF unshielded. Magic gives 93.5 aF for the whole net, because
the parts over the nwell, the diffusion and the poly couple to those nets, and nearby shapes shield the fringe.
Diffusion has no area term in the tech file, because the device models carry the junction capacitance.

## Delays on a2bb2o_1

The testbench drives A1_N through a 100 ps ramp (0 to 100%) with A2_N, B1 and B2 held at 0. X is loaded with 5 fF.
It uses the tt models included file by file and `.option klu method=gear reltol=1e-4 chgtol=1e-16`. Delays are
50% to 50%, in ps. The third netlist is snorc's with nrd and nrs taken out again.

| netlist | X rise | X fall |
|---------|----:|----:|
| C-only, models' default nrd and nrs | 293.54 | 239.24 |
| R+C as Magic wrote it | 299.43 | 244.11 |
| R+C, coupling counted once, models' default nrd and nrs | 314.54 | 256.80 |
| R+C as snorc writes it | 292.78 | 238.67 |

Counting coupling once, with the dropped coupling restored, makes the netlist 15.1 ps (rise) and 12.7 ps (fall)
slower than Magic's. Magic's netlist has more capacitance on the nets that keep their node (X 0.490 fF against
0.350 fF) but less on the replaced nets, and none of their coupling (a_76_199#, the gate of the output stage,
0.938 fF against 1.045 fF). On this path the replaced nets outweigh the double count. Counting source and drain
resistance once takes 21.8 ps (6.9%) and 18.1 ps (7.1%) off again. snorc's netlist is then 0.8 ps (0.3%) faster
than C-only on the rise and 0.6 ps (0.2%) on the fall.

## Kit median on a2bb2o_1

The medians below come from signoff's reference check. It takes the median error of all 3136 delay and slew
entries of the library against the kit's shipped tables. Each netlist was characterised with
`snorc lib --cells cells.txt --corner CORNER` (cells.txt holding a2bb2o_1) and judged with
`signoff run signoff/snorc.toml --only arcs,reference` on 2026-12-19. signoff's arcs check (the Liberty against
fresh ngspice on the same netlist) passed on every variant.

| netlist at tt | kit median |
|---------------|---:|
| C-only, models' default nrd and nrs | 9.37% |
| R+C, 9 nets resolved, coupling counted once, models' default nrd and nrs (source and drain resistance counted twice on resolved terminals) | 15.15% |
| R+C, 9 nets, Magic's diffusion and diffusion-contact resistance set to 1 mΩ in a copy of the tech file (probe) | 9.85% |
| R+C, 9 nets, nrd=0 nrs=0 on every FET (probe) | 8.27% |
| R+C, 9 nets, nrd or nrs 0 only where the terminal lies in a network | 11.14% |
| R+C, every net resolved, dropped coupling restored, nrd=0 nrs=0 (what snorc wrote before the stress parameters) | 10.57% |
| the same with sa, sb and sd from the GDS (what snorc writes, 2026-12-20) | 6.86% |

Neither probe was adopted. The milliohm resistors made the leakage currents numerically noisy. The second probe
is the first version described under source and drain resistance, and its lower median does not come from a more
faithful netlist.

With the adopted netlist the other corners gave these medians (the ff figures from a probe run on the same day):

| corner | kit median |
|--------|---:|
| ss_n40C_1v60 | 9.63% |
| ss_100C_1v60 | 7.37% |
| ff_n40C_1v95 | 26.06% |
| ff_100C_1v95 | 25.58% |

With the stress parameters the five corners stand at 6.86%, 9.10%, 10.71%, 21.38% and 22.49% (tt, ss_n40C_1v60,
ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95). The specification's bar for extracted netlists is 10%, and
reports/a2bb2o_1.md describes which corners of a2bb2o_1 are signed off and which stand on signoff/pending.
reports/corners.md compares the netlists of four cells at every corner.

## Open points

These are weaknesses of the method that no figure gates yet:

- The cause of the difference of up to 1.6% in substrate capacitance between the two Magic runs is not known.
  A probe on a copy of the a2bb2o_1 layout with the n-diffusion erased showed no difference on X. That probe was
  made before `extresist all` and was not repeated.
- The scale places a net's substrate capacitance where Magic's ground capacitors sit, not where the net's area
  is. On a net that keeps its node, more of it goes to the main node than extresist's split of the rnodes gives,
  because the node line's lump sits there. On a replaced net it follows the rnode capacitance, which is the net's
  coupling. The effect on delay was not measured.
- Restored coupling sits at one anchor node per replaced net, and Magic likewise writes the coupling of a net
  that keeps its node on that node alone. The effect on delay was not measured.
- One further run of the band command exited with an error on a2bb2o_1, its first cell, and its message was
  not kept. It ran while snorc/extract/magic.py was being changed in the working tree, and the 252 runs after it
  passed.

## Figures

The figures were made on 2026-12-19 with Magic 8.3.629 and ngspice 45 by these commands, run from the
repository's root:

| figures | command |
|---------|---------|
| capacitance study, delays, coupling counts, terminal counts, Magic's R+C against C-only | `python3 -m snorc.extract.study a2bb2o_1 mux2i_4 fa_2 ebufn_8 sdfxtp_1 o311ai_2 --work build/study/work` |
| the band, and the netlists compared with build/extracted | `python3 -m snorc.extract.magic a2bb2o_1 mux2i_4 fa_2 ebufn_8 sdfxtp_1 o311ai_2 --out build/study/extracted --work build/study/work` |
| repeated runs | the band command 111 more times (one of them is the failed run under the open points), and `python3 -m snorc.extract.magic a2bb2o_1` 150 times, each with its own `--out` folder under build/study |
| kit medians | `snorc lib --cells cells.txt --corner CORNER`, then `signoff run signoff/snorc.toml --only arcs,reference` |
| repeatability of sdfxtp_1 (2026-12-20) | `python3 -m snorc.extract.magic sky130_fd_sc_hd__sdfxtp_1 --out /tmp/magic/NAME/runN --work /tmp/magic/NAME/workN` under the settings of the table under the written order, and the band command with `--out /tmp/magic/band/runN --work /tmp/magic/band/workN`, before and after the sort |
| resistance by hand (2026-12-20) | the command under the resistance by hand |
| stress parameters and stepped-gate counts (2026-12-20, commit 45303e6) | `snorc extract` of the five cells and inv_1, nand2_1, buf_1, the header of each netlist, and `python -m pytest -s tests/test_stress.py` |
| drain current against sa (2026-12-20) | a deck of an nfet_01v8 and a pfet_01v8_hvt that is off (both W 0.42 um, L 0.15 um) at tt with sa = sb of 0, 0.265, 1.1, 100 and 0.265e-6, run with `ngspice -b`, not committed |

The single-device check of rsh × nrs and the port-to-terminal resistances (effective resistance of the VGND and
VPWR networks of the written netlist) came from short scripts on `snorc.kit`, `snorc.ngspice` and
`read_netlist()`, run on the same day and not committed. The negative rnodes were counted in the .res.ext files
of the band run. The 9-net figures (74 resistors, 13 of 24 terminals)
were measured on the extraction before `extresist all`, on the same day, and were not repeated.
`python3 -m pytest tests/test_extract.py -q` runs the tests (41 passed in 8.1 s on 2026-12-19).
`python3 -m pytest tests/test_extract.py tests/test_extract_repeat.py tests/test_extract_resistor.py -q` adds the
repeated extraction and the resistance by hand (55 passed in 23.4 s on 2026-12-20).
