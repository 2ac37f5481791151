# Shared test helpers

from pathlib import Path

import numpy as np
import pytest

from snorc import kit
from snorc.char import function, measure

CASES = Path(__file__).resolve().parent / "cases"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


def follower_state(sense="positive_unate"):
    return function.ArcState("A", "X", (), sense)


def conditions(netlist, slews, loads, **pins):
    """Conditions at tt with the library's 50% and 20-80% thresholds; pins gives ports, inputs, outputs and held
    where they are not the follower's."""
    pins = {"ports": PORTS, "outputs": ("X",), **pins}
    return measure.Conditions(
        corner=kit.corner("tt"),
        netlist=CASES / "measure" / netlist,
        slews=np.asarray(slews),
        loads=np.asarray(loads),
        ramp_factor=1 / 0.6,
        input_threshold=0.5,
        slew_low=0.2,
        slew_high=0.8,
        slew_derate=1.0,
        **pins,
    )


def three_state_conditions(netlist, slews, loads, held=()):
    """Conditions of a three-state buffer with the ports of ebufn_8 at tt."""
    ports = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    return conditions(Path(netlist).resolve(), slews, loads, ports=ports, inputs=("A", "TE_B"), outputs=("Z",), held=held)


@pytest.fixture
def run_dir(tmp_path):
    return tmp_path / "run"


def zero_tree_text(extra=()):
    """The RC tree with pin nodes, 0 ohm chains and 0 F capacitors of the kind OpenRCX writes."""
    text = (CASES / "rc_tree_floating.spice").read_text()
    edits = [
        ("r1 in n1 80\n", "c0 in 0 0\nrz0 in in_1 0\nr1 in_1 n1 80\n"),
        ("r7 n6 out 1.2k\nc7 out 0 20f\n",
         "r7 n6 out_1 1.2k\nc7 out_1 0 20f\nrz1 out_1 out_2 0\nrz2 out_2 out 0\nrp out_1 out 75\nc8 out 0 0\n"),
        ("cf n3 n6 7f\n", "cf n3 n6 7f\ncz n3 n6 0\nr8 n5 n7 40\nc9 n7 0 0\nc10 lone 0 0f\n"),
        *extra,
    ]
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    return text
