# Constraint search in ngspice's control language

import re

import pytest

from snorc import ngspice
from snorc.char import flop
from snorc.char.flop import FlopError

VDD = 1.8
DEGRADE = 0.1
DELAY = 1e-10
TC = 1e-9
LOW, HIGH = -2e-9, 3e-9
# The reference probe lies past the window, so it captures for every threshold under test.
REFERENCE = 5e-9
SOURCE = "stub"
FINAL_WIDTH = flop.RESOLUTION * 1.001 + 1e-16


def window_entry(key="a", low=LOW, high=HIGH, reference=REFERENCE):
    return flop.Entry(key=key, related=1e-11, constrained=1e-11, rc=1.7e-11, rd=1.7e-11, tc=TC, settle=1e-9, stop=2e-9,
                      step=1e-11, low=low, high=high, reference=reference)


def stub_judge(captures, delay=f"{DELAY:g}", captured=1, before=()):
    """Judge lines of a stub probe: Q reaches the captured level where the expression captures holds."""
    if captured:
        level, reached = f"{VDD:g} * ({captures})", f"qlevel ge {flop.LEVEL_SHARE * VDD:.6g}"
    else:
        level, reached = f"{VDD:g} * (1 - ({captures}))", f"qlevel le {(1 - flop.LEVEL_SHARE) * VDD:.6g}"
    return [
        *before,
        f"let qlevel = {level}",
        f"let delay = {delay}",
        f"let pass = ({reached}) and (delay gt 0) and (delay le $limit)",
    ]


def setup_judge(threshold, captured=1):
    """Data edge v before the clock; Q captures where it lies at least threshold before."""
    return stub_judge(f"({TC:g} - tdata) ge {threshold:.9g}", captured=captured, before=[f"let tdata = {TC:g} - $x"])


def hold_judge(threshold, captured=1):
    """Data edge v after the clock; Q keeps its level where it changes at least threshold after."""
    return stub_judge(f"(tdata - {TC:g}) ge {threshold:.9g}", captured=captured, before=[f"let tdata = {TC:g} + $x"])


def search(run_dir, searches, name, start=0.0, floor=False):
    """Output of a stub deck that runs (entry, judge) searches in turn from start."""
    control = [f'set last = "{start:.9g}"']
    for item, judge in searches:
        control += flop.search_lines(item, judge, DEGRADE, floor=floor, run=[])
    deck = [
        "* flop search stub",
        ".param rc=0 rd=0 tc=0",
        "vin a 0 1",
        "rin a 0 1k",
        ".control",
        "op",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return ngspice.run("\n".join(deck), run_dir, name)


def judged(output, key="a", captured=1, floor=False):
    found = flop.read_search(output, SOURCE)
    return flop.judge_entry(key, found.get(key, {}), captured, VDD, DEGRADE, SOURCE, floor)


def probes_of(output, key="a"):
    probes = flop.read_search(output, SOURCE)[key]["probes"]
    return [(float(probes[step]["v"]), probes[step]["pass"] == "1") for step in sorted(probes)]


def assert_bisected(result, threshold, output, key="a"):
    print(f"  {result.probes} probes, value {result.value * 1e12:.4f} ps for a threshold of {threshold * 1e12:.4f} ps")
    assert threshold <= result.value <= threshold + FINAL_WIDTH
    assert (result.value, True) in probes_of(output, key)
    assert result.reference == pytest.approx(DELAY)
    assert not result.floor


def assert_one_line(error):
    text = str(error.value)
    print(f"  {text}")
    assert text and "\n" not in text


# bracketing and bisection


@pytest.mark.parametrize("threshold", [12.3457e-12, -7.65432e-12])
def test_first_step_brackets_the_threshold(run_dir, threshold):
    print(f"threshold {threshold * 1e12:g} ps, one step from the start at 0")
    output = search(run_dir, [(window_entry(), setup_judge(threshold))], "first")
    probes = probes_of(output)
    first_step = flop.FIRST_STEP if threshold > 0 else -flop.FIRST_STEP
    assert probes[:2] == [(0.0, threshold < 0), (first_step, threshold > 0)]
    assert_bisected(judged(output), threshold, output)


# window ends


@pytest.mark.parametrize("threshold", [-2.5e-9, 3.5e-9])
def test_window_whose_ends_agree_names_both_probes(run_dir, threshold):
    print(f"threshold {threshold * 1e9:g} ns, window {LOW * 1e9:g} to {HIGH * 1e9:g} ns")
    output = search(run_dir, [(window_entry(), setup_judge(threshold))], "agree")
    probes = flop.read_search(output, SOURCE)["a"]["probes"]
    before, end = probes[len(probes) - 2]["v"], probes[len(probes) - 1]["v"]
    assert float(end) == (LOW if threshold < LOW else HIGH)
    with pytest.raises(FlopError, match="no pass and fail within its window") as error:
        judged(output)
    assert_one_line(error)
    for value in (before, end):
        assert re.search(rf"={re.escape(value)}[\s)]", str(error.value)), f"the message does not name the probe at {value}"


@pytest.mark.parametrize("threshold, found", [
    (2.95e-9, True),
    (3.05e-9, False),
    (-1.95e-9, True),
    (-2.05e-9, False),
])
def test_widening_reaches_the_window_ends(run_dir, threshold, found):
    print(f"threshold {threshold * 1e9:g} ns: {'found' if found else 'missed'}")
    output = search(run_dir, [(window_entry(), setup_judge(threshold))], "widen")
    end_kind = flop.read_search(output, SOURCE)["a"]["end"][0]
    assert end_kind == ("RES" if found else "MISS")
    if found:
        assert_bisected(judged(output), threshold, output)
    else:
        with pytest.raises(FlopError, match="no pass and fail") as error:
            judged(output)
        assert_one_line(error)


# order of pass and fail


THRESHOLDS = [-1.23456789e-9, -45.6789e-12, 0.123457e-12, 12.3457e-12, 876.54321e-12]


@pytest.mark.parametrize("threshold", THRESHOLDS)
@pytest.mark.parametrize("kind, judge, captured", [
    ("setup", setup_judge, 1),
    ("hold", hold_judge, 0),
])
def test_larger_values_pass_for_setup_and_hold(run_dir, kind, judge, captured, threshold):
    print(f"{kind} stub capturing {captured}, threshold {threshold * 1e12:g} ps")
    output = search(run_dir, [(window_entry(), judge(threshold, captured))], kind)
    result = judged(output, captured=captured)
    assert_bisected(result, threshold, output)
    assert (result.value < 0) == (threshold < 0)
    passing = [v for v, passed in probes_of(output) if passed]
    failing = [v for v, passed in probes_of(output) if not passed]
    assert min(passing) >= threshold > max(failing)


# the 10% criterion


@pytest.mark.parametrize("captured, level", [(1, VDD), (0, 0.0)])
def test_push_out_of_ten_percent_is_the_limit(captured, level):
    print(f"capture {captured}: 9.9% passes, 10.1% fails")
    assert flop.probe_passes(DELAY * 1.099, level, DELAY, captured, VDD, DEGRADE)
    assert not flop.probe_passes(DELAY * 1.101, level, DELAY, captured, VDD, DEGRADE)
    assert not flop.probe_passes(DELAY, VDD - level, DELAY, captured, VDD, DEGRADE)


@pytest.mark.parametrize("captured", [1, 0])
def test_search_finds_where_push_out_crosses_ten_percent(run_dir, captured):
    # Q always reaches its level, and the delay grows 0.5 ps for each ps the data edge moves past the knee.
    knee = 123.4567e-12
    crossing = knee - DEGRADE * DELAY / 0.5
    push = f"({knee:.9g} - $x) * ($x lt {knee:.9g})"
    judge = stub_judge("1", delay=f"{DELAY:g} + 0.5 * {push}", captured=captured)
    print(f"capture {captured}: push-out reaches 10% at {crossing * 1e12:g} ps")
    output = search(run_dir, [(window_entry(), judge)], "push")
    assert_bisected(judged(output, captured=captured), crossing, output)


# garbled records


@pytest.fixture(scope="module")
def clean_output(tmp_path_factory):
    output = search(tmp_path_factory.mktemp("clean"), [(window_entry(), setup_judge(123.4567e-12))], "clean")
    assert judged(output).probes > 4
    return output


def _lines(output, kind, key=None):
    return [line for line in output.splitlines() if line.split()[:1] == [kind] and (key is None or line.split()[1] == key)]


def _replace_field(line, name, value):
    return " ".join(f"{name}={value}" if part.startswith(name + "=") else part for part in line.split())


def _flip_pass(line):
    return _replace_field(line, "pass", "0" if "pass=1" in line.split() else "1")


EDITS = {
    "REC with a non-number": (lambda text, rec: text.replace(rec, _replace_field(rec, "delay", "x1")), "step 3 delay"),
    "missing step": (lambda text, rec: text.replace(rec + "\n", ""), "are not steps 0 to"),
    "missing REF": (lambda text, rec: text.replace(_lines(text, "REF")[0], ""), "no reference record"),
    "missing RES": (lambda text, rec: text.replace(_lines(text, "RES")[0], ""), "no result line"),
    "two RES": (lambda text, rec: text.replace(_lines(text, "RES")[0], _lines(text, "RES")[0] + "\n" + _lines(text, "RES")[0]),
                "two end lines"),
    "two records of a step": (lambda text, rec: text.replace(rec, rec + "\n" + rec), "two records of entry a step 3"),
    "REC without a step": (lambda text, rec: text.replace(rec, rec.replace("a_3", "a3")), "not keyed by entry and step"),
    "field without a value": (lambda text, rec: text.replace(rec, rec + " stray"), "garbled line"),
    "pass against the criterion": (lambda text, rec: text.replace(rec, _flip_pass(rec)), "step 3 at .* is recorded as"),
    "fail above a pass": (lambda text, rec: text.replace(rec, _flip_pass(_replace_field(rec, "qlevel", "0"))), "fails at 140 ps above one"),
}


@pytest.mark.parametrize("edit", list(EDITS))
def test_garbled_record_fails_in_one_line(clean_output, edit):
    change, message = EDITS[edit]
    record = _lines(clean_output, "REC", "a_3")[0]
    text = change(clean_output, record)
    assert text != clean_output
    print(f"{edit}:")
    with pytest.raises(FlopError, match=message) as error:
        judged(text)
    assert_one_line(error)


def test_record_of_an_unknown_entry_is_kept_apart(clean_output):
    # read_search keeps every key it reads, and constraint_sweep rejects the keys it did not ask for
    stray = _replace_field(_lines(clean_output, "REC", "a_3")[0], "v", "1e-10").replace("a_3", "b_0")
    found = flop.read_search(clean_output + stray + "\n", SOURCE)
    print(f"entries read: {sorted(found)}")
    assert sorted(found) == ["a", "b"]
    assert judged(clean_output + stray + "\n").probes == judged(clean_output).probes
    with pytest.raises(FlopError, match="entry b: no reference record") as error:
        flop.judge_entry("b", found["b"], 1, VDD, DEGRADE, SOURCE)
    assert_one_line(error)


# pulse floor


def test_floor_gives_the_passing_low_end(run_dir):
    low = 1.7e-11
    item = window_entry(low=low, high=low + HIGH)
    output = search(run_dir, [(item, setup_judge(-1e-9))], "floor", floor=True)
    result = judged(output, floor=True)
    print(f"low end {low * 1e12:g} ps passes: value {result.value * 1e12:g} ps after {result.probes} probes, floor {result.floor}")
    assert result.floor and result.value == pytest.approx(low, abs=1e-16)
    assert probes_of(output) == [(pytest.approx(low, abs=1e-16), True)]

    print("the same records judged as setup or hold")
    with pytest.raises(FlopError, match="floor result") as error:
        judged(output, floor=False)
    assert_one_line(error)

    threshold = 65.4321e-12
    output = search(run_dir, [(item, setup_judge(threshold))], "floor_inside", floor=True)
    print(f"low end fails, threshold {threshold * 1e12:g} ps")
    assert_bisected(judged(output, floor=True), threshold, output)


# neighbouring entries


def test_second_entry_starts_from_the_first(run_dir):
    # The kit's D setup fall_constraint moves from 202 ps to 403 ps between neighbouring entries, so the second
    # threshold is placed 300 ps from the first.
    first, second = 202.3456e-12, 502.4567e-12
    output = search(run_dir, [(window_entry("a"), setup_judge(first)), (window_entry("b"), setup_judge(second))], "neighbours")
    result_a, result_b = judged(output, "a"), judged(output, "b")
    start_b = probes_of(output, "b")[0][0]
    print(f"a ends at {result_a.value * 1e12:.4f} ps, b starts at {start_b * 1e12:.4f} ps")
    assert start_b == pytest.approx(result_a.value, abs=1e-16)
    assert_bisected(result_a, first, output, "a")
    assert_bisected(result_b, second, output, "b")
