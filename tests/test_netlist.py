# RC net reader and MNA stamps

import numpy as np
import pytest

from snorc.net.netlist import NetError, mna, parse_loads, parse_value, read_net

HAND = """\
* hand net: port in, a floating capacitor between a and b
*> swing 1.8
*> training slews 20p 80p
*> training load b=0
*> training load b=6f a=1f
*> unseen slews 35p
*> unseen load b=2f
r1 in a 2k
r2 a b
* a comment between an element and its continuation
+ 10meg
c1 a 0 1.5f
cc1 a b 3e-15
c2 in a 0.5f
r3 b gnd 1k
.end
"""

BASE = "* bad net\nr1 in a 1k\nc1 a 0 1f\n"


def write(tmp_path, text, name="net.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "text, value",
    [("2k", 2e3), ("1.5f", 1.5e-15), ("10meg", 1e7), ("10MEG", 1e7), ("3e-15", 3e-15),
     ("12.5", 12.5), (".5p", 0.5e-12), ("1M", 1e-3), ("4u", 4e-6), ("7a", 7e-18)],
)
def test_values_parse(text, value):
    print(f"{text} reads as {parse_value(text):g}")
    assert parse_value(text) == value


@pytest.mark.parametrize("text", ["1x", "abc", "1e", "2kk", "", "1.1fF", "1e999"])
def test_garbled_values_fail(text):
    with pytest.raises(NetError, match=f"slew {text!r}"):
        parse_value(text, "slew")


def test_hand_net_stamps(tmp_path):
    net = read_net(write(tmp_path, HAND, "hand.spice"))
    print(f"title {net.title!r}, nodes {net.nodes}")
    assert net.title == "hand net: port in, a floating capacitor between a and b"
    assert net.nodes == ["in", "a", "b"]
    assert net.swing == 1.8
    r2 = net.elements[1]
    assert (r2.name, r2.kind, r2.nodes, r2.value, r2.line) == ("r2", "R", ("a", "b"), 10e6, 9)
    assert net.elements[-1].nodes == ("b", "0")
    assert net.capacitance() == pytest.approx(5e-15)
    assert net.stimuli["training"].slews == pytest.approx([20e-12, 80e-12])
    assert net.stimuli["training"].loads == [{"b": 0.0}, {"b": 6e-15, "a": 1e-15}]
    assert net.stimuli["unseen"].loads == [{"b": 2e-15}]

    print("stamps over a, b with the port in driven")
    system = mna(net, "in", ["b"])
    g1, g2, g3 = 1 / 2e3, 1 / 10e6, 1 / 1e3
    assert system.nodes == ["a", "b"]
    np.testing.assert_allclose(system.G, [[g1 + g2, -g2], [-g2, g2 + g3]], rtol=1e-12)
    np.testing.assert_allclose(system.g_port, [-g1, 0.0], rtol=1e-12)
    np.testing.assert_allclose(system.C, [[5e-15, -3e-15], [-3e-15, 3e-15]], rtol=1e-12)
    np.testing.assert_allclose(system.c_port, [-0.5e-15, 0.0], rtol=1e-12)
    assert system.capacitance == pytest.approx(5e-15)


def test_net_without_stimuli(tmp_path):
    net = read_net(write(tmp_path, BASE))
    assert net.stimuli == {} and net.swing is None


def test_loads_add_to_c_and_capacitance(tmp_path):
    net = read_net(write(tmp_path, HAND))
    bare = mna(net, "in", ["b"])
    loads = parse_loads("b=2f,a=0,in=1f")
    print(f"loads {loads}")
    assert loads == {"b": 2e-15, "a": 0.0, "in": 1e-15}
    loaded = mna(net, "in", ["b"], loads)
    np.testing.assert_allclose(loaded.C - bare.C, [[0.0, 0.0], [0.0, 2e-15]], atol=1e-30)
    np.testing.assert_array_equal(loaded.G, bare.G)
    np.testing.assert_array_equal(loaded.c_port, bare.c_port)
    print("a load on the port is charged by the driver, so it counts in the total but not in C")
    assert loaded.capacitance == pytest.approx(bare.capacitance + 3e-15)


@pytest.mark.parametrize(
    "text, line, message",
    [
        ("r2 a\n", 4, "r2 needs two nodes and a value"),
        ("r2 a 0 1k tc1=0.01\n", 4, r"r2 has fields after its value \(tc1=0.01\)"),
        ("r2 a 0 1x\n", 4, "garbled value of r2 '1x'"),
        ("c2 a 0 -1a\n", 4, "value of c2 is -1a, which is negative"),
        ("r2 a 0 -2k\n", 4, "value of r2 is -2k, which is negative"),
        ("r2 a a 1k\n", 4, "r2 has both ends on node a"),
        ("r2 a a 0\n", 4, "r2 has both ends on node a"),
        ("c2 gnd 0 0\n", 4, "c2 has both ends on node 0"),
        ("c2 0 GND 1f\n", 4, "c2 has both ends on node 0"),
        ("*> swing 1.8\n+ 1k\n", 5, "continuation line with no element above it"),
        ("l1 a 0 1n\n", 4, "l1 is not a resistor or capacitor"),
        ("v1 in 0 1.8\n", 4, "v1 is not a resistor or capacitor"),
        ("m1 a in 0 0 nfet\n", 4, "m1 is not a resistor or capacitor"),
        (".subckt wire a b\n", 4, r"\.subckt is refused"),
        (".include other.spice\n", 4, r"\.include is refused"),
        ("R1 a 0 1k\n", 4, "R1 repeats the element name of line 2"),
        ("c2 A 0 1f\n", 4, "node A differs from node a only in case"),
        (".end\nr2 a 0 1k\n", 5, r"r2 follows the \.end of line 4"),
        ("*> temp 27\n", 4, r"unknown directive \*> temp"),
        ("*>\n", 4, "empty"),
        ("*> swing\n", 4, "swing takes one value"),
        ("*> swing 0\n", 4, "swing 0 is not positive"),
        ("*> swing 1.8\n*> swing 1.8\n", 5, "second swing, the first is on line 4"),
        ("*> training slew 20p\n", 4, "training must be followed by slews or load"),
        ("*> training slews\n*> training load a=0\n", 4, "training slews names no slew"),
        ("*> training slews 20p 0\n*> training load a=0\n", 4, "training slew 0 is not positive"),
        ("*> training slews 20p x\n*> training load a=0\n", 4, "garbled training slew 'x'"),
        ("*> unseen slews 1p\n*> unseen slews 2p\n*> unseen load a=0\n", 5, "second unseen slews line"),
        ("*> training slews 20p\n*> training load a2f\n", 5, "garbled load 'a2f'"),
        ("*> training slews 20p\n*> training load a=-1a\n", 5, r"load on a is negative \(-1a\)"),
        ("*> training slews 20p\n*> training load a=1f a=2f\n", 5, "load on a is given twice"),
        ("*> training slews 20p\n*> training load far9=1f\n", 5, "training load on far9, which is not a node"),
        ("*> training slews 20p\n*> training load 0=1f\n", 5, "training load on 0, which is not a node"),
        ("*> training slews 20p\n*> training load\n", 5, "load set names no node"),
        ("*> training slews 20p\n", 4, "training slews but no training load line"),
        ("*> unseen load a=0\n", 4, "unseen load but no unseen slews line"),
        ("*> training slews 20p 80p\n*> training load a=0\n*> unseen slews 35p 80e-12\n*> unseen load a=1f\n",
         6, "unseen slew 8e-11 s is also a training slew"),
        ("*> training slews 20p\n*> training load a=1f\n*> unseen slews 35p\n*> unseen load a=2f\n*> unseen load a=1e-15\n",
         8, r"unseen load set is also used to choose the order"),
        ("*> training slews 20p\n*> training load a=1f\n*> unseen slews 35p\n*> unseen load a=0\n",
         7, r"unseen load set is also used to choose the order"),
    ],
)
def test_garbled_net_fails(tmp_path, text, line, message):
    path = write(tmp_path, BASE + text, "bus7.spice")
    with pytest.raises(NetError, match=f"^bus7.spice: line {line}: {message}") as caught:
        read_net(path)
    print(caught.value)


def test_net_just_inside_limits_reads(tmp_path):
    print("a tiny positive value, zero loads and a continuation after a comment all read")
    text = BASE + "c2 a 0 1e-30\nr2 a\n* note\n+ b 1\n*> training slews 1a\n*> training load b=0 a=0\n"
    text += "*> unseen slews 1.000001a\n*> unseen load b=1e-30\n"
    net = read_net(write(tmp_path, text))
    assert net.elements[-1].value == 1.0
    assert net.stimuli["unseen"].slews == pytest.approx([1.000001e-18])


@pytest.mark.parametrize(
    "text, message",
    [
        ("r1 in a 1k\n", r"line 1: the first line must be a title comment"),
        ("*> swing 1.8\nr1 in a 1k\n", r"line 1: the first line must be a title comment"),
        ("", r"line 1: the first line must be a title comment"),
        ("* nothing here\n.end\n", "the net has no R or C element"),
    ],
)
def test_title_and_empty_net_fail(tmp_path, text, message):
    with pytest.raises(NetError, match=f"^bus7.spice: {message}"):
        read_net(write(tmp_path, text, "bus7.spice"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetError, match="nowhere.spice: no such net file"):
        read_net(tmp_path / "nowhere.spice")


@pytest.mark.parametrize(
    "port, sinks, loads, message",
    [
        ("in9", ["b"], None, "port in9 is not a node of the net"),
        ("0", ["b"], None, "port 0 is ground"),
        ("gnd", ["b"], None, "port gnd is ground"),
        ("in", ["far"], None, "sink far is not a node of the net"),
        ("in", ["0"], None, "sink 0 is not a node of the net"),
        ("in", ["in"], None, "sink in is the port"),
        ("in", ["b", "b"], None, "sink b is named twice"),
        ("in", ["b"], {"far": 1e-15}, "load on far, which is not a node of the net"),
        ("in", ["b"], {"b": -1e-18}, "load on b is -1e-18 F, not a capacitance"),
        ("in", ["b"], {"b": float("nan")}, "load on b is nan F, not a capacitance"),
    ],
)
def test_bad_port_sink_or_load_fails(tmp_path, port, sinks, loads, message):
    net = read_net(write(tmp_path, HAND, "hand.spice"))
    with pytest.raises(NetError, match=f"^hand.spice: {message}"):
        mna(net, port, sinks, loads)


def test_bad_load_option_fails():
    for text in ("far1=2f,", "far1", "far1=-1f", "far1=1f,far1=2f", "far1=2q"):
        with pytest.raises(NetError, match=f"loads {text!r}"):
            parse_loads(text)


def test_nodes_without_path_are_all_named(tmp_path):
    print("b and c form an island, d hangs on capacitors only, e reaches ground only")
    text = "* strays\nr1 in a 1k\nr2 b c 1k\nc1 a d 1f\nc2 d 0 1f\nr3 e 0 1k\nc3 a e 1f\nc4 b 0 1f\n"
    net = read_net(write(tmp_path, text, "bus7.spice"))
    with pytest.raises(NetError) as caught:
        mna(net, "in", ["a"])
    print(caught.value)
    assert str(caught.value) == "bus7.spice: nodes b, c, d have no resistive path to the port in or to ground"


def test_node_reached_through_capacitor_fails(tmp_path):
    text = "* coupled\nr1 in a 1k\ncc1 a n3_4 1f\n"
    net = read_net(write(tmp_path, text, "bus7.spice"))
    with pytest.raises(NetError, match="^bus7.spice: node n3_4 has no resistive path to the port in or to ground$"):
        mna(net, "in", ["a"])
    print("the same node with a resistor to ground is accepted")
    net = read_net(write(tmp_path, text + "r2 n3_4 0 1meg\n", "bus7.spice"))
    assert mna(net, "in", ["a", "n3_4"]).nodes == ["a", "n3_4"]


# Elements of value 0

ZERO = """\
* pin nodes as OpenRCX writes them
r0 in in_1 0
r1 in_1 a 1k
rz1 a a_1 0
rz2 a_1 far 0
cpin far 0 0
c1 a 0 10f
r2 a b 2k
cb b 0 5f
cfar far 0 0f
clone lone 0 0
"""


def test_zero_elements_are_set_aside(tmp_path):
    net = read_net(write(tmp_path, ZERO))
    print(f"elements {[e.name for e in net.elements]}, 0 ohm {[e.name for e in net.zero_resistors]}, "
          f"0 F {[e.name for e in net.zero_capacitors]}")
    assert [element.name for element in net.elements] == ["r1", "c1", "r2", "cb"]
    assert [element.name for element in net.zero_resistors] == ["r0", "rz1", "rz2"]
    assert [element.name for element in net.zero_capacitors] == ["cpin", "cfar", "clone"]
    assert net.nodes == ["in", "in_1", "a", "a_1", "far", "b", "lone"]


def test_zero_resistors_join_their_nodes(tmp_path):
    print("in_1 joins the port, the chain a, a_1, far is one node named after the sink far, lone is dropped")
    net = read_net(write(tmp_path, ZERO))
    system = mna(net, "in", ["far", "b"], {"far": 2e-15, "a_1": 1e-15})
    print(f"  nodes {system.nodes}, joined {system.joined}")
    assert system.nodes == ["far", "b"]
    assert system.joined["a"] == system.joined["a_1"] == "far"
    assert system.joined["in_1"] == "in"
    assert system.row("a") == system.row("far") == 0
    assert system.row("in_1") is None
    g1, g2 = 1 / 1e3, 1 / 2e3
    np.testing.assert_allclose(system.G, [[g1 + g2, -g2], [-g2, g2]], rtol=1e-12)
    np.testing.assert_allclose(system.g_port, [-g1, 0.0], rtol=1e-12)
    print("  both loads land on the joined node")
    np.testing.assert_allclose(system.C, np.diag([13e-15, 5e-15]), rtol=1e-12)
    assert system.capacitance == pytest.approx(18e-15)
    assert system.shorted == []


def test_joined_nodes_take_the_first_named_name(tmp_path):
    net = read_net(write(tmp_path, ZERO))
    for sinks in (["a", "far"], ["far", "a"]):
        system = mna(net, "in", sinks)
        print(f"  sinks {sinks}: nodes {system.nodes}")
        assert system.nodes == [sinks[0], "b"]
        assert system.row("a") == system.row("far")


def test_element_across_joined_nodes_is_dropped(tmp_path):
    print("a resistor and a capacitor in parallel with a 0 ohm resistor carry nothing")
    text = ZERO + "rp a far 75\ncp a_1 a 3f\n"
    net = read_net(write(tmp_path, text))
    system = mna(net, "in", ["far"])
    assert [element.name for element in system.shorted] == ["rp", "cp"]
    reference = mna(read_net(write(tmp_path, ZERO, "reference.spice")), "in", ["far"])
    np.testing.assert_array_equal(system.G, reference.G)
    np.testing.assert_array_equal(system.C, reference.C)
    assert system.capacitance == reference.capacitance


def test_loop_of_zero_resistors(tmp_path):
    print("a third 0 ohm resistor closes the chain a, a_1, far into a loop, and two in parallel join b and b_1")
    net = read_net(write(tmp_path, ZERO + "rz3 far a 0\nrz4 b_1 b 0\nrz5 b b_1 0\n"))
    system = mna(net, "in", ["far"])
    assert system.nodes == ["far", "b"]
    assert system.joined["b_1"] == "b"


@pytest.mark.parametrize(
    "extra, port, sinks, message",
    [
        ("rz3 in_1 0 0\n", "in", ["far"], "port in is joined to ground by resistors of 0 ohm"),
        ("rz3 b gnd 0\n", "in", ["far", "b"], "sink b is joined to ground by resistors of 0 ohm, so it never moves"),
        ("", "in", ["lone"], "node lone has no resistive path to the port in or to ground"),
        ("rz3 lone lone_1 0\n", "in", ["far"], "nodes lone, lone_1 have no resistive path to the port in or to ground"),
    ],
)
def test_joins_that_leave_no_model_fail(tmp_path, extra, port, sinks, message):
    net = read_net(write(tmp_path, ZERO + extra, "hand.spice"))
    with pytest.raises(NetError) as caught:
        mna(net, port, sinks)
    print(caught.value)
    assert str(caught.value) == f"hand.spice: {message}"


def test_load_on_a_node_joined_to_ground_fails(tmp_path):
    print("a load on b, which a 0 ohm resistor joins to ground, would be lost, so it is refused")
    net = read_net(write(tmp_path, ZERO + "rz3 b 0 0\n", "hand.spice"))
    with pytest.raises(NetError) as caught:
        mna(net, "in", ["far"], {"b": 1e-15})
    print(caught.value)
    assert str(caught.value) == "hand.spice: load on b, which is joined to ground by resistors of 0 ohm"


def test_node_joined_to_ground_is_ground(tmp_path):
    print("a 0 ohm resistor from b to ground gives the net with b written as 0, and b's capacitor is dropped")
    net = read_net(write(tmp_path, ZERO + "rz3 b 0 0\n"))
    system = mna(net, "in", ["far"])
    grounded = read_net(write(tmp_path, ZERO.replace("r2 a b 2k", "r2 a 0 2k").replace("cb b 0 5f\n", ""), "grounded.spice"))
    reference = mna(grounded, "in", ["far"])
    assert system.nodes == ["far"]
    np.testing.assert_array_equal(system.G, reference.G)
    np.testing.assert_array_equal(system.C, reference.C)
    assert [element.name for element in system.shorted] == ["cb"]
    assert system.capacitance == reference.capacitance
