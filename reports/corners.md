# Five-corner study

This study shows how far the tables of a2bb2o_1, inv_1, nand2_1 and buf_1 lie from the kit's own at the five
corners, for four combinations of netlist and device models. snorc characterises each configuration with
`snorc lib`, and signoff's reference check compares every delay and slew table of every arc, `when` arcs
included, with the kit's table for the same pins at the same corner. An error is (snorc - kit) / |kit|, so a
negative kit delay keeps the sign of the difference. You rerun one configuration, and then this report, from
the project's root:

```
python -m snorc.compare.corners run plain-combined --jobs 3
python -m snorc.compare.corners report
```

Each run empties build/corners/CONFIG/, extracts the cells there for the R+C configurations, writes the
libraries and a scratch signoff configuration (signoff.toml, which includes the locked limits), runs
`signoff run ... --only reference`, and saves the medians in medians.json. The report is assembled from every
medians.json present and keeps its last section as written.

## Configurations

| configuration | netlist | models | command | commit | time |
|---|---|---|---|---|---:|
| plain-combined | kit SPICE netlist, as it is | combined | `python -m snorc.compare.corners run plain-combined --jobs 3` | c1f8882 | 4.5 min |
| plain-discrete | kit SPICE netlist, as it is | discrete | `python -m snorc.compare.corners run plain-discrete --jobs 3` | 74b73cf | 4.0 min |
| rc | `snorc extract` R+C, no stress parameters | combined | `python -m snorc.compare.corners run rc --jobs 3` | c1f8882 | 6.6 min |
| rc-stress | `snorc extract` R+C, sa, sb and sd on every transistor | combined | `python -m snorc.compare.corners run rc-stress --jobs 3` | c1f8882 | 6.5 min |

The discrete set holds the nfet_01v8 and pfet_01v8_hvt files that libs.tech/ngspice/corners/PROCESS.spice
includes (each device's .pm3 file and its mismatch file), with `.option scale=1.0u` from all.spice. The
nfet_01v8 file defines special_nfet_01v8 as a plain nfet_01v8, so that device needs no file of its own. On
nand2_1 at ss_100C_1v60 these files give the same delays as `.lib sky130.lib.spice ss`
(tests/test_corners.py), and a deck loads in 0.25 s instead of 16 s.

## Medians per cell

Each entry is the signed and the absolute median error in percent.

### a2bb2o_1

| configuration | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---:|---:|---:|---:|---:|
| plain-combined | -16.0 / 16.0 | -25.0 / 25.0 | -27.6 / 27.6 | -2.8 / 11.7 | -2.2 / 11.1 |
| plain-combined, arcs without when | -15.2 / 15.2 | -24.6 / 24.6 | -27.4 / 27.4 | -0.1 / 11.5 | +0.2 / 10.4 |
| plain-discrete | -22.6 / 22.6 | -19.7 / 19.7 | -20.0 / 20.0 | -17.6 / 17.6 | -18.3 / 18.3 |
| plain-discrete, arcs without when | -21.8 / 21.8 | -19.4 / 19.4 | -19.1 / 19.1 | -15.8 / 15.8 | -16.5 / 16.5 |
| rc | +9.6 / 10.6 | -2.9 / 9.6 | -7.4 / 7.4 | +26.0 / 26.0 | +25.6 / 25.6 |
| rc, arcs without when | +11.1 / 11.1 | -1.9 / 9.0 | -6.0 / 6.7 | +31.0 / 31.0 | +30.2 / 30.2 |
| rc-stress | +6.2 / 6.9 | -9.1 / 9.1 | -10.7 / 10.7 | +21.4 / 21.4 | +22.5 / 22.5 |
| rc-stress, arcs without when | +7.7 / 7.7 | -9.0 / 9.0 | -9.7 / 9.7 | +23.6 / 23.6 | +28.0 / 28.0 |

### inv_1

| configuration | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---:|---:|---:|---:|---:|
| plain-combined | -4.1 / 12.9 | -9.9 / 16.1 | -15.8 / 19.2 | +2.8 / 11.8 | +0.9 / 14.0 |
| plain-discrete | -11.4 / 14.8 | -9.0 / 17.4 | -10.5 / 18.0 | -10.8 / 12.5 | -11.9 / 13.6 |
| rc | +6.1 / 8.8 | missed | -3.4 / 18.8 | +22.9 / 22.9 | +15.0 / 16.2 |
| rc-stress | +6.8 / 6.8 | missed | -4.4 / 6.2 | +16.1 / 16.1 | +17.8 / 17.8 |

### nand2_1

| configuration | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---:|---:|---:|---:|---:|
| plain-combined | +1.9 / 7.9 | -13.2 / 13.2 | -16.6 / 18.3 | +13.0 / 13.5 | +13.9 / 14.3 |
| plain-discrete | -10.9 / 11.2 | -9.1 / 13.7 | -10.2 / 11.6 | -9.9 / 10.2 | -10.8 / 11.2 |
| rc | +7.7 / 8.2 | missed | -4.0 / 10.0 | +19.6 / 19.6 | +21.8 / 21.8 |
| rc-stress | +8.1 / 8.1 | missed | -6.5 / 6.8 | missed | +20.5 / 20.5 |

### buf_1

| configuration | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---:|---:|---:|---:|---:|
| plain-combined | -6.8 / 12.1 | -17.9 / 17.9 | -21.3 / 21.3 | -0.7 / 10.8 | +1.9 / 8.9 |
| plain-discrete | -15.6 / 15.6 | -15.7 / 16.2 | -15.8 / 15.8 | -13.8 / 13.8 | -14.8 / 14.8 |
| rc | +11.1 / 11.1 | -3.7 / 4.8 | -5.9 / 6.4 | +22.7 / 22.7 | +23.8 / 23.8 |
| rc-stress | +7.6 / 7.6 | -10.9 / 10.9 | -9.0 / 9.0 | +19.1 / 19.1 | +21.9 / 21.9 |

## Library median

signoff gates the absolute median over every entry that it compares, at most 10% for R+C netlists and 25% for
plain ones. The entries are not weighted by cell:
3136 entries of a2bb2o_1, 196 entries of inv_1, 784 entries of nand2_1, 196 entries of buf_1.

| configuration | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---:|---:|---:|---:|---:|
| plain-combined | 13.76 | 20.19 | 24.05 | 11.96 | 11.79 |
| plain-discrete | 19.36 | 17.58 | 17.58 | 15.68 | 16.42 |
| rc | 10.26 | 9.56 | 8.49 | 23.70 | 24.17 |
| rc-stress | 7.36 | 9.14 | 9.85 | 20.64 | 21.98 |

A cell that `snorc lib` could not characterise at a corner is missed there, and the library
median of that corner is taken over the other cells:

- rc, inv_1 at ss_n40C_1v60: snorc lib: sky130_fd_sc_hd__inv_1 at ss_n40C_1v60: state !A reads 2.648 fW at 1e-15, 0.3438 fW at 1e-16, 0.1134 fW at 1e-17, 0.09036 fW at 1e-18; its extrapolated gmin share stays at 2% or more down to gmin 1e-18 (74.5%, 22.6%, 2.8%)
- rc, nand2_1 at ss_n40C_1v60: snorc lib: sky130_fd_sc_hd__nand2_1 at ss_n40C_1v60: state !A&!B reads 2.607 fW at 1e-15, 0.272 fW at 1e-16, 0.03212 fW at 1e-17, 0.007593 fW at 1e-18; its extrapolated gmin share stays at 2% or more down to gmin 1e-18 (95.4%, 83.0%, 35.9%)
- rc-stress, inv_1 at ss_n40C_1v60: snorc lib: sky130_fd_sc_hd__inv_1 at ss_n40C_1v60: state !A reads 2.585 fW at 1e-15, 0.2812 fW at 1e-16, 0.05075 fW at 1e-17, 0.02771 fW at 1e-18; its extrapolated gmin share stays at 2% or more down to gmin 1e-18 (91.1%, 50.4%, 9.2%)
- rc-stress, nand2_1 at ss_n40C_1v60: snorc lib: sky130_fd_sc_hd__nand2_1 at ss_n40C_1v60: state !A&!B reads 2.587 fW at 1e-15, 0.2666 fW at 1e-16, 0.02923 fW at 1e-17, 0.004837 fW at 1e-18; its extrapolated gmin share stays at 2% or more down to gmin 1e-18 (96.7%, 90.3%, 56.0%)
- rc-stress, nand2_1 at ff_n40C_1v95: snorc lib: sky130_fd_sc_hd__nand2_1 at ff_n40C_1v95: state !A&!B reads 4.094 fW at 1e-15, 0.4993 fW at 1e-16, 0.1333 fW at 1e-17, 0.09658 fW at 1e-18; its extrapolated gmin share stays at 2% or more down to gmin 1e-18 (80.0%, 30.5%, 4.2%)

## Medians per table

Signed and absolute median error in percent, per cell and table.

### plain-combined

| cell | table | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---:|---:|---:|---:|---:|
| a2bb2o_1 | cell_rise | -15.0 / 15.0 | -18.4 / 18.4 | -23.2 / 23.2 | -3.3 / 14.6 | -3.1 / 16.8 |
| a2bb2o_1 | cell_fall | -20.2 / 20.2 | -34.0 / 34.0 | -36.0 / 36.0 | -5.0 / 9.2 | -4.5 / 7.3 |
| a2bb2o_1 | rise_transition | +2.0 / 10.7 | -4.1 / 4.1 | -7.8 / 7.8 | +21.1 / 21.8 | +22.5 / 23.3 |
| a2bb2o_1 | fall_transition | -17.5 / 17.5 | -30.2 / 30.2 | -31.8 / 31.8 | -4.2 / 5.8 | -2.7 / 5.4 |
| inv_1 | cell_rise | +19.0 / 19.0 | +15.8 / 16.0 | +14.9 / 16.5 | +23.3 / 23.3 | +30.7 / 30.7 |
| inv_1 | cell_fall | -10.7 / 10.7 | -20.5 / 20.5 | -25.2 / 25.2 | -1.1 / 6.6 | -3.6 / 5.1 |
| inv_1 | rise_transition | +9.9 / 16.8 | +6.9 / 17.3 | +1.2 / 16.0 | +26.4 / 26.4 | +26.6 / 26.6 |
| inv_1 | fall_transition | -7.0 / 7.0 | -15.2 / 15.2 | -22.6 / 22.6 | -4.4 / 4.4 | -6.0 / 6.0 |
| nand2_1 | cell_rise | +9.3 / 10.0 | +3.4 / 4.5 | +2.2 / 3.7 | +16.0 / 16.0 | +23.0 / 23.0 |
| nand2_1 | cell_fall | -3.9 / 5.3 | -22.0 / 22.0 | -27.4 / 27.4 | +13.1 / 13.2 | +12.4 / 12.9 |
| nand2_1 | rise_transition | +3.8 / 12.1 | -3.6 / 5.0 | -5.7 / 5.7 | +22.4 / 22.4 | +23.8 / 23.8 |
| nand2_1 | fall_transition | -0.3 / 5.2 | -17.7 / 17.7 | -23.1 / 23.1 | +2.7 / 9.2 | +4.2 / 10.3 |
| buf_1 | cell_rise | -9.8 / 13.7 | -23.4 / 23.4 | -25.7 / 25.7 | +21.5 / 21.5 | +16.4 / 19.2 |
| buf_1 | cell_fall | -8.1 / 8.1 | -16.8 / 16.8 | -19.6 / 19.6 | -4.3 / 4.3 | -3.3 / 3.3 |
| buf_1 | rise_transition | +7.2 / 14.2 | -6.5 / 6.5 | -4.9 / 4.9 | +21.7 / 21.9 | +22.9 / 22.9 |
| buf_1 | fall_transition | -10.8 / 10.8 | -21.4 / 21.4 | -24.8 / 24.8 | -5.3 / 5.3 | -1.0 / 5.9 |

### plain-discrete

| cell | table | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---:|---:|---:|---:|---:|
| a2bb2o_1 | cell_rise | -19.6 / 19.6 | -10.4 / 12.1 | -15.5 / 15.5 | -18.6 / 18.6 | -20.4 / 20.4 |
| a2bb2o_1 | cell_fall | -26.2 / 26.2 | -23.4 / 23.4 | -24.3 / 24.3 | -18.8 / 18.8 | -19.3 / 19.3 |
| a2bb2o_1 | rise_transition | -10.1 / 10.1 | +7.1 / 13.6 | -1.6 / 5.8 | -12.4 / 12.4 | -16.9 / 16.9 |
| a2bb2o_1 | fall_transition | -26.5 / 26.5 | -25.1 / 25.1 | -24.7 / 24.7 | -17.3 / 17.3 | -17.7 / 17.7 |
| inv_1 | cell_rise | +12.6 / 12.8 | +21.2 / 21.2 | +21.2 / 21.2 | +11.3 / 11.5 | +8.1 / 8.7 |
| inv_1 | cell_fall | -19.5 / 19.5 | -15.6 / 15.6 | -16.5 / 16.5 | -23.0 / 23.0 | -23.6 / 23.6 |
| inv_1 | rise_transition | +0.4 / 11.3 | +18.2 / 24.3 | +7.5 / 18.6 | +0.6 / 8.9 | -3.0 / 5.9 |
| inv_1 | fall_transition | -17.0 / 17.0 | -16.4 / 16.4 | -17.2 / 17.2 | -14.1 / 14.1 | -15.0 / 15.0 |
| nand2_1 | cell_rise | +4.3 / 6.2 | +9.2 / 9.7 | +8.5 / 8.9 | +3.5 / 4.6 | +1.4 / 4.0 |
| nand2_1 | cell_fall | -16.5 / 16.5 | -14.3 / 14.3 | -14.8 / 14.8 | -18.4 / 18.4 | -18.4 / 18.4 |
| nand2_1 | rise_transition | -2.2 / 5.3 | +5.8 / 12.5 | -1.6 / 8.4 | -2.9 / 3.3 | -5.8 / 5.8 |
| nand2_1 | fall_transition | -13.8 / 13.8 | -14.8 / 14.8 | -13.8 / 13.8 | -12.4 / 12.4 | -12.6 / 12.6 |
| buf_1 | cell_rise | -18.7 / 18.7 | -7.3 / 14.2 | -12.9 / 12.9 | -19.0 / 19.0 | -21.6 / 21.6 |
| buf_1 | cell_fall | -13.9 / 13.9 | -12.9 / 12.9 | -14.0 / 14.0 | -12.8 / 12.8 | -12.4 / 12.4 |
| buf_1 | rise_transition | -3.5 / 4.0 | +8.3 / 14.8 | +2.5 / 8.4 | -4.8 / 4.8 | -7.3 / 7.3 |
| buf_1 | fall_transition | -21.2 / 21.2 | -19.6 / 19.6 | -19.7 / 19.7 | -17.7 / 17.7 | -17.5 / 17.5 |

### rc

| cell | table | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---:|---:|---:|---:|---:|
| a2bb2o_1 | cell_rise | +11.3 / 11.3 | +0.7 / 3.8 | -2.0 / 4.7 | +26.9 / 26.9 | +26.6 / 26.6 |
| a2bb2o_1 | cell_fall | +5.8 / 6.9 | -10.3 / 10.3 | -14.8 / 14.8 | +18.4 / 18.4 | +19.0 / 19.0 |
| a2bb2o_1 | rise_transition | +21.3 / 21.3 | +10.4 / 10.4 | +6.1 / 6.1 | +41.0 / 41.0 | +43.1 / 43.1 |
| a2bb2o_1 | fall_transition | +4.3 / 5.9 | -11.0 / 11.0 | -17.0 / 17.0 | +13.1 / 13.1 | +11.9 / 11.9 |
| inv_1 | cell_rise | +26.5 / 26.5 | missed | +18.8 / 18.8 | +32.0 / 32.0 | +39.8 / 39.8 |
| inv_1 | cell_fall | -1.9 / 1.9 | missed | -20.0 / 20.0 | +7.7 / 7.7 | +4.9 / 6.2 |
| inv_1 | rise_transition | +29.7 / 29.7 | missed | +18.0 / 18.0 | +47.5 / 47.5 | +48.2 / 48.2 |
| inv_1 | fall_transition | +0.3 / 2.1 | missed | -15.8 / 15.8 | +1.9 / 2.0 | +0.8 / 1.7 |
| nand2_1 | cell_rise | +18.3 / 18.3 | missed | +4.8 / 4.8 | +26.9 / 26.9 | +35.0 / 35.0 |
| nand2_1 | cell_fall | +2.8 / 3.1 | missed | -23.7 / 23.7 | +14.2 / 14.2 | +15.3 / 15.3 |
| nand2_1 | rise_transition | +19.7 / 19.7 | missed | +3.2 / 3.6 | +41.6 / 41.6 | +44.0 / 44.0 |
| nand2_1 | fall_transition | +4.2 / 4.2 | missed | -21.0 / 21.0 | +9.8 / 9.8 | +12.2 / 12.2 |
| buf_1 | cell_rise | +12.4 / 12.4 | -5.5 / 5.5 | -6.5 / 6.5 | +31.5 / 31.5 | +36.2 / 36.2 |
| buf_1 | cell_fall | +10.5 / 10.5 | -3.9 / 5.2 | -6.1 / 7.3 | +14.1 / 14.1 | +13.8 / 13.8 |
| buf_1 | rise_transition | +16.3 / 16.3 | +0.9 / 0.9 | +1.6 / 1.8 | +29.8 / 29.8 | +31.0 / 31.0 |
| buf_1 | fall_transition | +4.2 / 4.2 | -12.4 / 12.4 | -16.6 / 16.6 | +10.1 / 10.1 | +12.1 / 12.1 |

### rc-stress

| cell | table | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---:|---:|---:|---:|---:|
| a2bb2o_1 | cell_rise | +5.7 / 5.7 | -8.8 / 8.8 | -7.9 / 7.9 | +20.3 / 20.3 | +22.5 / 22.5 |
| a2bb2o_1 | cell_fall | +4.6 / 5.6 | -13.4 / 13.4 | -15.3 / 15.3 | +16.9 / 16.9 | +18.5 / 18.5 |
| a2bb2o_1 | rise_transition | +9.8 / 9.8 | -7.9 / 7.9 | -4.9 / 4.9 | +27.7 / 27.7 | +33.8 / 33.8 |
| a2bb2o_1 | fall_transition | +5.6 / 6.0 | -9.5 / 9.5 | -15.1 / 15.1 | +12.8 / 12.8 | +13.1 / 13.1 |
| inv_1 | cell_rise | +10.3 / 10.3 | missed | +1.8 / 1.8 | +18.3 / 18.3 | +27.6 / 27.6 |
| inv_1 | cell_fall | +4.6 / 4.6 | missed | -13.8 / 13.8 | +16.2 / 16.2 | +13.0 / 13.0 |
| inv_1 | rise_transition | +12.9 / 12.9 | missed | +1.9 / 2.4 | +31.3 / 31.3 | +35.7 / 35.7 |
| inv_1 | fall_transition | +3.7 / 3.7 | missed | -12.0 / 12.0 | +4.1 / 4.1 | +3.2 / 3.2 |
| nand2_1 | cell_rise | +8.0 / 8.0 | missed | -3.1 / 4.5 | missed | +27.5 / 27.5 |
| nand2_1 | cell_fall | +8.1 / 8.1 | missed | -19.1 / 19.1 | missed | +19.9 / 19.9 |
| nand2_1 | rise_transition | +9.9 / 9.9 | missed | -5.2 / 5.3 | missed | +36.0 / 36.0 |
| nand2_1 | fall_transition | +7.4 / 7.4 | missed | -17.1 / 17.1 | missed | +15.6 / 15.6 |
| buf_1 | cell_rise | +8.5 / 8.5 | -14.0 / 14.0 | -10.1 / 10.1 | +24.3 / 24.3 | +30.3 / 30.3 |
| buf_1 | cell_fall | +5.5 / 5.5 | -7.7 / 7.7 | -9.3 / 9.3 | +10.5 / 10.5 | +11.6 / 11.6 |
| buf_1 | rise_transition | +7.7 / 7.7 | -12.2 / 12.2 | -6.6 / 6.6 | +20.4 / 20.4 | +24.0 / 24.0 |
| buf_1 | fall_transition | +5.5 / 5.5 | -10.5 / 10.5 | -14.0 / 14.0 | +11.0 / 11.0 | +13.4 / 13.4 |

## Spread against tt

Each entry is the median over the four tables of every arc without `when` of value(corner) / value(tt), at
tt's grid points. The kit's grids differ between corners (ss corners reach 5 ns, and every corner has its own
loads), so the corner's table is interpolated bilinearly in its own grid at tt's points. snorc writes the
kit's grid of each corner, so its tables and the kit's are treated alike.

| cells | tables | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---:|---:|---:|---:|---:|
| all four | kit | 1.000 | 1.849 | 1.745 | 0.703 | 0.715 |
| all four | plain-combined | 1.000 | 1.648 | 1.449 | 0.783 | 0.859 |
| all four | plain-discrete | 1.000 | 1.942 | 1.742 | 0.719 | 0.694 |
| a2bb2o_1 | kit | 1.000 | 1.947 | 1.878 | 0.683 | 0.702 |
| a2bb2o_1 | plain-combined | 1.000 | 1.732 | 1.528 | 0.750 | 0.842 |
| a2bb2o_1 | plain-discrete | 1.000 | 2.064 | 1.861 | 0.705 | 0.669 |
| inv_1 | kit | 1.000 | 1.521 | 1.503 | 0.761 | 0.779 |
| inv_1 | plain-combined | 1.000 | 1.373 | 1.366 | 0.874 | 0.865 |
| inv_1 | plain-discrete | 1.000 | 1.647 | 1.637 | 0.749 | 0.770 |
| nand2_1 | kit | 1.000 | 1.641 | 1.596 | 0.751 | 0.755 |
| nand2_1 | plain-combined | 1.000 | 1.364 | 1.368 | 0.849 | 0.865 |
| nand2_1 | plain-discrete | 1.000 | 1.636 | 1.653 | 0.738 | 0.746 |
| buf_1 | kit | 1.000 | 1.956 | 1.692 | 0.716 | 0.708 |
| buf_1 | plain-combined | 1.000 | 1.663 | 1.418 | 0.783 | 0.799 |
| buf_1 | plain-discrete | 1.000 | 2.048 | 1.714 | 0.719 | 0.702 |

## What the figures show

On the kit's plain netlist the discrete models reproduce the kit's spread between corners, and the combined models
do not. Over the four cells the discrete tables stand at 1.94, 1.74, 0.72 and 0.69 times their tt values at the
four other corners, against the kit's 1.85, 1.75, 0.70 and 0.72, while the combined tables reach only 1.65, 1.45,
0.78 and 0.86. With the discrete models a2bb2o_1 sits between -16% and -22% at every corner (arcs without `when`),
which is an offset of the plain netlist rather than a matter of corners. Note that the kit's plain netlist gives
no junction areas or perimeters (ad, as, pd, ps), so its transistors have no diffusion capacitance. The kit's
tables therefore follow the discrete models.

From ss_100C_1v60 to ff_100C_1v95 the kit's tables change by a factor of 2.44 and the combined models by 1.69, so
the kit's spread is 1.45 times wider (1.47 for a2bb2o_1 alone). A netlist that held both corners within 10% of the
kit could absorb a ratio of at most 1.1 / 0.9 = 1.22. With the combined models, which signoff simulates, no single
netlist can therefore bring these cells within a 10% median at every corner. Note that tt against ff_100C_1v95
(1.40 for the kit against 1.16 for the combined models, a ratio of 1.20) stays just inside that bound.

The R+C netlist without stress parameters moves a2bb2o_1 by +21 to +31 points against the plain netlist on the
same models, at every corner, and its largest errors are in the rise tables (inv_1's cell_rise at +26.5% and
rise_transition at +29.7% at tt). The stress parameters take 2 to 7 points of this back from a2bb2o_1 at every
corner (arcs without `when`). The rise tables move down and the fall tables up: at tt inv_1's cell_rise goes from
+26.5% to +10.3% and its cell_fall from -1.9% to +4.6%. At tt the four cells stand at +7.7% (a2bb2o_1, arcs
without `when`), +6.8%, +8.1% and +7.6%. These are the figures that the architecture gives for its probe of the
same method, to the tenth of a point.

With stress parameters, one netlist per cell serves every corner. tt (library median 7.36%) and ss_n40C_1v60
(9.14% over a2bb2o_1 and buf_1) lie inside the bar, and ss_100C_1v60 (9.85%) inside it only as a whole: a2bb2o_1
alone stands at 10.71% there and stays out of the committed library (reports/a2bb2o_1.md). The fast corners stand
16% to 23% off for every cell, as the spread above requires. The stress parameters are kept because the devices
have them, and no netlist was chosen for its median.

inv_1 and nand2_1 are missed at ss_n40C_1v60 on both R+C netlists, and nand2_1 also at ff_n40C_1v95 with stress
parameters. One input state of each leaks so little (0.005 fW to 0.1 fW at the last step) that its reading still
holds more than 2% gmin current at gmin 1e-18, and snorc failed the cell there under the leakage rule of those
runs. Their timing at those corners was therefore not judged in this study. Since then a state whose gmin power at
1e-18 is under 2% of the cell's leakage is accepted (doc/design_review.rst, row T4), and reports/cells.md judges
the three cells at every corner.

The figures of plain-discrete come from its run at commit 74b73cf, before leakage was stepped in gmin and before a
lone arc state was written once, so that run counted each entry of inv_1 and buf_1 twice in its library median
(its per-cell medians are not affected). A run of plain-discrete at commit 3208a40 stopped at a2bb2o_1 at tt:
the input state A1_N&!A2_N&!B1&B2 read +1.09 pA at gmin 1e-15 and -7.1 pA at 1e-16, which snorc refuses as a
negative leakage. Run alone at 1e-16, the currents of that operating point's sources add up to -8.2 pA instead of
zero, so ngspice's operating point with the discrete models leaves picoamperes unbalanced. The discrete models serve this study only, and no library is made with them.

## Runs of some cells and corners

A run with `--cells` or `--corners` characterises only those cells and corners, under
build/corners/subset/CONFIG/, so the records of the study above stay as they are. Each entry is the cell's absolute
median error in percent as signoff's reference check takes it over the written tables, and then at the kit's
own grid points alone, as the cell study judges it. The time is the run's wall time. You write this section
again from the runs' records with `python -m snorc.compare.corners report --subset`.

| configuration | netlist | corner | ebufn_8 | a2bb2o_1 | command | commit | date | time |
|---|---|---|---:|---:|---|---|---|---:|
| plain-combined | kit SPICE netlist, as it is | tt_025C_1v80 | 17.53, 14.98 | 15.00, 15.80 | `python -m snorc.compare.corners run plain-combined --jobs 2 --cells ebufn_8 a2bb2o_1 --corners tt_025C_1v80` | 24775c0-dirty | 2026-12-20 | 15.4 min |
| rc-stress | `snorc extract` R+C, sa, sb and sd on every transistor | tt_025C_1v80 | 7.42, 10.18 | 7.28, 7.35 | `python -m snorc.compare.corners run rc-stress --jobs 2 --cells ebufn_8 a2bb2o_1 --corners tt_025C_1v80` | 24775c0-dirty | 2026-12-20 | 28.9 min |
| c-stress | `snorc extract --capacitance-only`, sa, sb and sd on every transistor | tt_025C_1v80 | 15.20, 14.94 | 3.77, 3.76 | `python -m snorc.compare.corners run c-stress --jobs 2 --cells ebufn_8 a2bb2o_1 --corners tt_025C_1v80` | 24775c0-dirty | 2026-12-20 | 15.2 min |
