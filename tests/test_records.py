# ngspice records, one per point

import os
import subprocess

import pytest

from snorc import ngspice

FIELDS = ("tin1", "tout1")


def test_complete_records_pass():
    output = "junk\nREC 0_0 tin1=1E-10 tout1=2.5E-10\nREC 0_1 tin1=1E-10 tout1=3E-10\n"
    records = ngspice.parse_records(output)
    assert ngspice.check_records(records, ["0_0", "0_1"], FIELDS) == []
    assert records["0_1"]["tout1"] == pytest.approx(3e-10)


def test_empty_field_is_a_miss():
    records = ngspice.parse_records("REC 0_0 tin1=1E-10 tout1=\n")
    assert ngspice.check_records(records, ["0_0"], FIELDS) == ["0_0"]


def test_missing_point_fails():
    records = ngspice.parse_records("REC 0_0 tin1=1E-10 tout1=2E-10\n")
    with pytest.raises(ngspice.NgspiceError, match="no record for points 0_1"):
        ngspice.check_records(records, ["0_0", "0_1"], FIELDS)


def test_short_record_fails():
    records = ngspice.parse_records("REC 0_0 tin1=1E-10\n")
    with pytest.raises(ngspice.NgspiceError, match="short record"):
        ngspice.check_records(records, ["0_0"], FIELDS)


def test_garbled_record_fails():
    with pytest.raises(ngspice.NgspiceError, match="garbled"):
        ngspice.parse_records("REC 0_0 tin1=1E-10 tout1=2.0.1E-10\n")
    with pytest.raises(ngspice.NgspiceError, match="garbled"):
        ngspice.parse_records("REC 0_0 tin1=1E-10 2E-10\n")


def test_repeated_point_fails():
    with pytest.raises(ngspice.NgspiceError, match="two records"):
        ngspice.parse_records("REC 0_0 tin1=1 tout1=2\nREC 0_0 tin1=1 tout1=2\n")


def test_unknown_point_fails():
    records = ngspice.parse_records("REC 9_9 tin1=1 tout1=2\n")
    with pytest.raises(ngspice.NgspiceError, match="unknown points"):
        ngspice.check_records(records, [], FIELDS)


def test_deck_error_fails(tmp_path):
    print("a deck that names an unknown subcircuit must fail, though ngspice may exit 0")
    deck = "* broken\nx1 a b nosuchcell\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck, tmp_path, "broken")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not found"):
        ngspice.run("* nothing\n.end\n", tmp_path, "nothing")


def test_folder_in_use_fails(tmp_path):
    print("a second run in a folder that another run holds is refused, since both would share its .spiceinit")
    (tmp_path / ".running").write_text("")
    with pytest.raises(ngspice.NgspiceError, match="another ngspice run holds this folder"):
        ngspice.run("* nothing\n.end\n", tmp_path, "nothing")
    (tmp_path / ".running").unlink()
    ngspice.run("* nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path, "nothing")
    assert not (tmp_path / ".running").exists()


def test_lock_of_a_live_process_refuses_and_of_an_ended_one_is_taken_over(tmp_path):
    print("a lock names its process: a live one refuses the run, an ended one (a killed run) is taken over once")
    deck = "* nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    lock = tmp_path / ".running"
    ngspice.claim(lock)
    assert lock.read_text() == str(os.getpid())
    with pytest.raises(ngspice.NgspiceError, match=f"names process {os.getpid()}, which is running"):
        ngspice.run(deck, tmp_path, "nothing")
    lock.unlink()

    ended = subprocess.Popen(["true"])
    ended.wait()
    lock.write_text(str(ended.pid))
    ngspice.run(deck, tmp_path, "nothing")
    assert not lock.exists()

    lock.write_text("garbled")
    with pytest.raises(ngspice.NgspiceError, match="names no process id"):
        ngspice.run(deck, tmp_path, "nothing")
