# Command-line refusals

import argparse
import os
import re
import subprocess
from pathlib import Path

import pytest

from snorc import cli

ROOT = Path(__file__).resolve().parent.parent


def _one_line_error(capsys, argv, code=1):
    assert cli.main(argv) == code
    error = capsys.readouterr().err.strip()
    print(error)
    assert error and "\n" not in error
    return error


def test_wrong_corner_fails(capsys, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("a2bb2o_1\n")
    error = _one_line_error(capsys, ["lib", "--cells", str(cells), "--corner", "tt_125C_9v99"])
    assert "corner tt_125C_9v99" in error


def test_unknown_kit_fails(capsys, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("a2bb2o_1\n")
    error = _one_line_error(capsys, ["lib", "--cells", str(cells), "--corner", "tt", "--kit", "nokit"])
    assert "kit nokit" in error
    error = _one_line_error(capsys, ["extract", "a2bb2o_1", "--kit", "nokit"])
    assert "kit nokit" in error


def test_missing_cell_fails(capsys, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("nosuchcell_1\n")
    error = _one_line_error(capsys, ["lib", "--cells", str(cells), "--corner", "tt", "--netlists", str(tmp_path)])
    assert "nosuchcell_1" in error


def test_missing_netlist_fails(capsys, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("a2bb2o_1\n")
    error = _one_line_error(capsys, ["lib", "--cells", str(cells), "--corner", "tt", "--netlists", str(tmp_path)])
    assert "snorc extract" in error


def test_missing_cell_list_fails(capsys, tmp_path):
    error = _one_line_error(capsys, ["lib", "--cells", str(tmp_path / "none.txt"), "--corner", "tt"])
    assert "none.txt" in error


def test_garbled_cell_name_fails(capsys, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("a2bb2o_1; rm\n")
    _one_line_error(capsys, ["lib", "--cells", str(cells), "--corner", "tt"])


@pytest.mark.parametrize("command", ["sdf", "plot"])
def test_unbuilt_commands_refuse(capsys, command):
    error = _one_line_error(capsys, [command, "anything"], code=2)
    assert "not built yet" in error


def test_reduce_writes_a_model(capsys, tmp_path):
    print("the README's call on the RC tree writes a model whose header names the method and the order")
    model = tmp_path / "tree.sp"
    net = "tests/cases/rc_tree_floating.spice"
    assert cli.main(["reduce", net, "--port", "in", "--out", "out", "--tol", "2ps", "--model", str(model)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "measured H-infinity error" in printed and "Elmore" in printed
    text = model.read_text()
    assert ".subckt rc_tree_floating_dbtr" in text
    assert "draws no current" in text
    assert f"snorc reduce {net} --port in --out out --tol 2ps --model {model}" in text


@pytest.mark.parametrize(
    "arguments, named",
    [
        (["tests/cases/nosuch.spice", "--port", "in", "--out", "out", "--tol", "2ps"], "nosuch.spice"),
        (["tests/cases/rc_tree_floating.spice", "--port", "nosuch", "--out", "out", "--tol", "2ps"], "nosuch"),
        (["tests/cases/rc_tree_floating.spice", "--port", "in", "--out", "nosuch", "--tol", "2ps"], "nosuch"),
        (["tests/cases/rc_tree_floating.spice", "--port", "in", "--out", "out", "--tol", "2 parsecs"], "2 parsecs"),
        (["tests/cases/rc_tree_floating.spice", "--port", "in", "--out", "out", "--tol", "2ps", "--load", "out=x"], "out=x"),
    ],
)
def test_reduce_refusals(capsys, tmp_path, arguments, named):
    error = _one_line_error(capsys, ["reduce", *arguments, "--model", str(tmp_path / "model.sp")])
    assert named in error
    assert not (tmp_path / "model.sp").exists()


def test_cells_snorc_cannot_characterise_yet_fail_with_one_line(capsys, tmp_path):
    print("dlxtp_1 (a latch) is refused with one line, not a crash")
    netlists = tmp_path / "extracted"
    assert cli.main(["extract", "dlxtp_1", "--out", str(netlists), "--work", str(tmp_path / "work")]) == 0
    capsys.readouterr()
    cells = tmp_path / "dlxtp_1.txt"
    cells.write_text("dlxtp_1\n")
    error = _one_line_error(capsys, ["lib", "--cells", str(cells), "--corner", "tt", "--netlists", str(netlists)])
    assert "one ff group and no latch" in error


def test_cell_area_from_the_lef():
    print("a2bb2o_1 is 3.68 um by 2.72 um in the kit's LEF")
    from snorc import kit

    assert kit.kit_area("sky130_fd_sc_hd__a2bb2o_1") == pytest.approx(3.68 * 2.72)
    with pytest.raises(kit.KitError, match="no SIZE"):
        kit.kit_area("sky130_fd_sc_hd__nosuchcell_1")


def test_reduce_needs_a_swing(capsys, tmp_path):
    net = tmp_path / "noswing.spice"
    net.write_text(open("tests/cases/rc_tree_floating.spice").read().replace("*> swing 1.8\n", ""))
    error = _one_line_error(capsys, ["reduce", str(net), "--port", "in", "--out", "out", "--tol", "2ps",
                                     "--model", str(tmp_path / "model.sp")])
    assert "no port swing" in error


def _tree_with(tmp_path, old, new):
    text = open("tests/cases/rc_tree_floating.spice").read()
    assert old in text
    net = tmp_path / "tree.spice"
    net.write_text(text.replace(old, new))
    return str(net)


def test_reduce_counts_zero_elements(capsys, tmp_path):
    print("two 0 F capacitors, two 0 ohm resistors and one resistor across them are counted in the report and the model")
    net = _tree_with(tmp_path, "r7 n6 out 1.2k\n",
                     "r7 n6 out_1 1.2k\nrz1 out_1 out_2 0\nrz2 out_2 out 0\ncz1 out_2 0 0\ncz2 out 0 0f\nrp out out_1 75\n")
    model = tmp_path / "tree.sp"
    assert cli.main(["reduce", net, "--port", "in", "--out", "out", "--tol", "2ps", "--load", "out=2f",
                     "--model", str(model)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    line = "2 capacitors of 0 F dropped, 2 resistors of 0 ohm with their nodes joined, 1 element between joined nodes dropped (rp)"
    assert line in printed.splitlines()
    assert f"* {line}" in model.read_text().splitlines()
    assert "| out | driven |" in printed


@pytest.mark.parametrize(
    "old, new, named",
    [
        ("c7 out 0 20f\n", "c7 out 0 -20f\n", "line 42: value of c7 is -20f, which is negative"),
        ("r7 n6 out 1.2k\n", "r7 n6 out -1e-30\n", "line 41: value of r7 is -1e-30, which is negative"),
        ("r7 n6 out 1.2k\n", "r7 n6 out 1.2k\nrz out 0 0\n", "sink out is joined to ground by resistors of 0 ohm"),
    ],
)
def test_reduce_refuses_negative_and_grounded(capsys, tmp_path, old, new, named):
    net = _tree_with(tmp_path, old, new)
    error = _one_line_error(capsys, ["reduce", net, "--port", "in", "--out", "out", "--tol", "2ps",
                                     "--model", str(tmp_path / "model.sp")])
    assert named in error
    assert not (tmp_path / "model.sp").exists()


@pytest.mark.parametrize("command", ["extract", "lib", "reduce"])
def test_every_option_has_help(command):
    subparsers = next(action for action in cli.parser()._actions if isinstance(action, argparse._SubParsersAction))
    options = [action for action in subparsers.choices[command]._actions if not isinstance(action, argparse._HelpAction)]
    bare = [action.dest for action in options if not action.help]
    print(f"snorc {command}: {len(options)} options and arguments, without help: {bare or 'none'}")
    assert not bare


def _make_jobs(**environment):
    words = ["make", "-n", "lib"] + [f"{key}={value}" for key, value in environment.items()]
    env = {key: value for key, value in os.environ.items() if key not in ("JOBS", "MAKEFLAGS", "OMP_NUM_THREADS")}
    printed = subprocess.run(words, cwd=ROOT, env=env, capture_output=True, text=True, check=True).stdout
    return set(re.findall(r"--jobs (\S+)", printed))


def test_make_lib_runs_one_job_a_core():
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    print(f"make -n lib: --jobs {_make_jobs()} on {cores} cores (os.cpu_count() {os.cpu_count()}), JOBS=3 gives {_make_jobs(JOBS=3)}")
    assert _make_jobs() == {cores}
    assert _make_jobs(JOBS=3) == {"3"}
