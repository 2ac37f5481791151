# C-only extraction with stress parameters

from collections import Counter
from types import SimpleNamespace

import pytest

from snorc import cli
from snorc.extract import ExtractError, magic, spice

CELL = "sky130_fd_sc_hd__a2bb2o_1"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = tmp_path_factory.mktemp("c_only")
    for folder, extra in (("rc", []), ("c", ["--capacitance-only"])):
        assert cli.main(["extract", CELL, "--out", str(root / folder), "--work", str(root / "work"), *extra]) == 0
        print(f"snorc extract {' '.join(extra)}: wrote {root / folder / f'{CELL}.spice'}")
    return {folder: root / folder / f"{CELL}.spice" for folder in ("rc", "c")}


def _devices(netlist):
    return Counter((device.model, device.params["w"], device.params["l"], device.params.get("sa"),
                    device.params.get("sb"), device.params.get("sd")) for device in netlist.devices)


def test_c_only_has_no_resistor_and_the_same_devices(written):
    rc = spice.read_netlist(written["rc"].read_text(), CELL, str(written["rc"]))
    c_only = spice.read_netlist(written["c"].read_text(), CELL, str(written["c"]))
    print(f"R+C: {len(rc.devices)} devices, {len(rc.resistors)} resistors; C-only: {len(c_only.devices)} devices, "
          f"{len(c_only.resistors)} resistors, {len(c_only.capacitors)} capacitors")
    assert rc.resistors and not c_only.resistors
    assert c_only.ports == rc.ports
    assert len(c_only.devices) == len(rc.devices) == 12
    assert _devices(c_only) == _devices(rc)
    assert all(device.params.get(key) for device in c_only.devices for key in ("sa", "sb", "sd"))

    # the models give nrd and nrs, as for the kit netlist
    assert not any(key in device.params for device in c_only.devices for key in ("nrd", "nrs"))
    header = [line for line in written["c"].read_text().splitlines() if line.startswith("*")]
    print("\n".join(header))
    assert header[0] == f"* {CELL}, extracted C only, with stress parameters"
    assert "* generator: snorc extract --capacitance-only" in header
    assert any("nrd and nrs are not written" in line for line in header)


def _pair(c_line, rc_line="X0 a_226_47.t2 A2_N.t1 VPWR.t3 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.11 as=0.04 w=0.42 l=0.15 nrd=0 nrs=0 sa=1.2 sb=0.26 sd=0"):
    rc = spice.Netlist(CELL, ["A2_N"], [spice.parse_device(rc_line)] if rc_line else [])
    c_only = spice.Netlist(CELL, ["A2_N"], [spice.parse_device(c_line)], [], [])
    return SimpleNamespace(fixed=rc, c_only=c_only)


def test_c_only_takes_the_stress_of_the_same_device():
    line = "X0 a_226_47# A2_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11 as=0.04 w=0.42 l=0.15"
    device = magic.c_only_with_stress(_pair(line)).devices[0]
    print(device)
    assert device.params == {"ad": "0.11", "as": "0.04", "w": "0.42", "l": "0.15", "sa": "1.2", "sb": "0.26", "sd": "0"}


@pytest.mark.parametrize("line, reason", [
    ("X0 a_226_47# A2_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11 as=0.04 w=0.5 l=0.15", "has w 0.5, the R.C device of that name 0.42"),
    ("X0 a_226_47# A2_N VGND VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11 as=0.04 w=0.42 l=0.15", "has nets a_226_47 A2_N VGND VPB"),
    ("X0 a_226_47# A2_N VPWR VPB sky130_fd_pr__nfet_01v8 ad=0.11 as=0.04 w=0.42 l=0.15", "has model sky130_fd_pr__nfet_01v8"),
    ("X0 a_226_47# A2_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11 w=0.42 l=0.15", "has as None"),
    ("X0 a_226_47# A2_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11 as=0.04 w=0.42 l=0.15 sa=1", "already has sa"),
    ("X7 a_226_47# A2_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11 as=0.04 w=0.42 l=0.15", "X7 is not in the R.C netlist"),
])
def test_a_device_unlike_the_r_c_netlist_fails(line, reason):
    with pytest.raises(ExtractError, match=reason) as error:
        magic.c_only_with_stress(_pair(line))
    print(error.value)
    assert "\n" not in str(error.value)


def test_a_missing_device_fails():
    line = "X0 a_226_47# A2_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11 as=0.04 w=0.42 l=0.15"
    with pytest.raises(ExtractError, match="C-only netlist has 1 devices, the R.C netlist 0") as error:
        magic.c_only_with_stress(_pair(line, rc_line=None))
    print(error.value)


def test_unknown_cell_fails_with_one_line(capsys, tmp_path):
    assert cli.main(["extract", "nosuch_1", "--capacitance-only", "--out", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    error = capsys.readouterr().err.strip()
    print(error)
    assert "nosuch_1" in error and "\n" not in error
    assert not list(tmp_path.glob("*.spice"))
