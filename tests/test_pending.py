# Pending list checks

from pathlib import Path

import pytest

from snorc.pending import PendingError, gate_named, parse_pending, read_pending

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def test_pending_list_holds_no_gate():
    rows = read_pending(PENDING)
    print(f"\n{PENDING.name}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")

    gates = [(key, gate_named(key)) for key, _ in rows if gate_named(key)]
    assert not gates, f"accuracy gates on the pending list: {gates}"


@pytest.mark.parametrize(
    "key",
    [
        "snorc:arcs",
        "snorc:arcs:sky130_fd_sc_hd__a2bb2o_1/tt_025C_1v80",
        "snorc:arcs:sky130_fd_sc_hd__a2bb2o_1/tt_025C_1v80/delay/A1_N-X/rise",
        "snorc:arcs:sky130_fd_sc_hd__a2bb2o_1/tt_025C_1v80/slew/B1-X/fall/between",
        "snorc:arcs:sky130_fd_sc_hd__a2bb2o_1/*/leak*/X",
        "snorc:*:sky130_fd_sc_hd__a2bb2o_1/ss_n40C_1v60/leakage/X",
        "snorc:reference:tt_025C_1v80",
        "snorc-base:reference",
        "snorc:spec",
        "snorc:spec:reduce_delay_slew",
        "snorc:spec:reduce_glitch_height",
        "snorc:spec:reduce_glitch_time",
        "snorc:spec:reduce_dc_gain/schematic",
        "snorc:spec:paths_setup",
        "snorc:spec:paths_*",
        "snorc:*:paths_hold",
        "plan:gate:reduce_dc_gain",
        "plan:bench:paths_hold",
        "plan:check:arcs",
        "plan:gate:constraints",
    ],
)
def test_gate_rows_are_refused(key):
    print(f"{key} -> {gate_named(key)}")
    assert gate_named(key)


@pytest.mark.parametrize(
    "key",
    [
        "snorc:liberty:sky130_fd_sc_hd__mux2i_4/tt_025C_1v80/present",
        "snorc:liberty:ss_n40C_1v60/present",
        "snorc:liberty:*/ff_100C_1v95/present",
        "snorc:spec:reduce_slew_training",
        "plan:bench:reduce",
        "plan:ci:sample_constraint_table",
        "plan:corner:ff_n40C_1v95",
        "snorc:arcs:sky130_fd_sc_hd__a2bb2o_1/ss_n40C_1v60/leakage/A1_N&!A2_N&B1&B2",
        "snorc:arcs:sky130_fd_sc_hd__a2bb2o_1/tt_025C_1v80/capacitance/A1_N",
        "snorc:arcs:sky130_fd_sc_hd__a2bb2o_1/tt_025C_1v80/energy/X",
    ],
)
def test_other_rows_are_allowed(key):
    print(f"{key} -> allowed")
    assert gate_named(key) is None


def test_rows_parse():
    rows = parse_pending("plan:cell:fa_2  not characterised yet\n\nsnorc:liberty:ss_n40C_1v60/present    no library\n")
    assert rows == [
        ("plan:cell:fa_2", "not characterised yet"),
        ("snorc:liberty:ss_n40C_1v60/present", "no library"),
    ]


@pytest.mark.parametrize(
    "text",
    [
        "plan:cell:fa_2",
        "plan:cell:fa_2    ",
        "plan:cell:fa_2 one space only",
        "fa_2  a key without a check",
        "plan::fa_2  an empty field",
        "  plan:cell:fa_2  indented",
        "plan:cell:fa_2  first\nplan:cell:fa_2  again",
    ],
)
def test_garbled_lists_fail(text):
    with pytest.raises(PendingError) as error:
        parse_pending(text)
    print(error.value)


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_pending(tmp_path / "pending")
