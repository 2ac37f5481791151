# Bench of reduced nets against ngspice

import math

import pytest

from snorc.net.netlist import read_net
from snorc.reduce import bench
from snorc.reduce.bench import BenchError, judge, read_calls
from snorc.reduce.net import reduce_at
from snorc.reduce.order import SinkFigures, figures, gate_ratios
from snorc.reduce.playback import START_TIME, ngspice_net, play_back
from snorc.reduce.subckt import scaled, write_subckt
from conftest import CASES, zero_tree_text


def row(sink, victim, ratios):
    figure = SinkFigures(sink, victim, (1.0, 1.0))
    return ("hand.spice", "0_0", sink, victim, figure, figure, ratios)


def _python_and_ngspice(net, port, sinks, slew, loads, folder):
    """The order-4 model's own figures and ngspice's of the full net and the written model, at one slew."""
    system, _, model = reduce_at(net, port, sinks, loads, 4)
    path = write_subckt(folder.with_suffix(".sp"), scaled(model, net.swing), "model", port, system.sinks, ["test"])
    modes = system.modes()
    ramp = slew / 0.8
    horizon = ramp + 15 / modes.slowest_rate()
    python = figures(modes, system.sinks, system.victims, system.gains, ramp, net.swing, horizon)
    finals = {sink: gain * net.swing for sink, gain in zip(system.sinks, system.gains)}
    played = play_back(
        net.path, port, system.sinks, system.victims, finals, path, "model", [slew], loads, "0", net.swing,
        START_TIME + horizon, 0.05e-12, folder,
    )
    return system, python, played


def test_worst_in_both_orders():
    print("unequal delay ratios and glitch ratios pick the same worst whichever sink comes first")
    rows = [row("far1", False, (0.4, None, None)), row("far2", True, (None, 0.7, 0.2)), row("far3", False, (0.9, None, None))]
    for ordered in (rows, rows[::-1]):
        figures_found = judge(ordered, [1e-9, 3e-9])
        assert figures_found["delay_slew"][0] == 0.9 and figures_found["delay_slew"][1][2] == "far3"
        assert figures_found["glitch_height"][0] == 0.7
        assert figures_found["glitch_time"][0] == 0.2
        assert figures_found["dc_gain"][0] == 3e-9


def test_nothing_to_judge_fails():
    with pytest.raises(BenchError, match="glitch_height"):
        judge([row("far1", False, (0.4, None, None))], [1e-9])
    with pytest.raises(BenchError, match="DC gain"):
        judge([row("far2", True, (None, 0.1, 0.1)), row("far1", False, (0.4, None, None))], [])


def test_case_lists(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# cases\ntests/cases/bus7.spice --port in1 --out far1,far2 --tol 2ps\n\n")
    [(number, call)] = read_calls(good)
    assert number == 2 and call.port == "in1" and call.method == "dbtr"
    for text, named in (
        ("tests/cases/bus7.spice --port in1 --tol 2ps\n", "out"),
        ("tests/cases/bus7.spice --port in1 --out far1 --tol 2ps --loud\n", "--loud"),
        ("# nothing\n", "no case"),
    ):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(BenchError, match=named) as error:
            read_calls(bad)
        print(error.value)
    with pytest.raises(BenchError, match="missing"):
        read_calls(tmp_path / "none.txt")


def test_python_figures_against_ngspice(tmp_path):
    print("the order search's own figures against ngspice on the full nets (second simulation)")
    for name, port, sinks, slew, loads in (
        ("rc_tree_floating.spice", "in", ["out"], 35e-12, {"out": 2.5e-15}),
        ("bus7.spice", "in1", ["far1", "far2"], 35e-12, {"far1": 3e-15, "far2": 2e-15}),
    ):
        _, python, played = _python_and_ngspice(read_net(CASES / name), port, sinks, slew, loads, tmp_path / name)
        for ours, theirs in zip(python, played):
            print(f"  {name} {ours.sink}: python {ours.values}, ngspice {theirs.full}")
            if ours.victim:
                assert ours.values[0] == pytest.approx(theirs.full[0], abs=0.5e-3)
                assert ours.values[1] == pytest.approx(theirs.full[1], abs=0.1e-12)
            else:
                assert ours.values[0] == pytest.approx(theirs.full[0], abs=0.05e-12)
                assert ours.values[1] == pytest.approx(theirs.full[1], abs=0.1e-12)
            ratios = gate_ratios(SinkFigures(ours.sink, ours.victim, theirs.full), SinkFigures(ours.sink, ours.victim, theirs.model))
            print(f"  model at order 4: ratios {ratios}")


def test_zero_ohm_resistors_in_ngspice(tmp_path):
    print("the RC tree with 0 ohm chains, a loop of them and a pin at the port, against its own figures in ngspice")
    path = tmp_path / "rc_tree_zero.spice"
    path.write_text(zero_tree_text([("rp out_1 out 75\n", "rp out_1 out 75\nrz3 out out_1 0\nrzp in pin 0\n")]))
    written = ngspice_net(path, tmp_path / "written").read_text()
    print(written)
    assert "vzero_rz1 out_1 out_2 0" in written.splitlines()
    assert "rz3" not in written and "rp out_1 out 75.0" in written.splitlines()

    system, python, played = _python_and_ngspice(read_net(path), "in", ["out", "pin"], 35e-12, {"out": 2.5e-15}, tmp_path / "run")
    for ours, theirs in zip(python, played):
        print(f"  {ours.sink}: python {ours.values}, ngspice full {theirs.full}, model {theirs.model}")
        assert ours.values[0] == pytest.approx(theirs.full[0], abs=0.05e-12)
        assert ours.values[1] == pytest.approx(theirs.full[1], abs=0.1e-12)
    assert played[system.sinks.index("pin")].full[0] == pytest.approx(0.0, abs=0.05e-12)


def test_bench_prints_its_figures(tmp_path, capsys):
    capsys.readouterr()
    cases = tmp_path / "cases.txt"
    cases.write_text("tests/cases/rc_tree_floating.spice --port in --out out --tol 2ps\n"
                     "tests/cases/bus7.spice --port in1 --out far1,far2 --tol 2ps\n")
    assert bench.main([str(cases), "--run-dir", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr()
    print(printed.err)
    lines = printed.out.strip().splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(bench.FIGURES)
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["delay_slew"] <= 1 and values["glitch_height"] <= 1 and values["glitch_time"] <= 1
    assert values["dc_gain"] <= 1e-6


def test_refused_reduction_misses_every_gate(tmp_path, capsys):
    print("a tolerance no order meets leaves the case without a model, which scores inf on every gate")
    cases = tmp_path / "cases.txt"
    cases.write_text("tests/cases/bus7.spice --port in1 --out far1,far2 --tol 1e-15%\n")
    assert bench.main([str(cases), "--run-dir", str(tmp_path / "run")]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    print(values)
    assert list(values) == list(bench.FIGURES)
    assert all(math.isinf(value) for value in values.values())


def test_missing_net_fails(tmp_path, capsys):
    cases = tmp_path / "cases.txt"
    cases.write_text("tests/cases/nosuch.spice --port in --out out --tol 2ps\n")
    assert bench.main([str(cases), "--run-dir", str(tmp_path / "run")]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "nosuch.spice" in printed.err


def test_model_alone_in_a_deck(tmp_path):
    print("bus7's written model, alone in a deck with its source, against its own exact figures")
    from snorc import ngspice
    from snorc.reduce.statespace import Modes

    net = read_net(CASES / "bus7.spice")
    system, _, model = reduce_at(net, "in1", ["far1", "far2"], {}, 5)
    path = write_subckt(tmp_path / "model.sp", scaled(model, net.swing), "alone", "in1", system.sinks, ["test"])
    slew, start = 35e-12, START_TIME
    ramp = slew / 0.8
    stop = start + ramp + 15 / system.modes().slowest_rate()
    deck = "\n".join([
        "* written model alone",
        f".include {path}",
        f"vport in1 0 pwl(0 0 {start:.12g} 0 {start + ramp:.12g} {net.swing})",
        "xmodel in1 far1 far2 alone",
        ".control",
        f"tran 0.05p {stop:.12g} 0 0.05p",
        f"meas tran tin when v(in1)={net.swing / 2} rise=1",
        f"meas tran tout when v(far1)={net.swing / 2} rise=1",
        "meas tran peak max v(far2)",
        "meas tran tpeak max_at v(far2)",
        'echo "REC alone tin=$&tin tout=$&tout peak=$&peak tpeak=$&tpeak"',
        ".endc",
        ".end",
    ])
    records = ngspice.parse_records(ngspice.run(deck, tmp_path / "run", "alone"))
    assert ngspice.check_records(records, ["alone"], ("tin", "tout", "peak", "tpeak")) == []
    record = records["alone"]
    exact = figures(Modes.of(model), system.sinks, system.victims, system.gains, ramp, net.swing, stop)
    delay, height, when = record["tout"] - record["tin"], record["peak"], record["tpeak"] - record["tin"]
    print(f"  far1 delay {delay * 1e12:.3f} ps against {exact[0].values[0] * 1e12:.3f} ps")
    print(f"  far2 peak {height * 1e3:.2f} mV at {when * 1e12:.2f} ps against {exact[1].values[0] * 1e3:.2f} mV at {exact[1].values[1] * 1e12:.2f} ps")
    assert delay == pytest.approx(exact[0].values[0], abs=0.05e-12)
    assert height == pytest.approx(exact[1].values[0], abs=0.5e-3)
    assert when == pytest.approx(exact[1].values[1], abs=0.1e-12)


def test_case_without_swing_or_unseen_stimuli_fails(tmp_path, capsys):
    text = (CASES / "rc_tree_floating.spice").read_text()
    for name, changed, named in (
        ("noswing.spice", text.replace("*> swing 1.8\n", ""), "no port swing"),
        ("nounseen.spice", "\n".join(line for line in text.splitlines() if not line.startswith("*> unseen")) + "\n", "no unseen stimuli"),
    ):
        (tmp_path / name).write_text(changed)
        cases = tmp_path / "cases.txt"
        cases.write_text(f"{tmp_path / name} --port in --out out --tol 2ps\n")
        assert bench.main([str(cases), "--run-dir", str(tmp_path / "run")]) == 1
        error = capsys.readouterr().err
        print(error)
        assert named in error
