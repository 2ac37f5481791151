# Three-state enable and disable measurements

import math
from pathlib import Path

import pytest

from snorc import kit
from snorc.char import function, measure, threestate
from snorc.char.measure import MeasureError

from conftest import three_state_conditions

CASES = Path(__file__).resolve().parent / "cases" / "threestate"
# the ideal buffer's enable switch
DRIVE_OHMS = 1e3
LOAD = 0.1e-12
SLEW = 0.01e-9


def conditions(cell):
    return three_state_conditions(CASES / f"{cell}.spice", [SLEW], [LOAD], held=(("TE_B", 0),))


def cases():
    driven = function.Driven("A", "TE_B")
    return function.three_state_cases(driven, "TE_B", "Z", ["A", "TE_B"])


def test_cases_of_an_active_low_enable():
    found = cases()
    print("cases:", [(case.label, case.level, case.rise_enables) for case in found])
    assert [case.label for case in found] == ["TE_B-Z-0", "TE_B-Z-1"]
    assert [case.level for case in found] == [0, 1]
    assert not any(case.rise_enables for case in found)
    assert threestate.edges(found[0]) == ((1, True, False), (2, False, True))


@pytest.mark.parametrize("share", [0.3, 0.05])
def test_disable_and_enable_on_the_ideal_switch(tmp_path, share):
    # a disabled node leaves its held level by share after -R C ln(1 - share) through the pull, on both rails,
    # and an enabled node crosses 50% after ln(2) R C through the driver
    leaving = -threestate.PULL_OHMS * LOAD * math.log(1 - share)
    closing = math.log(2) * DRIVE_OHMS * LOAD
    key = "point"
    for case in cases():
        results = threestate.sweep("ideal_ebuf", case, conditions("ideal_ebuf"), tmp_path / case.label, [(key, SLEW, LOAD)], share=share)
        disable, enable = results[key].delay
        print(f"{case.label} share {share}: disable {disable * 1e12:.2f} ps against {leaving * 1e12:.2f} ps, "
              f"enable {enable * 1e12:.2f} ps against {closing * 1e12:.2f} ps")
        assert disable == pytest.approx(leaving, rel=0.01)
        assert enable == pytest.approx(closing, rel=0.01)
        assert results[key].transition[0] == 0.0


def test_a_driver_that_never_lets_go_fails(tmp_path):
    case = cases()[1]
    with pytest.raises(MeasureError) as error:
        threestate.edge_sweep("stuck_ebuf", case, conditions("stuck_ebuf"), tmp_path, [("point", SLEW, LOAD)], enables=False)
    text = str(error.value)
    print("stuck driver:", text)
    assert "\n" not in text
    assert "never leaves its held level" in text and "point" in text


@pytest.mark.parametrize("share", [0.0, 1.0, -0.1, 1.5, float("nan"), "0.1", None])
def test_a_share_outside_0_to_1_fails(tmp_path, share):
    with pytest.raises(MeasureError) as error:
        threestate.sweep("ideal_ebuf", cases()[0], conditions("ideal_ebuf"), tmp_path, [("point", SLEW, LOAD)], share=share)
    print(f"share {share!r}:", error.value)
    assert "share" in str(error.value)


@pytest.mark.parametrize("pull", [0.0, -1.0, float("inf")])
def test_a_pull_of_no_resistance_fails(pull):
    with pytest.raises(MeasureError):
        threestate.check_pull(pull)


@pytest.mark.parametrize("level", [0, 1])
def test_held_level_just_inside_and_just_past_the_slew_threshold(level):
    vdd = kit.corner("tt").vdd
    case = cases()[level]
    towards = 1 if level == 0 else -1
    for share, fails in ((0.199, False), (0.201, True)):
        record = {"vheld1": level * vdd + towards * share * vdd}
        print(f"level {level}, held {share:.3f} of the swing off the rail:", "fails" if fails else "holds")
        if fails:
            with pytest.raises(MeasureError) as error:
                threestate.check_held(record, 1, case, conditions("ideal_ebuf"), "test")
            assert "\n" not in str(error.value)
        else:
            threestate.check_held(record, 1, case, conditions("ideal_ebuf"), "test")


def test_an_enable_that_does_not_settle_is_run_again():
    vdd = kit.corner("tt").vdd
    case = cases()[1]
    record = {"vend2": vdd * (1 - 0.003), "thi2": 2e-10, "tlo2": 1e-10, "tout2": 1.5e-10, "tin2": 1e-11}
    assert threestate.enable_figures(record, 2, case, conditions("ideal_ebuf"), "test") is None
    record["vend2"] = vdd * (1 - 0.001)
    delay, transition = threestate.enable_figures(record, 2, case, conditions("ideal_ebuf"), "test")
    print(f"settled enable: {delay * 1e12:.1f} ps, {transition * 1e12:.1f} ps")
    assert delay == pytest.approx(1.4e-10) and transition == pytest.approx(1e-10)


def test_three_state_templates_leave_the_other_cells_records_valid(tmp_path, monkeypatch):
    from snorc.char import runs

    plain = measure.Conditions(**{**vars(conditions("ideal_ebuf")), "held": ()})
    before = runs.fingerprint(plain), runs.fingerprint(conditions("ideal_ebuf"), True)

    # the same templates with a three-state one changed
    decks = tmp_path / "decks"
    decks.mkdir()
    for path in measure.DECKS.glob("*.sp"):
        (decks / path.name).write_text(path.read_text())
    (decks / "disable.sp").write_text((decks / "disable.sp").read_text() + "* changed\n")
    monkeypatch.setattr(measure, "DECKS", decks)
    after = runs.fingerprint(plain), runs.fingerprint(conditions("ideal_ebuf"), True)
    print(f"without three-state outputs {before[0]} then {after[0]}, with them {before[1]} then {after[1]}")
    assert before[0] == after[0] and before[1] != after[1]

    # an empty held and no flop are left out of the digest, as records made before the fields existed were
    # digested, and so are the flop's templates and the second opinion's
    import hashlib

    digest = hashlib.sha256(Path(plain.netlist).read_bytes())
    for path in sorted(decks.glob("*.sp")):
        if path.name not in measure.THREE_STATE_DECKS + measure.SECOND_OPINION_DECKS and not measure.flop_deck(path.name):
            digest.update(path.read_bytes())
    settings = {key: value for key, value in vars(plain).items() if key not in ("netlist", "held", "flop")}
    digest.update(repr(sorted((key, repr(value)) for key, value in settings.items())).encode())
    assert runs.fingerprint(plain) == digest.hexdigest()[:16]
    assert runs.fingerprint(plain) != runs.fingerprint(measure.Conditions(**{**vars(plain), "held": (("TE_B", 0),)}))


def test_a_stalled_transient_runs_again_with_a_longer_window(tmp_path, monkeypatch):
    from snorc import ngspice

    case = cases()[1]
    stall = 'doAnalyses: TRAN:  Timestep too small; time = 1.65e-09, timestep = 3.90625e-24: trouble with node "vnb#branch"'
    full = "REC point tin1=1e-10 vheld1=1.8 tleave1=2e-10 vend1=0.5 q1=2e-14 epwr1=-1e-13 epb1=0\nWIN point t1=5e-11 stop=1e-09"
    short = "REC point tin1= vheld1= tleave1= vend1= q1=0 epwr1=0 epb1=0\nWIN point t1=5e-11 stop=1e-09"
    outputs = iter([short + "\n" + stall, full])
    names = []

    def fake_run(deck, run_dir, name, stalls=False):
        names.append(name)
        assert stalls
        return next(outputs)

    monkeypatch.setattr(ngspice, "run", fake_run)
    found = threestate.edge_sweep("ideal_ebuf", case, conditions("ideal_ebuf"), tmp_path, [("point", SLEW, LOAD)], enables=False)
    print("decks:", names, "disable delay", found["point"][0][0])
    assert names == ["TE_B-Z-1-disable", "TE_B-Z-1-disable-again"]
    assert found["point"][0][0] == pytest.approx(1e-10)

    # a stall in every window fails with one line that says so
    monkeypatch.setattr(ngspice, "run", lambda deck, run_dir, name, stalls=False: short + "\n" + stall)
    with pytest.raises(MeasureError, match="stalls on a timestep too small") as error:
        threestate.edge_sweep("ideal_ebuf", case, conditions("ideal_ebuf"), tmp_path, [("point", SLEW, LOAD)], enables=False)
    assert "\n" not in str(error.value)


def test_a_stall_is_fatal_unless_the_caller_runs_points_again(tmp_path, monkeypatch):
    import subprocess

    from snorc import ngspice

    text = 'REC point a=1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-24: trouble with node "z"\n'
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **options: subprocess.CompletedProcess(arguments, 0, text, ""))
    assert "REC point" in ngspice.run("* deck\n.end\n", tmp_path / "one", stalls=True)
    with pytest.raises(ngspice.NgspiceError, match="Timestep too small"):
        ngspice.run("* deck\n.end\n", tmp_path / "two")
    print("a stall passes with stalls=True and fails without")


@pytest.mark.parametrize(
    "content",
    [{}, {"rise": 0.017}, {"rise": 0.017, "fall": "0.016"}, {"rise": 0.017, "fall": float("nan")}, {"rise": -0.017, "fall": 0.016},
     {"rise": 0.017, "fall": 0.0}],
)
def test_a_missing_or_garbled_off_capacitance_record_fails(content):
    from snorc.char import library, runs

    with pytest.raises(library.CharacteriseError, match="no rise and fall capacitance"):
        runs._off_capacitance(content, "ebufn_8 Z-off")
    print(f"{content}: refused")


def test_an_off_capacitance_record_is_read():
    from snorc.char import runs

    assert runs._off_capacitance({"rise": 0.017156, "fall": 0.016879, "seconds": 2.6}, "ebufn_8 Z-off") == (0.017156, 0.016879)
