import importlib.util
from pathlib import Path

import pytest

from snorc import kit
from snorc.extract import ExtractError, extfile, stress
from snorc.extract.spice import Device

CASES = Path(__file__).parent / "cases" / "stress"
UNIT = 0.005


def load_maker():
    spec = importlib.util.spec_from_file_location("make_stress", CASES / "make_stress.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cases_gds(tmp_path_factory):
    path = load_maker().write(tmp_path_factory.mktemp("stress") / "stress_cases.gds")
    print(f"stress: wrote {path}")
    return path


@pytest.fixture(scope="module")
def kit_gds():
    return kit.kit_gds()


def gates_by_corner(gates):
    return {(round(gate.box[0], 3), round(gate.box[1], 3)): gate for gate in gates}


def ext_device(x, y, gate, width, model="sky130_fd_pr__nfet_01v8", terminals=("s", "d"), line=1):
    return extfile.ExtDevice(model, x, y, 0.15, width, "VNB", gate, list(terminals), line)


def test_lone_pair_and_turned_gates(cases_gds):
    gates = gates_by_corner(stress.read_gates(cases_gds, "stress_cases"))
    print(f"stress: {len(gates)} gates in the test layout")
    assert len(gates) == 5
    expected = {
        (0.265, 0.0): (0.265, 0.265),
        (2.265, 0.0): (0.265, 0.695),
        (2.695, 0.0): (0.695, 0.265),
        (9.0, 0.3): (0.3, 0.55),
    }
    for corner, (sa, sb) in expected.items():
        gate = gates[corner]
        print(f"stress: gate at {corner}: sa {gate.sa:.4f} sb {gate.sb:.4f}, expected {sa} {sb}")
        assert gate.sa == pytest.approx(sa, abs=0.001)
        assert gate.sb == pytest.approx(sb, abs=0.001)
    assert gates[(9.0, 0.3)].along_x is False
    assert gates[(9.0, 0.3)].width == pytest.approx(0.5, abs=0.001)


def test_stepped_gate_combined_by_width(cases_gds):
    gate = gates_by_corner(stress.read_gates(cases_gds, "stress_cases"))[(5.265, 0.0)]

    # 0.42 of 0.65 um sees 2.0 um, the rest 0.25 um, combined in 1/(S + L/2)
    inverse = (0.42 / 0.65) / (2.0 + 0.075) + (0.23 / 0.65) / (0.25 + 0.075)
    expected = 1 / inverse - 0.075
    print(f"stress: stepped gate sb {gate.sb:.4f}, by hand {expected:.4f}, slices {gate.slices}")
    assert len(gate.slices) == 2
    assert gate.sa == pytest.approx(0.265, abs=0.001)
    assert gate.sb == pytest.approx(expected, abs=0.001)


def test_fingers_get_their_spacing(cases_gds):
    gates = stress.read_gates(cases_gds, "stress_cases")
    corners = sorted(gates_by_corner(gates))
    print(f"stress: gate corners {corners}")

    # the pair as two fingers of one transistor, then as two transistors
    for pair_gates, expected in ((("A", "A"), 0.28), (("A", "B"), 0.0)):
        names = {(2.265, 0.0): pair_gates[0], (2.695, 0.0): pair_gates[1]}
        devices = []
        for x, y in corners:
            gate = gates_by_corner(gates)[(x, y)]
            devices.append(ext_device(x, y, names.get((x, y), f"G{x}"), gate.width))
        stresses = stress.stress_of_devices(gates, devices, UNIT)
        pair = [stresses[index] for index, device in enumerate(devices) if (round(device.x, 3), round(device.y, 3)) in names]
        print(f"stress: pair gates {pair_gates}: sd {[round(item.sd, 4) for item in pair]}, expected {expected}")
        assert [item.sd for item in pair] == pytest.approx([expected, expected], abs=0.001)
        lone = stresses[corners.index((0.265, 0.0))]
        assert lone.sd == 0.0


def test_combine_by_hand():
    print("stress: combine one slice, two equal slices and two unequal slices in both orders")
    assert stress.combine([(0.42, 0.265)], 0.15) == pytest.approx(0.265)
    assert stress.combine([(0.2, 0.5), (0.3, 0.5)], 0.15) == pytest.approx(0.5)
    first = stress.combine([(0.42, 2.915), (0.23, 0.25)], 0.15)
    second = stress.combine([(0.23, 0.25), (0.42, 2.915)], 0.15)
    assert first == pytest.approx(second)
    assert 0.25 < first < 2.915
    with pytest.raises(ExtractError):
        stress.combine([(0.0, 0.5)], 0.15)


# Kit devices worked by hand from the drawn coordinates (um) of the kit's GDS
def test_kit_devices_by_hand(kit_gds):
    gates = gates_by_corner(stress.read_gates(kit_gds, "sky130_fd_sc_hd__a2bb2o_1"))

    # A1_N nfet, gate 0.98 to 1.13, diffusion 0.135 to 3.46 below y 0.655, through the output gate
    gate = gates[(0.98, 0.235)]
    print(f"stress: a2bb2o_1 A1_N nfet sa {gate.sa:.4f} sb {gate.sb:.4f}")
    assert gate.sa == pytest.approx(0.98 - 0.135, abs=0.001)
    assert gate.sb == pytest.approx(3.46 - 1.13, abs=0.001)

    # output nfet, gate 0.395 to 0.545 over y 0.235 to 0.885, diffusion right edge 3.46 up to y 0.655 and 0.795 above
    gate = gates[(0.395, 0.235)]
    by_hand = 1 / ((0.42 / 0.65) / (3.46 - 0.545 + 0.075) + (0.23 / 0.65) / (0.795 - 0.545 + 0.075)) - 0.075
    print(f"stress: a2bb2o_1 output nfet sa {gate.sa:.4f} sb {gate.sb:.4f}, by hand {by_hand:.4f}")
    assert gate.sa == pytest.approx(0.395 - 0.135, abs=0.001)
    assert gate.sb == pytest.approx(by_hand, abs=0.001)


def test_kit_lone_and_shared_devices(kit_gds):
    # inv_1's nfet is alone in its diffusion and contacted on both sides, as the schematic's sa = sb = 0.265 um
    gate = gates_by_corner(stress.read_gates(kit_gds, "sky130_fd_sc_hd__inv_1"))[(0.6, 0.235)]
    print(f"stress: inv_1 nfet sa {gate.sa:.4f} sb {gate.sb:.4f}, schematic 0.265")
    assert gate.sa == pytest.approx(0.265, abs=0.01)
    assert gate.sb == pytest.approx(0.265, abs=0.01)

    # nand2_1's B nfet shares its diffusion with A's, so its SA is the pitch
    gate = gates_by_corner(stress.read_gates(kit_gds, "sky130_fd_sc_hd__nand2_1"))[(0.835, 0.235)]
    print(f"stress: nand2_1 B nfet sa {gate.sa:.4f}, pitch 0.68")
    assert gate.sa == pytest.approx(0.68, abs=0.001)


# Failures, each one line
def one_line(error):
    message = str(error.value)
    print(f"stress: fails with: {message}")
    assert "\n" not in message
    return message


def test_gate_without_device(cases_gds):
    gates = stress.read_gates(cases_gds, "stress_cases")
    devices = [ext_device(gate.box[0], gate.box[1], f"G{index}", gate.width) for index, gate in enumerate(gates)][1:]
    with pytest.raises(ExtractError) as error:
        stress.stress_of_devices(gates, devices, UNIT)
    assert "has no device" in one_line(error)


def test_device_without_gate(cases_gds):
    gates = stress.read_gates(cases_gds, "stress_cases")
    devices = [ext_device(gate.box[0], gate.box[1], f"G{index}", gate.width) for index, gate in enumerate(gates)]
    devices.append(ext_device(1.5, 0.0, "X", 0.42, line=9))
    with pytest.raises(ExtractError) as error:
        stress.stress_of_devices(gates, devices, UNIT)
    assert "has no gate" in one_line(error)


def test_width_differs_from_gate(cases_gds):
    gates = stress.read_gates(cases_gds, "stress_cases")
    devices = [ext_device(gate.box[0], gate.box[1], f"G{index}", gate.width) for index, gate in enumerate(gates)]
    devices[0].width += 0.005
    with pytest.raises(ExtractError) as error:
        stress.stress_of_devices(gates, devices, UNIT)
    assert "has W" in one_line(error)


def test_missing_gds(tmp_path):
    with pytest.raises(ExtractError) as error:
        stress.read_gates(tmp_path / "none.gds", "stress_cases")
    assert "missing" in one_line(error)


def test_garbled_gds_and_missing_cell(tmp_path, cases_gds):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(ExtractError) as error:
        stress.read_gates(garbled, "stress_cases")
    one_line(error)
    with pytest.raises(ExtractError) as error:
        stress.read_gates(cases_gds, "nokit_cell")
    assert "not in" in one_line(error)


def test_garbled_ext(tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text("scale 1000 1 500000\ndevice msubckt sky130_fd_pr__nfet_01v8 79 47 80 48 l=30 w=84 \"VNB\" \"A\n")
    with pytest.raises(ExtractError) as error:
        extfile.read_ext_devices(ext, extfile.ext_unit(ext))
    assert "cell.ext:2" in one_line(error)
    ext.write_text("device msubckt sky130_fd_pr__nfet_01v8 79 47 80 48 l=30 w=84 \"VNB\" \"A\" 60 0 \"X\" 84 \"Y\" 84\n")
    with pytest.raises(ExtractError) as error:
        extfile.ext_unit(ext)
    assert "no scale line" in one_line(error)


def test_ext_device_line():
    print("stress: a .ext device line of a2bb2o_1 read in 0.005 um units")
    line = 'device msubckt sky130_fd_pr__nfet_01v8 196 47 197 48 l=30 w=84 "VNB" "A1_N" 60 0 "VGND" 84 4804,217 "a_226_47#" 84 2268,138'
    tokens = extfile._parse_device_line(line, UNIT)
    assert (tokens.x, tokens.y, tokens.width, tokens.length) == pytest.approx((0.98, 0.235, 0.42, 0.15))
    assert (tokens.bulk, tokens.gate, tokens.terminals) == ("VNB", "A1_N", ["VGND", "a_226_47#"])


def netlist_device(name, drain, gate, source, width=0.42):
    return Device(name, [drain, gate, source, "VNB.t0"], "sky130_fd_pr__nfet_01v8", {"w": str(width), "l": "0.15"})


def test_match_fingers_by_subnodes():
    ext = [
        ext_device(1.0, 0.0, "G", 0.42, terminals=("Y", "VGND#")),
        ext_device(2.0, 0.0, "G", 0.42, terminals=("VGND#", "Y")),
    ]
    res = [
        ext_device(1.0, 0.0, "G.t1", None, terminals=("Y.t1", "VGND.t1")),
        ext_device(2.0, 0.0, "G.t2", None, terminals=("VGND.t2", "Y.t2")),
    ]
    for order in ([0, 1], [1, 0]):
        netlist = [netlist_device("X0", "Y.t2", "G.t2", "VGND.t2"), netlist_device("X1", "VGND.t1", "G.t1", "Y.t1")]
        netlist = [netlist[index] for index in order]
        matches = stress.match_netlist(netlist, ext, res)
        print(f"stress: fingers matched {matches}")
        assert matches == {"X0": 1, "X1": 0}

    # without extresist's subnodes the two fingers cannot be told apart
    with pytest.raises(ExtractError) as error:
        stress.match_netlist([netlist_device("X0", "Y.t2", "G.t2", "VGND.t2")], ext, [])
    assert "matches 2 devices" in one_line(error)


def test_netlist_device_already_stressed(kit_gds, tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text("scale 1000 1 500000\n")
    device = netlist_device("X0", "Y", "A", "VGND")
    device.params["sa"] = "0.265"
    with pytest.raises(ExtractError) as error:
        stress.add_stress([device], kit_gds, "sky130_fd_sc_hd__inv_1", ext)
    one_line(error)


# Transistors beside a resistor
INVERTER_EXT = """scale 1000 1 500000
device msubckt sky130_fd_pr__nfet_01v8 {nfet_x} 47 {nfet_x1} 48 l=30 w=130 "VNB" "A" 60 0 "VGND" 130 6760,364 "Y" 130 6760,364
device msubckt sky130_fd_pr__pfet_01v8_hvt 120 297 121 298 l=30 w=200 "VPB" "A" 60 0 "VPWR" 200 10400,504 "Y" 200 10400,504
device rsubckt {resistor} 21 232 22 233 l=9 w=96 "None" "a_21_232#" 0 0 "VPWR" 96 27072,756 "HI" 96 20256,614
"""


def inverter_with_resistor(tmp_path, nfet_x=120, resistor="sky130_fd_pr__res_generic_po"):
    """inv_1's two transistors at their gates in the kit's GDS, and conb_1's resistor at a place without a gate."""
    ext = tmp_path / "cell.ext"
    ext.write_text(INVERTER_EXT.format(nfet_x=nfet_x, nfet_x1=nfet_x + 1, resistor=resistor))
    netlist = [
        Device("X0", ["Y", "A", "VGND", "VNB"], "sky130_fd_pr__nfet_01v8", {"w": "0.65", "l": "0.15"}),
        Device("X1", ["Y", "A", "VPWR", "VPB"], "sky130_fd_pr__pfet_01v8_hvt", {"w": "1", "l": "0.15"}),
        Device("X2", ["VPWR", "HI"], resistor, {"w": "0.48", "l": "0.045"}),
    ]
    return ext, netlist


def test_transistors_take_stress_and_the_resistor_none(kit_gds, tmp_path):
    ext, netlist = inverter_with_resistor(tmp_path)
    stresses = stress.add_stress(netlist, kit_gds, "sky130_fd_sc_hd__inv_1", ext)
    for device in netlist:
        print(f"stress: {device.name} {device.model} {device.params}")
    assert sorted(stresses) == ["X0", "X1"]
    for device in netlist[:2]:
        assert float(device.params["sa"]) == pytest.approx(0.26, abs=0.001)
        assert float(device.params["sb"]) == pytest.approx(0.26, abs=0.001)
        assert device.params["sd"] == "0"
    assert netlist[2].params == {"w": "0.48", "l": "0.045"}


def test_transistor_without_gate_beside_a_resistor_fails(kit_gds, tmp_path):
    ext, netlist = inverter_with_resistor(tmp_path, nfet_x=160)
    with pytest.raises(ExtractError) as error:
        stress.add_stress(netlist, kit_gds, "sky130_fd_sc_hd__inv_1", ext)
    assert "sky130_fd_pr__nfet_01v8 gate A at (0.800, 0.235) um (line 2) has no gate" in one_line(error)


def test_device_neither_transistor_nor_known_resistor_fails(kit_gds, tmp_path):
    ext, netlist = inverter_with_resistor(tmp_path, resistor="sky130_fd_pr__res_xhigh_po_0p35")
    with pytest.raises(ExtractError) as error:
        stress.add_stress(netlist, kit_gds, "sky130_fd_sc_hd__inv_1", ext)
    assert f"({ext}:4) is neither a transistor nor a known resistor" in one_line(error)

    # the same device in the netlist alone
    ext, netlist = inverter_with_resistor(tmp_path)
    netlist[2].model = "sky130_fd_pr__cap_mim_m3_1"
    with pytest.raises(ExtractError) as error:
        stress.add_stress(netlist, kit_gds, "sky130_fd_sc_hd__inv_1", ext)
    assert "netlist device X2 (sky130_fd_pr__cap_mim_m3_1) is neither a transistor nor a known resistor" in one_line(error)
