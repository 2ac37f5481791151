# Extraction test cases

These inputs are written by hand for tests/test_extract.py.

| file | contents |
|------|----------|
| snorc_li_wire.mag | one local-interconnect wire, 2.0 um by 0.2 um, alone on the substrate, for the hand check of the area and fringe coefficients |
| snorc_double_count.ext, .res.ext, .spice | a resistive net A with 6.4 aF of coupling that extresist has also put on its subnodes as ground capacitance, a plain net b_5_5# and a net C under 1 aF, in Magic's formats |
