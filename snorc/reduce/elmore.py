# Elmore delay of the sinks

import numpy as np

from snorc.net.netlist import mna


def elmore(net, port, sinks, loads=None):
    """T_D = -m1 / m0 at each sink, from the first two moments of the node voltages."""
    matrices = mna(net, port, sinks, loads)
    first = -np.linalg.solve(matrices.G, matrices.g_port)
    second = -np.linalg.solve(matrices.G, matrices.c_port + matrices.C @ first)
    delays = {}
    for sink in sinks:
        index = matrices.row(sink)
        if index is None:
            delays[sink] = 0.0
        else:
            delays[sink] = float(-second[index] / first[index]) if first[index] != 0 else None
    return delays
