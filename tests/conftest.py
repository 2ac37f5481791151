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


def conditions(netlist, slews, loads):
    return measure.Conditions(
        corner=kit.corner("tt"),
        netlist=CASES / "measure" / netlist,
        ports=PORTS,
        slews=np.asarray(slews),
        loads=np.asarray(loads),
        ramp_factor=1 / 0.6,
        input_threshold=0.5,
        slew_low=0.2,
        slew_high=0.8,
        slew_derate=1.0,
    )


@pytest.fixture
def run_dir(tmp_path):
    return tmp_path / "run"
