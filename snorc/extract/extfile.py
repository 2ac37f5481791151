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


def sort_couplings(path):
    """Rewrite a .ext file with its coupling lines in the order of their two nets and value; returns their count."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    lines = path.read_text().splitlines()

    # Magic writes these lines in the order of a hash keyed by memory addresses, and extresist adds them up in
    # file order in single precision, so an unsorted file can change the last printed digit of an rnode.
    places = []
    keys = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0] != "cap":
            continue
        try:
            if len(tokens) != 4:
                raise ValueError
            keys.append((tuple(sorted(token.strip('"') for token in tokens[1:3])), float(tokens[3]), line))
        except ValueError:
            raise ExtractError(f"{path}:{index + 1}: garbled line {line.strip()!r}") from None
        places.append(index)
    for index, (*_, line) in zip(places, sorted(keys)):
        lines[index] = line
    path.write_text("\n".join(lines) + "\n")
    return len(places)


# Device lines
@dataclass
class ExtDevice:
    model: str
    x: float  # lower-left corner of the gate, um
    y: float
    length: float
    width: float
    bulk: str
    gate: str
    terminals: list
    line: int

    def label(self):
        return f"{self.model} gate {self.gate} at ({self.x:.3f}, {self.y:.3f}) um"


def _quoted(text):
    return text.strip('"')


def _parse_device_line(line, unit, source="device line"):
    tokens = line.split()
    try:
        if tokens[0] != "device":
            raise ValueError
        x, y = int(tokens[3]) * unit, int(tokens[4]) * unit
        params = dict(token.split("=", 1) for token in tokens[7:] if "=" in token and not token.startswith('"'))
        quoted = [token for token in tokens[7:] if token.startswith('"')]
        if len(quoted) < 4 or any(len(token) < 2 or not token.endswith('"') for token in quoted):
            raise ValueError
        names = [_quoted(token) for token in quoted]
        length = int(params["l"]) * unit if "l" in params else None
        width = int(params["w"]) * unit if "w" in params else None
    except (IndexError, ValueError, KeyError):
        raise ExtractError(f"{source}: garbled device line {line.strip()!r}") from None
    return ExtDevice(tokens[2], x, y, length, width, names[0], names[1], names[2:], 0)


def read_ext_devices(path, unit):
    """Device lines of a .ext or .res.ext file; lengths in the file are multiples of unit (um)."""
    devices = []
    for number, tokens, line in _lines(path):
        if tokens[0] == "device":
            device = _parse_device_line(line, unit, f"{path}:{number}")
            device.line = number
            devices.append(device)
    return devices


def ext_unit(path):
    """Length unit (um) of a .ext file from its scale line (lscale 500000 is 0.005 um)."""
    for number, tokens, line in _lines(path):
        if tokens[0] == "scale":
            try:
                return int(tokens[3]) * 1e-8
            except (IndexError, ValueError):
                raise ExtractError(f"{path}:{number}: garbled scale line {line!r}") from None
    raise ExtractError(f"{path}: no scale line")
