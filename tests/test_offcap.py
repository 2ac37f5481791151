# Off capacitance of a three-state pin

import os
import re
import subprocess

import numpy as np
import pytest

from snorc import kit, ngspice
from snorc.char import measure, offcap
from snorc.char.measure import MeasureError
from snorc.extract import magic

from conftest import three_state_conditions

CELL = "sky130_fd_sc_hd__ebufn_8"
CORNER = "tt_025C_1v80"
OFF = {"TE_B": 1}
SIDES = [{"A": 0}, {"A": 1}]
BOUND = 0.05
FREQUENCY = 1e6
BIASES = 13

# charges into the pin (C) and the window (s) of the made-up records
RISE_CHARGE = 2.9e-14
FALL_CHARGE = 3.1e-14
SPAN = 1e-9
VDD = 1.8


def _kit_conditions(netlist):
    """Conditions of ebufn_8 at tt from the kit's Liberty, its grid read from the A to Z tables."""
    kit_library = kit.read_kit_liberty(CORNER, [CELL])
    timings = kit_library.cells[CELL].get_group("pin", "Z").get_groups("timing")
    timing = next(group for group in timings if str(group["related_pin"]).strip('"') == "A")
    table = timing.get_groups("cell_rise")[0]
    return measure.Conditions(
        corner=kit_library.corner,
        netlist=netlist,
        ports=kit.kit_subckt(CELL)[0],
        slews=np.asarray(table.get_array("index_1")).ravel() * 1e-9,
        loads=np.asarray(table.get_array("index_2")).ravel() * 1e-12,
        ramp_factor=measure.ramp_factor(kit_library),
        input_threshold=kit_library.threshold("input_threshold_pct_rise") / 100,
        slew_low=kit_library.threshold("slew_lower_threshold_pct_rise") / 100,
        slew_high=kit_library.threshold("slew_upper_threshold_pct_rise") / 100,
        slew_derate=kit_library.threshold("slew_derate_from_library"),
        inputs=("A", "TE_B"),
        outputs=("Z",),
    )


def _plain_conditions():
    # the netlist is never read, because these tests replace ngspice
    return three_state_conditions("unread.spice", [10e-12], [1e-14])


def _record(**changes):
    # idc1 is read at 0 V, where the fall ends, and idc2 at vdd, where the rise ends
    record = {"q1": -RISE_CHARGE, "idc1": 3e-11, "q2": FALL_CHARGE, "idc2": -1.5e-11}
    record.update(changes)
    return record


def _text(fields):
    return "ngspice output\n" + "REC off " + " ".join(f"{name}={value}" for name, value in fields.items()) + "\n"


def _replace_ngspice(monkeypatch, texts):
    """Answer each ngspice run with the next text, and return the names of the runs."""
    calls = []

    def answer(deck, run_dir, name="deck"):
        assert deck.startswith(f"* snorc off capacitance: {CELL} Z with TE_B")
        calls.append(name)
        return texts[len(calls) - 1]

    monkeypatch.setattr(ngspice, "run", answer)
    return calls


@pytest.fixture(scope="module")
def ebufn_8(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ebufn_8")
    print(f"extracting {CELL}")
    netlist = magic.extract_cell(CELL, out_dir=folder / "extracted", work_dir=folder / "work")
    return _kit_conditions(netlist)


# the rule on made-up records
@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_driver_limit(direction, factor):
    charge = RISE_CHARGE if direction == "rise" else FALL_CHARGE
    limit = offcap.SETTLED_SHARE * charge / SPAN
    print(f"{direction}: DC current at {factor:g} of the limit {limit:.4g} A")
    if direction == "rise":
        record = _record(idc2=-factor * limit)
    else:
        record = _record(idc1=factor * limit)
    if factor > 1:
        with pytest.raises(MeasureError) as error:
            offcap.capacitances(record, SPAN, VDD, f"{CELL} Z with TE_B&!A")
        message = str(error.value)
        print(f"  {message}")
        assert "\n" not in message and f"TE_B&!A, {direction}:" in message and "DC current" in message
    else:
        rise, fall = offcap.capacitances(record, SPAN, VDD, "test")
        print(f"  rise {rise * 1e15:.4f} fF, fall {fall * 1e15:.4f} fF")
        assert rise == pytest.approx(RISE_CHARGE / VDD, rel=1e-12)
        assert fall == pytest.approx(FALL_CHARGE / VDD, rel=1e-12)


@pytest.mark.parametrize("name", ["q1", "q2"])
def test_charge_out_of_the_pin_fails(name):
    print(f"{name} of the wrong sign gives a negative capacitance")
    record = _record(**{name: -_record()[name]})
    with pytest.raises(MeasureError, match="not positive") as error:
        offcap.capacitances(record, SPAN, VDD, "test")
    assert "\n" not in str(error.value)


@pytest.mark.parametrize(
    "text, reason",
    [
        (_text(_record(idc1="abc")), "garbled value"),
        (_text({name: value for name, value in _record().items() if name != "idc2"}), "short record"),
        ("ngspice output\n", "no record"),
        (_text(_record()) + _text(_record()), "two records"),
    ],
    ids=["non-number", "missing-field", "no-record", "two-records"],
)
def test_garbled_record_fails(text, reason):
    print(f"record with {reason}")
    with pytest.raises(ngspice.NgspiceError, match=reason):
        offcap.read_record(text, "test")


def test_garbled_record_fails_the_measurement(tmp_path, monkeypatch):
    print("a non-number in the record stops the measurement")
    _replace_ngspice(monkeypatch, [_text(_record(q2="1.2.3"))])
    with pytest.raises(ngspice.NgspiceError, match="garbled value q2"):
        offcap.off_capacitance(CELL, "Z", OFF, SIDES, _plain_conditions(), tmp_path)


def test_missed_measure_runs_again_with_a_longer_window(tmp_path, monkeypatch):
    print("an empty field in the first window runs the side again with twice the window")
    conditions = _plain_conditions()
    calls = _replace_ngspice(monkeypatch, [_text(_record(q1="")), _text(_record()), _text(_record())])
    rise, fall = offcap.off_capacitance(CELL, "Z", OFF, [{"A": 0}], conditions, tmp_path)
    print(f"  runs {calls}, rise {rise * 1e3:.4f} fF, fall {fall * 1e3:.4f} fF")
    assert calls == ["off", "off-again"]
    assert rise == pytest.approx(RISE_CHARGE / VDD * 1e12, rel=1e-12)
    assert fall == pytest.approx(FALL_CHARGE / VDD * 1e12, rel=1e-12)


def test_missed_measure_in_every_window_fails(tmp_path, monkeypatch):
    print("an empty field in every window fails in one line")
    calls = _replace_ngspice(monkeypatch, [_text(_record(idc2=""))] * len(measure.STRETCHES))
    with pytest.raises(MeasureError, match="no full record") as error:
        offcap.off_capacitance(CELL, "Z", OFF, [{"A": 1}], _plain_conditions(), tmp_path)
    print(f"  {error.value}")
    assert calls == ["off", "off-again", "off-again4"] and "\n" not in str(error.value)


@pytest.mark.parametrize(
    "output, off_levels, sides, reason",
    [
        ("Z", OFF, [{}], "do not set each of A, TE_B"),
        ("Z", OFF, [{"A": 0, "TE_B": 1}], "do not set each of A, TE_B"),
        ("Z", OFF, [{"A": 0}, {"A": 2}], "do not set each of A, TE_B"),
        ("Z", OFF, [{"A": 0, "B": 1}], "do not set each of A, TE_B"),
        ("Z", {}, [{"A": 0, "TE_B": 1}], "no input level turns the driver off"),
        ("Z", OFF, [], "no side state"),
        ("Y", OFF, SIDES, "not a port"),
    ],
    ids=["side-without-A", "side-repeats-TE_B", "level-2", "unknown-input", "no-off-level", "no-side", "not-a-port"],
)
def test_bad_arguments_fail_in_one_line(tmp_path, monkeypatch, output, off_levels, sides, reason):
    print(f"{output} with off levels {off_levels} and sides {sides}")
    calls = _replace_ngspice(monkeypatch, [])
    with pytest.raises(MeasureError, match=reason) as error:
        offcap.off_capacitance(CELL, output, off_levels, sides, _plain_conditions(), tmp_path)
    print(f"  {error.value}")
    assert "\n" not in str(error.value) and not calls


# ebufn_8 in ngspice
def _ac_deck(conditions, biases):
    """Small-signal current of a 1 V source at Z over its DC bias, TE_B high, for A low and then high."""
    corner = conditions.corner
    vdd = corner.vdd
    lines = [
        f"* {CELL} Z admittance over bias with TE_B high, written by the test",
        kit.model_header(corner.name),
        f".include {conditions.netlist}",
        ".option klu method=gear reltol=1e-4",
        f".temp {corner.temp:g}",
        f"vpwr VPWR 0 {vdd:g}",
        f"vpb VPB 0 {vdd:g}",
        "vgnd VGND 0 0",
        "vnb VNB 0 0",
        f"vte TE_B 0 {vdd:g}",
        "va A 0 0",
        "vz Z 0 dc 0 ac 1",
        f"xdut {' '.join(conditions.ports)} {CELL}",
        ".control",
    ]
    for side, level in enumerate((0, 1)):
        lines.append(f"alter va dc = {level * vdd:g}")
        for index, bias in enumerate(biases):
            # the current into Z is -i(vz), so C is -Im(i(vz)) / (2 pi f) for a 1 V source
            lines += [
                f"alter vz dc = {bias:.6g}",
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"let cap = -imag(i(vz)) / (2 * pi * {FREQUENCY:g})",
                f'echo "CV {side} {index} $&cap"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ac_capacitance(conditions, folder):
    """C(V) (F) of each side at every bias, from the test's own AC deck."""
    biases = np.linspace(0.0, conditions.corner.vdd, BIASES)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    (folder / "ac.sp").write_text(_ac_deck(conditions, biases))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    found = re.findall(r"^CV (\d) (\d+) (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 2 * BIASES, (
        f"ngspice exited with {result.returncode} and gave {len(found)} of {2 * BIASES} readings "
        f"({result.stdout[-400:]}{result.stderr[-400:]})"
    )
    capacitance = np.zeros((2, BIASES))
    for side, index, value in found:
        capacitance[int(side), int(index)] = float(value)
    return biases, capacitance


def test_off_capacitance_agrees_with_ac_admittance(ebufn_8, tmp_path):
    vdd = ebufn_8.corner.vdd
    print(f"{CELL} Z at {CORNER} with TE_B high, transient ramps against the AC admittance over bias")
    rise, fall = offcap.off_capacitance(CELL, "Z", OFF, SIDES, ebufn_8, tmp_path / "snorc")
    transient = (rise + fall) / 2
    print(f"  snorc: rise {rise * 1e3:.3f} fF, fall {fall * 1e3:.3f} fF, mean {transient * 1e3:.3f} fF")

    # average C(V) over the swing for each side
    biases, capacitance = _ac_capacitance(ebufn_8, tmp_path / "ac")
    averages = [np.trapezoid(row, biases) / vdd * 1e12 for row in capacitance]
    for side, row, average in zip(SIDES, capacitance, averages):
        values = " ".join(f"{value * 1e15:.2f}" for value in row)
        print(f"  AC at {FREQUENCY / 1e6:g} MHz with {side}: C(V) {values} fF, average {average * 1e3:.3f} fF")
    admittance = float(np.mean(averages))
    error = transient / admittance - 1
    print(f"  AC mean {admittance * 1e3:.3f} fF, snorc {error:+.2%} from it (kit Liberty 9.75 fF, not compared)")
    assert rise > 0 and fall > 0
    assert abs(error) <= BOUND


def test_enabled_driver_fails_in_one_line(ebufn_8, tmp_path):
    print(f"{CELL} Z with TE_B low: the driver holds Z, so the measurement must fail")
    with pytest.raises(MeasureError) as error:
        offcap.off_capacitance(CELL, "Z", {"TE_B": 0}, [{"A": 0}], ebufn_8, tmp_path)
    message = str(error.value)
    print(f"  {message}")
    assert "\n" not in message
    assert message.startswith(f"{CELL} Z with !TE_B&!A, rise:")
    assert re.search(r"DC current of -?[0-9.e+-]+ A", message)
