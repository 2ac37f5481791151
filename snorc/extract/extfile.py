# Magic's .ext and .res.ext files

from dataclasses import dataclass
from pathlib import Path

from snorc.extract import ExtractError


@dataclass
class ExtFile:
    substrate: str
    ground: dict
    couplings: list
    geometry: dict
    nets: list


def _lines(path):
    """Non-empty lines of one of Magic's files as (number, tokens, line); a missing file fails."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if tokens:
            yield number, tokens, line.strip()


def read_ext(path):
    """Substrate node, each node's capacitance to it (F), the coupling capacitors and the area-perimeter pairs."""
    cscale = None
    substrate = None
    ground = {}
    couplings = []
    geometry = {}
    nets = []
    for number, tokens, line in _lines(path):
        try:
            if tokens[0] == "scale":
                cscale = float(tokens[2])
            elif tokens[0] in ("node", "substrate"):
                name = tokens[1].strip('"')
                ground[name] = float(tokens[3]) * cscale * 1e-18
                values = [int(value) for value in tokens[7:]]
                geometry[name] = list(zip(values[0::2], values[1::2]))
                nets.append(name)
                if tokens[0] == "substrate":
                    substrate = name
            elif tokens[0] == "cap":
                couplings.append((tokens[1].strip('"'), tokens[2].strip('"'), float(tokens[3]) * cscale * 1e-18))
            elif tokens[0] in ("equiv", "killnode", "merge"):
                raise ExtractError(f"{path}:{number}: {tokens[0]} lines are not handled")
        except (IndexError, ValueError, TypeError):
            raise ExtractError(f"{path}:{number}: garbled line {line!r}") from None
    if substrate is None:
        raise ExtractError(f"{path}: no substrate node")
    return ExtFile(substrate, ground, couplings, geometry, nets)


def read_res_ext(path):
    """Capacitance (F) of every rnode of extresist, by rnode name."""
    return _read_res_file(path)[0]


def read_res_resistors(path):
    """Every resistor of extresist as (node, node, ohms)."""
    return _read_res_file(path)[1]


def _read_res_file(path):
    cscale = 1.0
    rnodes = []
    resistors = []
    for number, tokens, line in _lines(path):
        try:
            if tokens[0] == "scale":
                cscale = float(tokens[2])
            elif tokens[0] == "rnode":
                rnodes.append((tokens[1].strip('"'), float(tokens[3]) * cscale * 1e-18))
            elif tokens[0] == "resist":
                resistors.append((tokens[1].strip('"'), tokens[2].strip('"'), float(tokens[3])))
            elif tokens[0] not in ("device", "killnode"):
                raise ExtractError(f"{path}:{number}: unexpected line {line!r}")
        except (IndexError, ValueError):
            raise ExtractError(f"{path}:{number}: garbled line {line!r}") from None
    return rnodes, resistors
