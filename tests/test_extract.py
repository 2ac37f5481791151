# Magic extraction tests

from pathlib import Path

import pytest

from snorc import kit, ngspice
from snorc.extract import ExtractError, checks, extfile, magic, parasitics, spice, study

CELL = "sky130_fd_sc_hd__a2bb2o_1"
CASES = Path(__file__).parent / "cases" / "extract"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("extract")
    path = magic.extract_cell(CELL, out_dir=root / "extracted", work_dir=root / "work")
    print(f"extracted {path}")
    return path, root / "work" / CELL


def _written(path):
    return spice.read_netlist(path.read_text(), CELL, str(path))


def _kit_devices():
    _, lines = kit.kit_subckt(CELL)
    return [spice.parse_device(line, "kit netlist") for line in lines]


# a2bb2o_1 from the kit
def test_cell_passes_its_checks(extracted):
    path, run_root = extracted
    netlist = _written(path)
    kit_ports, _ = kit.kit_subckt(CELL)
    assert netlist.ports == kit_ports
    assert checks.check_devices(CELL, netlist.devices, _kit_devices()) == 12
    assert len(netlist.resistors) > 0

    # compare every signal net with the C-only run
    ext = extfile.read_ext(run_root / "rc" / f"{CELL}.ext")
    c_ext = extfile.read_ext(run_root / "c" / f"{CELL}.ext")
    c_text = (run_root / "c" / f"{CELL}.spice").read_text()
    c_only, _ = parasitics.fix_ground_capacitors(spice.read_netlist(c_text, CELL), c_ext)
    ours, theirs = parasitics.net_totals(netlist, ext.nets), parasitics.net_totals(c_only, c_ext.nets)
    nets = magic.signal_nets(ext)
    assert "X" in nets and "VPWR" not in nets
    for net in nets:
        print(f"{net}: R+C {ours[net] * 1e15:.4f} fF, C-only {theirs[net] * 1e15:.4f} fF")
        assert abs(ours[net] - theirs[net]) <= checks.band_limit(theirs[net])
    checks.check_band(CELL, ours, theirs, nets)


def test_header_names_generator(extracted):
    path, _ = extracted
    header = [line for line in path.read_text().splitlines() if line.startswith("*")]
    assert "* generator: snorc extract" in header
    assert any(line.startswith("* magic 8.3.") for line in header)
    assert not list(path.parent.glob(".*.tmp"))


def test_netlist_counts_coupling_once(extracted):
    path, run_root = extracted
    raw = spice.read_netlist((run_root / "rc" / f"{CELL}.spice").read_text(), CELL)
    ext = extfile.read_ext(run_root / "rc" / f"{CELL}.ext")
    total_raw = sum(capacitor.value for capacitor in raw.capacitors)
    total_ours = sum(capacitor.value for capacitor in _written(path).capacitors)
    expected = sum(ext.ground[net] for net in ext.nets if net != ext.substrate) + sum(value for *_, value in ext.couplings)
    print(f"all capacitors: Magic {total_raw * 1e15:.3f} fF, snorc {total_ours * 1e15:.3f} fF, .ext {expected * 1e15:.3f} fF")
    assert total_ours == pytest.approx(expected, rel=1e-4)
    assert total_raw > 1.5 * total_ours


def test_every_net_is_resolved_and_fets_take_layout_resistance(extracted):
    print("every net of a2bb2o_1 gets a resistor network, so every source and drain has nrd=0 nrs=0")
    path, work = extracted
    written = _written(path)
    ext = extfile.read_ext(work / "rc" / f"{CELL}.ext")
    resistive = {parasitics.net_of(node, set(ext.nets)) for resistor in written.resistors for node in (resistor.a, resistor.b)}
    print(f"nets with resistors: {len(resistive)} of {len(ext.nets)}")
    assert resistive == set(ext.nets)
    assert len(written.devices) == 12
    for device in written.devices:
        assert device.params.get("nrd") == "0" and device.params.get("nrs") == "0", device.name
    assert any("nrd=0 or nrs=0" in line for line in path.read_text().splitlines() if line.startswith("*"))


def test_terminal_outside_a_network_keeps_the_models_default():
    device = spice.parse_device("X0 a.t0 b c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    written = parasitics.layout_resistance([device], {"a.t0"})[0]
    assert written.params["nrd"] == "0" and "nrs" not in written.params


# device check
def test_device_check_fails_on_changed_width(extracted):
    path, _ = extracted
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("X") and " w=1 " in line)
    changed = text.replace(line, line.replace(" w=1 ", " w=1.01 "))
    with pytest.raises(ExtractError, match="no match in the kit netlist"):
        checks.check_devices(CELL, spice.read_netlist(changed, CELL).devices, _kit_devices())


def test_device_check_fails_on_removed_device(extracted):
    path, _ = extracted
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("X"))
    shorter = text.replace(line + "\n", "")
    with pytest.raises(ExtractError, match="11 devices extracted, 12 in the kit netlist"):
        checks.check_devices(CELL, spice.read_netlist(shorter, CELL).devices, _kit_devices())


def test_device_check_takes_units():
    kit_line = spice.parse_device("X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u")
    ours = spice.parse_device("X7 a.t0 b c d sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15")
    assert checks.check_devices("cell", [ours], [kit_line]) == 1
    longer = spice.parse_device("X7 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.1500002")
    with pytest.raises(ExtractError, match="X7"):
        checks.check_devices("cell", [longer], [kit_line])


# source and drain resistance
def test_layout_resistance_zeroes_fets_only():
    nfet = spice.parse_device("X0 a.t0 b VGND.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15")
    pfet = spice.parse_device("X1 a.t1 b c VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=1 l=0.15")
    diode = spice.parse_device("D0 VNB a.t2 sky130_fd_pr__diode_pw2nd_05v5 area=0.4 pj=2.6")
    written = parasitics.layout_resistance([nfet, pfet, diode], {"a.t0", "VGND.t1", "a.t1", "a.t2"})
    assert written[0].params["nrd"] == "0" and written[0].params["nrs"] == "0"
    assert written[1].params["nrd"] == "0" and "nrs" not in written[1].params
    assert written[1].params["w"] == "1" and written[1].params["ad"] == "0.1"
    assert written[2].params == {"area": "0.4", "pj": "2.6"}
    assert "nrd" not in nfet.params, "the devices passed in are left as they were"


def test_layout_resistance_fails_on_given_nrd_or_nrs():
    for given in ("nrd=0.33", "nrs=0.33"):
        device = spice.parse_device(f"X0 a b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {given}")
        with pytest.raises(ExtractError, match="X0 already has nrd or nrs"):
            parasitics.layout_resistance([device], {"a", "VGND"})


def test_study_copy_takes_models_default():
    device = spice.parse_device("X0 a b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nrd=0 nrs=0")
    netlist = spice.Netlist("cell", ["a", "b"], [device])
    copy = study.models_default_resistance(netlist)
    assert copy.devices[0].params == {"w": "0.42", "l": "0.15"}
    assert device.params["nrd"] == "0"


# written order
def test_parasitics_written_in_one_order():
    resistors = [spice.Element("R0", "A", "A.n0", 100.0), spice.Element("R1", "A.n0", "A.t0", 50.0),
                 spice.Element("R2", "A", "A.n0", 20.0)]
    capacitors = [spice.Element("C0", "A", "VSUB", 2e-18), spice.Element("C1", "A", "VSUB", 1e-18),
                  spice.Element("C2", "A.t0", "B", 3e-18)]
    texts = set()
    for order in (slice(None), slice(None, None, -1)):
        netlist = spice.Netlist("cell", ["A", "B", "VSUB"], [], resistors[order], capacitors[order])
        texts.add(spice.format_netlist(netlist, ["cell"]))
    assert len(texts) == 1
    text = texts.pop()
    print(text)
    assert "R0 A A.n0 20\nR1 A A.n0 100\nR2 A.n0 A.t0 50\n" in text
    assert "C0 A VSUB 0.001f\nC1 A VSUB 0.002f\nC2 A.t0 B 0.003f\n" in text


# capacitance band
def test_band_edges():
    reference = {"A": 1e-15}
    inside = {"A": 1e-15 * (1 + checks.BAND * 0.999)}
    outside = {"A": 1e-15 * (1 + checks.BAND * 1.001)}
    below = {"A": 1e-15 * (1 - checks.BAND * 1.001)}
    net, share, _ = checks.check_band("cell", inside, reference, ["A"])
    assert net == "A" and share == pytest.approx(checks.BAND * 0.999)
    for totals in (outside, below):
        with pytest.raises(ExtractError, match="net A"):
            checks.check_band("cell", totals, reference, ["A"])


def test_band_names_worst_in_both_orders():
    reference = {"A": 1e-15, "B": 1e-15}
    for small, large in (("A", "B"), ("B", "A")):
        totals = {small: 1.1e-15, large: 1.3e-15}
        with pytest.raises(ExtractError, match=f"net {large} .*2 nets out of band"):
            checks.check_band("cell", totals, reference, ["A", "B"])


def test_band_floor_on_tiny_net():
    reference = {"A": 1e-18}
    checks.check_band("cell", {"A": 1e-18 + 0.9 * checks.BAND_FLOOR}, reference, ["A"])
    with pytest.raises(ExtractError):
        checks.check_band("cell", {"A": 1e-18 + 1.1 * checks.BAND_FLOOR}, reference, ["A"])


def test_band_fails_on_missing_net():
    with pytest.raises(ExtractError, match="net B is missing"):
        checks.check_band("cell", {"A": 1e-15}, {"A": 1e-15, "B": 1e-15}, ["A", "B"])


# ports
def test_reorder_takes_kit_order():
    assert checks.reorder_ports("cell", ["X", "A", "VGND"], ["A", "VGND", "X"]) == ["A", "VGND", "X"]


def test_reorder_fails_on_missing_port():
    with pytest.raises(ExtractError, match="port B of the kit netlist is missing"):
        checks.reorder_ports("cell", ["A", "X"], ["A", "B", "X"])
    with pytest.raises(ExtractError, match="extracted port B is not in the kit netlist"):
        checks.reorder_ports("cell", ["A", "B", "X"], ["A", "X"])


# failures of the run
def test_unknown_cell_fails_with_one_line(tmp_path):
    with pytest.raises(ExtractError) as error:
        magic.extract_cell("sky130_fd_sc_hd__nosuchcell_1", tmp_path / "out", tmp_path / "work")
    assert "sky130_fd_sc_hd__nosuchcell_1" in str(error.value) and "\n" not in str(error.value)
    assert not (tmp_path / "out").exists()


def test_missing_magic_fails_with_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError) as error:
        magic.extract_cell(CELL, tmp_path / "out", tmp_path / "work")
    message = str(error.value)
    assert CELL in message and "magic: not found on PATH" in message and "\n" not in message
    assert not (tmp_path / "out").exists()


def test_magic_without_layout_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(ExtractError, match="did not read the kit layout"):
        magic.run_magic("snorc_li_wire", "c.tcl", tmp_path / "run", layout_dir=tmp_path / "empty")


def test_magic_script_error_fails(tmp_path, monkeypatch):
    scripts = tmp_path / "scripts"
    scripts.mkdir()
    (scripts / "c.tcl").write_text("no_such_command\n" + (magic.SCRIPTS / "c.tcl").read_text())
    monkeypatch.setattr(magic, "SCRIPTS", scripts)
    with pytest.raises(ExtractError, match='invalid command name "no_such_command"'):
        magic.run_magic("snorc_li_wire", "c.tcl", tmp_path / "run", layout_dir=CASES)


def test_run_folder_with_other_files_is_kept(tmp_path):
    (tmp_path / "notes.txt").write_text("kept")
    with pytest.raises(ExtractError, match="not a Magic run folder"):
        magic.run_magic("snorc_li_wire", "c.tcl", tmp_path, layout_dir=CASES)
    assert (tmp_path / "notes.txt").read_text() == "kept"


# double count on a handwritten case
def _case():
    ext = extfile.read_ext(CASES / "snorc_double_count.ext")
    rnodes = extfile.read_res_ext(CASES / "snorc_double_count.res.ext")
    netlist = spice.read_netlist((CASES / "snorc_double_count.spice").read_text(), "snorc_double_count")
    return ext, rnodes, netlist


def test_double_count_is_in_magic_files():
    ext, rnodes, netlist = _case()
    nets = set(ext.nets)
    ground, _ = parasitics.split_capacitors(netlist, nets, ext.substrate)
    on_subnodes = sum(value for name, value in rnodes if parasitics.net_of(name, nets) == "A")
    assert on_subnodes == pytest.approx(6.4e-18)
    assert ground["A"] == pytest.approx(ext.ground["A"] + on_subnodes)


def test_double_count_fix_by_hand():
    ext, _, netlist = _case()
    fixed, scales = parasitics.fix_ground_capacitors(netlist, ext)
    values = {capacitor.name: capacitor.value for capacitor in fixed.capacitors}

    # A: 10 aF of substrate over 11.4 + 2 + 3 aF written
    assert scales["A"] == pytest.approx(10 / 16.4)
    assert values["C2"] == pytest.approx(6.951220e-18, rel=1e-6)
    assert values["C4"] == pytest.approx(1.219512e-18, rel=1e-6)
    assert values["C5"] == pytest.approx(1.829268e-18, rel=1e-6)
    assert values["C3"] == pytest.approx(4e-18)
    assert values["C0"] == pytest.approx(6e-18)

    # restore the capacitors under 1 aF
    assert values["C1"] == pytest.approx(0.4e-18)
    original = {capacitor.name for capacitor in netlist.capacitors}
    added = [capacitor for capacitor in fixed.capacitors if capacitor.name not in original]
    assert [(capacitor.a, capacitor.b) for capacitor in added] == [("C", "VSUB")]
    assert added[0].value == pytest.approx(0.3e-18)

    totals = parasitics.net_totals(fixed, ext.nets)
    assert totals["A"] == pytest.approx(16.4e-18)
    assert totals["b_5_5#"] == pytest.approx(10e-18)
    assert totals["C"] == pytest.approx(0.7e-18)
    assert parasitics.net_totals(netlist, ext.nets)["A"] == pytest.approx(22.4e-18)
    assert [resistor.value for resistor in fixed.resistors] == [100, 50]


def test_missing_coupling_fails():
    ext, _, netlist = _case()
    netlist.capacitors = [capacitor for capacitor in netlist.capacitors if capacitor.name != "C0"]
    with pytest.raises(ExtractError, match="coupling A to b_5_5#: 0 capacitors"):
        parasitics.fix_ground_capacitors(netlist, ext)


def test_negative_capacitor_fails():
    ext, _, netlist = _case()
    for capacitor in netlist.capacitors:
        if capacitor.name == "C4":
            capacitor.value = -2e-18
    with pytest.raises(ExtractError, match="C4 from A.t0 to VSUB is negative"):
        parasitics.fix_ground_capacitors(netlist, ext)


def _killed_case():
    """The handwritten case after extresist replaced b_5_5# by two subnodes and ext2spice dropped its coupling."""
    ext = extfile.read_ext(CASES / "snorc_double_count.ext")
    rnodes = extfile.read_res_ext(CASES / "snorc_double_count.res.ext") + [("b_5_5.n0", 4e-18), ("b_5_5.t0", 2e-18)]
    text = (CASES / "snorc_double_count.spice").read_text()
    text = text.replace("C0 A b_5_5# 0.006f\n", "").replace("X0 b_5_5# ", "X0 b_5_5.t0 ")
    text = text.replace("C3 b_5_5# VSUB 0.004f $ **FLOATING", "C3 b_5_5.n0 VSUB 0.004f\nC6 b_5_5.t0 VSUB 0.002f\nR2 b_5_5.n0 b_5_5.t0 20")
    return ext, rnodes, spice.read_netlist(text, "snorc_double_count")


def test_dropped_coupling_is_restored_by_hand():
    print("A to b_5_5# (6 aF) comes back between A and the largest rnode of b_5_5#, b's ground scales to 4 aF")
    ext, rnodes, netlist = _killed_case()
    restored = parasitics.restore_dropped_couplings(netlist, ext, rnodes)
    added = [capacitor for capacitor in restored.capacitors if capacitor not in netlist.capacitors]
    assert [(capacitor.a, capacitor.b) for capacitor in added] == [("A", "b_5_5.n0")]
    assert added[0].value == pytest.approx(6e-18)

    fixed, scales = parasitics.fix_ground_capacitors(restored, ext)
    assert scales["b_5_5#"] == pytest.approx(4 / 6)
    totals = parasitics.net_totals(fixed, ext.nets)
    assert totals["b_5_5#"] == pytest.approx(10e-18)
    assert totals["A"] == pytest.approx(16.4e-18)


def test_dropped_coupling_between_kept_nodes_fails():
    ext, rnodes, netlist = _case()
    netlist.capacitors = [capacitor for capacitor in netlist.capacitors if capacitor.name != "C0"]
    with pytest.raises(ExtractError, match="both nets kept their nodes"):
        parasitics.restore_dropped_couplings(netlist, ext, rnodes)


def test_killed_net_without_rnode_fails():
    ext, _, netlist = _killed_case()
    with pytest.raises(ExtractError, match="no node to carry"):
        parasitics.restore_dropped_couplings(netlist, ext, [])


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(ExtractError, match="missing"):
        extfile.read_ext(tmp_path / "none.ext")
    garbled = tmp_path / "garbled.ext"
    garbled.write_text((CASES / "snorc_double_count.ext").read_text().replace('cap "A" "C" 0.4', 'cap "A" "C" x'))
    with pytest.raises(ExtractError, match="garbled line"):
        extfile.read_ext(garbled)
    text = (CASES / "snorc_double_count.spice").read_text()
    with pytest.raises(ExtractError, match="unexpected line"):
        spice.read_netlist(text.replace("R1 A.n0", "L1 A.n0"), "snorc_double_count")
    with pytest.raises(ExtractError, match="no .ends"):
        spice.read_netlist(text.replace(".ends", ""), "snorc_double_count")


# hand check of the coefficients
def test_wire_capacitance_by_hand(tmp_path):
    # 400 by 40 internal units of 0.005 um, and the tech's 36.99 aF/um2 and 40.70 aF/um for local interconnect
    netlist = magic.run_magic("snorc_li_wire", "c.tcl", tmp_path / "run", layout_dir=CASES)
    ext = extfile.read_ext(netlist.parent / "snorc_li_wire.ext")
    area, perimeter = 2.0 * 0.2, 2 * (2.0 + 0.2)
    by_hand = (area * 36.99 + perimeter * 40.70) * 1e-18
    print(f"wire: Magic {ext.ground['A'] * 1e18:.3f} aF, by hand {by_hand * 1e18:.3f} aF")
    assert ext.ground["A"] == pytest.approx(by_hand, rel=1e-5)


# resistors against extresist's list
def _resistor_case():
    netlist = spice.read_netlist((CASES / "snorc_double_count.spice").read_text(), "snorc_double_count")
    ext = extfile.read_ext(CASES / "snorc_double_count.ext")
    resistors = extfile.read_res_resistors(CASES / "snorc_double_count.res.ext")
    return netlist, resistors, set(ext.nets)


def test_resistors_match_extresist():
    netlist, resistors, nets = _resistor_case()
    assert checks.check_resistors(netlist, resistors + [("A", "A", 16.7)], nets) == 2


def test_scaled_resistor_fails():
    print("a resistor written ten times too large, or just past the tolerance, is refused")
    netlist, resistors, nets = _resistor_case()
    for scale in (10.0, 1.0 + 1.1e-3):
        netlist.resistors[1].value = 50 * scale
        with pytest.raises(ExtractError, match="A.n0 to A.t0 is"):
            checks.check_resistors(netlist, resistors, nets)
    netlist.resistors[1].value = 50 * (1.0 + 0.9e-3)
    assert checks.check_resistors(netlist, resistors, nets) == 2


def test_missing_resistor_fails():
    netlist, resistors, nets = _resistor_case()
    netlist.resistors = netlist.resistors[:1]
    with pytest.raises(ExtractError, match="0 written, 1 in the .res.ext file"):
        checks.check_resistors(netlist, resistors, nets)


def test_garbled_resist_line_fails(tmp_path):
    path = tmp_path / "cell.res.ext"
    path.write_text((CASES / "snorc_double_count.res.ext").read_text() + 'resist "A" "A.n0"\n')
    with pytest.raises(ExtractError, match="garbled line"):
        extfile.read_res_resistors(path)


# every extracted netlist simulates
SPEC_CELLS = ["a2bb2o_1", "mux2i_4", "fa_2", "ebufn_8", "sdfxtp_1"]

# gates over stepped diffusion, counted on the kit's GDS at review
STEPPED = {"a2bb2o_1": 2, "mux2i_4": 0, "fa_2": 13, "ebufn_8": 8, "sdfxtp_1": 4}


@pytest.mark.parametrize("name", SPEC_CELLS)
def test_extracted_netlist_runs_in_ngspice(name, tmp_path):
    print(f"{name}: extract, then one operating point with the tt models")
    cell = kit.full_cell_name(name)
    path = magic.extract_cell(cell, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    ports, _ = kit.kit_subckt(cell)
    supplies = {"VPWR": "1.8", "VPB": "1.8", "VGND": "0", "VNB": "0"}
    lines = [f"* {cell} operating point", kit.model_header("tt"), f".include {path}", ngspice.OPTIONS]
    lines += [f"v{port.lower()} {port} 0 {supplies[port]}" if port in supplies else f"r{port.lower()} {port} 0 1meg" for port in ports]
    lines += [f"xdut {' '.join(ports)} {cell}", ".control", "op", "let supply = i(vvpwr)", 'echo "REC op supply=$&supply"', ".endc", ".end"]
    output = ngspice.run("\n".join(lines) + "\n", tmp_path / "run", "op")
    records = ngspice.parse_records(output)
    assert ngspice.check_records(records, ["op"], ["supply"]) == []

    # every transistor carries its stress parameters, and the header says so
    netlist = spice.read_netlist(path.read_text(), cell, str(path))
    for device in netlist.devices:
        assert {"sa", "sb", "sd"} <= set(device.params), device.name
        assert float(device.params["sa"]) > 0 and float(device.params["sb"]) > 0
    stepped = [line for line in path.read_text().splitlines() if line.startswith("* gates over stepped diffusion:")]
    print(f"{name}: {len(netlist.devices)} transistors with sa, sb and sd; {stepped[0][2:]}")
    assert stepped and stepped[0].endswith(f": {STEPPED[name]} of {len(netlist.devices)}")
