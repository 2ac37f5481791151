# Repeated extraction of sdfxtp_1

import shutil
import time
from pathlib import Path

import pytest

from snorc.extract import extfile, magic
from snorc.extract import ExtractError

CELL = "sky130_fd_sc_hd__sdfxtp_1"

# Before the sort, 26 of 100 runs wrote the other VPWR.n25 value, so 8 runs all agreed with a chance of
# 0.74^8 + 0.26^8 = 0.09. The .res.ext files differed far more often (two runs matched with a chance of 0.09),
# so comparing them as well makes 8 runs enough.
RUNS = 8

EXT_HEAD = """timestamp 1756970231
version 8.3
tech sky130A
scale 1000 1 500000
node "A" 100 10 0 0 li 0 0
node "B" 100 10 5 0 li 0 0
node "C" 100 10 9 0 li 0 0
substrate "VNB" 0 0 0 0 pw 0 0
"""
EXT_TAIL = 'device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 "VNB" "A" 60 0 "B" 84 0,0 "C" 84 0,0\n'


def _coupling_lines(path):
    return [line for line in Path(path).read_text().splitlines() if line.startswith("cap ")]


# sdfxtp_1 from the kit
def test_sdfxtp_1_is_written_identically(tmp_path):
    netlists = []
    resolved = []
    started = time.monotonic()
    for run in range(RUNS):
        path = magic.extract_cell(CELL, tmp_path / f"out{run}", tmp_path / f"work{run}")
        run_dir = tmp_path / f"work{run}" / CELL / "rc"
        netlists.append(path.read_bytes())
        resolved.append((run_dir / f"{CELL}.res.ext").read_bytes())
        lines = _coupling_lines(run_dir / f"{CELL}.ext")
        assert len(lines) > 100
        assert lines == sorted(lines, key=lambda line: (sorted(line.split()[1:3]), float(line.split()[3])))
        print(f"run {run + 1} of {RUNS}: {len(lines)} coupling lines in order, {time.monotonic() - started:.1f} s")

    # compare every run with the first
    differing = [run + 1 for run in range(1, RUNS) if netlists[run] != netlists[0]]
    print(f"netlists that differ from run 1: {differing or 'none'}")
    assert not differing
    differing = [run + 1 for run in range(1, RUNS) if resolved[run] != resolved[0]]
    print(f".res.ext files that differ from run 1: {differing or 'none'}")
    assert not differing


# the sort on handwritten .ext files
def test_couplings_sorted_by_nets_then_value(tmp_path):
    print("two capacitors between A and B with unequal values come out in the same order whichever is written first")
    results = []
    for first, second in (("2.5", "1.25"), ("1.25", "2.5")):
        path = tmp_path / f"cell_{first}.ext"
        path.write_text(EXT_HEAD + f'cap "C" "A" 3\ncap "A" "B" {first}\ncap "A" "B" {second}\n' + EXT_TAIL)
        assert extfile.sort_couplings(path) == 3
        results.append(path.read_text())
    assert results[0] == results[1]
    assert _coupling_lines(tmp_path / "cell_2.5.ext") == ['cap "A" "B" 1.25', 'cap "A" "B" 2.5', 'cap "C" "A" 3']

    # keep every other line where it was
    assert results[0].startswith(EXT_HEAD) and results[0].endswith(EXT_TAIL)
    ext = extfile.read_ext(tmp_path / "cell_2.5.ext")
    assert sorted(value for *_, value in ext.couplings) == pytest.approx([1.25e-18, 2.5e-18, 3e-18])


def test_file_without_couplings_is_unchanged(tmp_path):
    path = tmp_path / "cell.ext"
    path.write_text(EXT_HEAD + EXT_TAIL)
    assert extfile.sort_couplings(path) == 0
    assert path.read_text() == EXT_HEAD + EXT_TAIL


def test_garbled_coupling_line_fails(tmp_path):
    print("a cap line with a missing or unreadable value stops the sort and leaves the file as it was")
    for line in ('cap "A" "B"', 'cap "A" "B" 1.0x', 'cap "A" "B" 1.0 2.0'):
        path = tmp_path / "cell.ext"
        text = EXT_HEAD + f'cap "C" "A" 3\n{line}\n' + EXT_TAIL
        path.write_text(text)
        with pytest.raises(ExtractError, match="cell.ext:10: garbled line"):
            extfile.sort_couplings(path)
        assert path.read_text() == text


def test_missing_ext_file_fails(tmp_path):
    with pytest.raises(ExtractError, match="missing"):
        extfile.sort_couplings(tmp_path / "cell.ext")


# the second Magic pass
def test_second_pass_needs_an_earlier_run(tmp_path):
    print("the second pass refuses a folder that holds no run, since it would extract nothing")
    (tmp_path / "empty").mkdir()
    for folder in (tmp_path / "none", tmp_path / "empty"):
        with pytest.raises(ExtractError, match="holds no earlier Magic run"):
            magic.run_magic("sky130_fd_sc_hd__inv_1", "resolve.tcl", folder, fresh=False)


def test_second_pass_without_extresist_fails(tmp_path, monkeypatch):
    print("a second pass that writes no .res.ext fails rather than leaving the first pass's file in place")
    scripts = tmp_path / "scripts"
    scripts.mkdir()
    shutil.copy(magic.SCRIPTS / "rc.tcl", scripts / "rc.tcl")
    shutil.copy(magic.SCRIPTS / "c.tcl", scripts / "c.tcl")
    text = (magic.SCRIPTS / "resolve.tcl").read_text()
    assert "\nextresist all\n" in text
    (scripts / "resolve.tcl").write_text(text.replace("\nextresist all\n", "\n"))
    monkeypatch.setattr(magic, "SCRIPTS", scripts)
    with pytest.raises(ExtractError, match="resolve.tcl wrote no sky130_fd_sc_hd__inv_1.res.ext"):
        magic.extract_cell("sky130_fd_sc_hd__inv_1", tmp_path / "out", tmp_path / "work")
    assert not (tmp_path / "out").exists()
