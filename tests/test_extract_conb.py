# Tie cell extraction

import pytest

from snorc import kit, ngspice
from snorc.extract import ExtractError, checks, magic, spice
from snorc.extract.spice import node_net

CELL = "sky130_fd_sc_hd__conb_1"
RESISTOR = "sky130_fd_pr__res_generic_po"

# poly sheet resistance (ohm/square) and drawn-to-electrical width change (um) of the kit's tt models
POLY_SHEET = 48.2
POLY_DW = -0.056


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("conb")
    path = magic.extract_cell(CELL, out_dir=root / "extracted", work_dir=root / "work")
    print(f"conb: extracted {path}")
    return path, spice.read_netlist(path.read_text(), CELL, str(path))


def _kit_devices():
    _, lines = kit.kit_subckt(CELL)
    return [spice.parse_device(line, "kit netlist") for line in lines]


def test_resistors_are_written_as_magic_gives_them(extracted):
    path, netlist = extracted
    for device in netlist.devices:
        print(f"conb: {device.name} {' '.join(device.nodes)} {device.model} {device.params}")
    assert [device.model for device in netlist.devices] == [RESISTOR, RESISTOR]
    assert all(sorted(device.params) == ["l", "w"] for device in netlist.devices)
    ends = sorted(tuple(sorted(node_net(node) for node in device.nodes)) for device in netlist.devices)
    assert ends == [("HI", "VPWR"), ("LO", "VGND")]
    assert netlist.ports == kit.kit_subckt(CELL)[0]

    # count and sizes against the kit, which gives w and l for each resistor
    assert checks.check_devices(CELL, netlist.devices, _kit_devices()) == 2
    header = [line for line in path.read_text().splitlines() if line.startswith("* resistors:")]
    print(f"conb: {header[0][2:]}")
    assert header == [f"* resistors: 2 ({RESISTOR}) as Magic writes them, without sa, sb and sd"]


def test_resistor_length_at_the_size_tolerance(extracted):
    _, netlist = extracted
    first, second = netlist.devices

    # 0.9e-6 of the length passes and 2e-6 fails, against a tolerance of 1e-6
    for length, passes in (("0.04500004", True), ("0.04500009", False)):
        changed = spice.Device(first.name, first.nodes, first.model, {**first.params, "l": length})
        print(f"conb: {first.name} with l={length}")
        if passes:
            assert checks.check_devices(CELL, [changed, second], _kit_devices()) == 2
            continue
        with pytest.raises(ExtractError) as error:
            checks.check_devices(CELL, [changed, second], _kit_devices())
        message = str(error.value)
        print(f"conb: fails with: {message}")
        assert "has no match in the kit netlist" in message and "\n" not in message


def test_rail_to_pin_resistance_by_hand(extracted, tmp_path):
    path, netlist = extracted

    # draw 1 uA from each pin at 27 C, where the models' temperature terms vanish
    ports = netlist.ports
    supplies = {"VPWR": "1.8", "VPB": "1.8", "VGND": "0", "VNB": "0"}
    lines = [f"* {CELL} pin resistance", kit.model_header("tt"), f".include {path}", ngspice.OPTIONS, ".temp 27"]
    lines += [f"v{port.lower()} {port} 0 {supplies[port]}" for port in supplies]
    lines += ["ihi HI 0 1u", "ilo 0 LO 1u", f"xdut {' '.join(ports)} {CELL}"]
    lines += [
        ".control", "op", "let rhi = (v(VPWR) - v(HI)) / 1u", "let rlo = (v(LO) - v(VGND)) / 1u",
        'echo "REC op rhi=$&rhi rlo=$&rlo"', ".endc", ".end",
    ]
    output = ngspice.run("\n".join(lines) + "\n", tmp_path / "run", "pins")
    records = ngspice.parse_records(output)
    assert ngspice.check_records(records, ["op"], ["rhi", "rlo"]) == []

    # the extracted wires in series with the kit's poly resistor, sheet * l / (w - dw)
    for pin, rail, name in (("HI", "VPWR", "rhi"), ("LO", "VGND", "rlo")):
        device = [device for device in netlist.devices if {node_net(node) for node in device.nodes} == {pin, rail}][0]
        poly = POLY_SHEET * float(device.params["l"]) / (float(device.params["w"]) + POLY_DW)
        wires = sum(resistor.value for resistor in netlist.resistors if node_net(resistor.a) in (pin, rail))
        by_hand = wires + poly
        print(f"conb: {rail} to {pin} {records['op'][name]:.4f} ohm, by hand {by_hand:.4f} ohm ({poly:.4f} of poly resistor)")
        assert records["op"][name] == pytest.approx(by_hand, rel=1e-4)
