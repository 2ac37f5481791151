# Gate resistance of inv_1 by hand

import pytest

from snorc.extract import extfile, magic, spice
from snorc.extract import ExtractError

CELL = "sky130_fd_sc_hd__inv_1"

# Sheet and contact resistance of the ngspice() extract style of sky130A.tech, which gives them in milliohms
POLY_SHEET = 48.2  # resist (allpolynonres)/active 48200
LI_SHEET = 12.8  # resist (allli)/locali 12800
POLY_CONTACT = 152.0  # contact pc,xpc 152000, for each licon cut

# Drawn rectangles of sky130_fd_sc_hd__inv_1.mag (x1, y1, x2, y2) in internal units of 0.005 um
PAD = (64, 199, 150, 265)  # poly around the contact, after extresist dissolves the contact into it
CONTACT = (80, 215, 114, 249)  # polycont, one 0.17 um cut
NECK_DOWN = (120, 177, 150, 199)  # poly down to the nfet
NFET_GATE = (120, 47, 150, 177)  # scnmos, W = 0.65 um along the poly
NECK_UP = (120, 265, 150, 297)  # poly up to the pfet
PFET_GATE = (120, 297, 150, 497)  # scpmoshvt, W = 1 um along the poly
LI_PAD = (64, 215, 130, 263)  # locali over the contact, 48 units high
LABEL_X = 72  # port A, whose rnode sits at the label's lower left corner

# extresist counts squares tile by tile between breakpoints, with no corner term for poly or li (no third value
# on their resist lines). A contact's node sits at its centre, and a gate's node at the centre of its device tile.
CONTACT_Y = (CONTACT[1] + CONTACT[3]) / 2  # 232
CONTACT_X = (CONTACT[0] + CONTACT[2]) / 2  # 97

# Worked by hand: pad 33/86, neck 22/30, half the nfet gate 65/30, 3.283721 squares
NFET_BY_HAND = POLY_SHEET * (33 / 86 + 22 / 30 + 65 / 30)  # 158.2753 ohm

# Pad 33/86, neck 32/30, half the pfet gate 100/30, 4.783721 squares
PFET_BY_HAND = POLY_SHEET * (33 / 86 + 32 / 30 + 100 / 30)  # 230.5753 ohm

# One cut, and li from the label to the contact centre, 25/48 squares across the 48 unit height
PORT_BY_HAND = POLY_CONTACT + LI_SHEET * 25 / 48  # 158.6667 ohm

# Magic writes six digits and ext2spice adds up to 0.5 mOhm, a few parts in a million here. One internal unit
# more or less in the pad moves the nfet figure by 0.35%, so 1e-4 catches that as well as a factor of 2.
TOLERANCE = 1e-4


def agrees(value, by_hand):
    return abs(value - by_hand) <= TOLERANCE * by_hand


def resistor_between(resistors, first, second):
    values = [value for a, b, value in resistors if {a, b} == {first, second}]
    if len(values) != 1:
        raise LookupError(f"{len(values)} resistors between {first} and {second}")
    return values[0]


def _pairs(netlist):
    return [(resistor.a, resistor.b, resistor.value) for resistor in netlist.resistors]


def _gate(netlist, kind):
    gates = [device.nodes[1] for device in netlist.devices if f"__{kind}_01v8" in device.model]
    assert len(gates) == 1
    return gates[0]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("resistor")
    path = magic.extract_cell(CELL, root / "out", root / "work")
    print(f"extracted {path}")
    netlist = spice.read_netlist(path.read_text(), CELL, str(path))
    resistors = extfile.read_res_resistors(root / "work" / CELL / "rc" / f"{CELL}.res.ext")
    return netlist, resistors, root / "work" / CELL / "rc" / f"{CELL}.res.ext"


def _contact_node(netlist):
    nfet_gate = _gate(netlist, "nfet")
    ends = [a if b == nfet_gate else b for a, b, _ in _pairs(netlist) if nfet_gate in (a, b)]
    assert len(ends) == 1
    return ends[0]


# inv_1 from the kit
def test_drawn_rectangles_give_the_worked_squares():
    print("the squares worked by hand follow from the drawn rectangles")
    pad = (CONTACT_Y - PAD[1]) / (PAD[2] - PAD[0])
    nfet = (NECK_DOWN[3] - NECK_DOWN[1]) / (NECK_DOWN[2] - NECK_DOWN[0])
    nfet += (NFET_GATE[3] - (NFET_GATE[1] + NFET_GATE[3]) / 2) / (NFET_GATE[2] - NFET_GATE[0])
    pfet = (NECK_UP[3] - NECK_UP[1]) / (NECK_UP[2] - NECK_UP[0])
    pfet += ((PFET_GATE[1] + PFET_GATE[3]) / 2 - PFET_GATE[1]) / (PFET_GATE[2] - PFET_GATE[0])
    assert PAD[3] - CONTACT_Y == CONTACT_Y - PAD[1] == 33
    assert POLY_SHEET * (pad + nfet) == pytest.approx(NFET_BY_HAND, rel=1e-12)
    assert POLY_SHEET * (pad + pfet) == pytest.approx(PFET_BY_HAND, rel=1e-12)
    assert POLY_CONTACT + LI_SHEET * (CONTACT_X - LABEL_X) / (LI_PAD[3] - LI_PAD[1]) == pytest.approx(PORT_BY_HAND, rel=1e-12)
    assert NFET_BY_HAND == pytest.approx(158.2753, abs=1e-4)
    assert PFET_BY_HAND == pytest.approx(230.5753, abs=1e-4)


def test_nfet_gate_poly_by_hand(extracted):
    netlist, resistors, _ = extracted
    contact, gate = _contact_node(netlist), _gate(netlist, "nfet")
    written = resistor_between(_pairs(netlist), contact, gate)
    listed = resistor_between(resistors, contact, gate)
    print(f"{contact} to {gate}: by hand {NFET_BY_HAND:.4f} ohm, .res.ext {listed:g} ohm, netlist {written:g} ohm")
    assert agrees(listed, NFET_BY_HAND)
    assert agrees(written, NFET_BY_HAND)


def test_pfet_gate_poly_by_hand(extracted):
    netlist, resistors, _ = extracted
    contact, gate = _contact_node(netlist), _gate(netlist, "pfet")
    written = resistor_between(_pairs(netlist), contact, gate)
    listed = resistor_between(resistors, contact, gate)
    print(f"{contact} to {gate}: by hand {PFET_BY_HAND:.4f} ohm, .res.ext {listed:g} ohm, netlist {written:g} ohm")
    assert agrees(listed, PFET_BY_HAND)
    assert agrees(written, PFET_BY_HAND)


def test_port_to_contact_by_hand(extracted):
    netlist, resistors, _ = extracted
    contact = _contact_node(netlist)
    written = resistor_between(_pairs(netlist), "A", contact)
    listed = resistor_between(resistors, "A", contact)
    print(f"A to {contact}: by hand {PORT_BY_HAND:.4f} ohm, .res.ext {listed:g} ohm, netlist {written:g} ohm")
    assert agrees(listed, PORT_BY_HAND)
    assert agrees(written, PORT_BY_HAND)
    assert len([pair for pair in _pairs(netlist) if contact in pair[:2]]) == 3


# the comparison itself
def test_tolerance_edges():
    print("just inside the tolerance passes on either side, just past it, a factor of 2 and a one-unit slip fail")
    for by_hand in (NFET_BY_HAND, PFET_BY_HAND, PORT_BY_HAND):
        assert agrees(by_hand * (1 + 0.9 * TOLERANCE), by_hand)
        assert agrees(by_hand * (1 - 0.9 * TOLERANCE), by_hand)
        assert not agrees(by_hand * (1 + 1.1 * TOLERANCE), by_hand)
        assert not agrees(by_hand * (1 - 1.1 * TOLERANCE), by_hand)
        assert not agrees(2 * by_hand, by_hand)
        assert not agrees(by_hand / 2, by_hand)
    assert not agrees(POLY_SHEET * (34 / 86 + 22 / 30 + 65 / 30), NFET_BY_HAND)
    assert not agrees(NFET_BY_HAND, POLY_SHEET * (34 / 86 + 22 / 30 + 65 / 30))
    assert not agrees(POLY_SHEET * (33 / 86 + 22 / 30), NFET_BY_HAND)


def test_missing_resistor_fails(extracted):
    netlist, _, _ = extracted
    contact, gate = _contact_node(netlist), _gate(netlist, "nfet")
    pairs = [pair for pair in _pairs(netlist) if {pair[0], pair[1]} != {contact, gate}]
    with pytest.raises(LookupError, match="0 resistors between"):
        resistor_between(pairs, contact, gate)
    with pytest.raises(LookupError, match="2 resistors between"):
        resistor_between(_pairs(netlist) + [(gate, contact, NFET_BY_HAND)], contact, gate)


def test_garbled_res_ext_fails(extracted, tmp_path):
    _, _, path = extracted
    garbled = tmp_path / path.name
    garbled.write_text(path.read_text().replace('resist "A.n0" "A.t0" 158.275', 'resist "A.n0" "A.t0" 158.2.75'))
    assert garbled.read_text() != path.read_text()
    with pytest.raises(ExtractError, match="garbled line"):
        extfile.read_res_resistors(garbled)
