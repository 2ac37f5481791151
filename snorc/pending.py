# List of unmet figures

import re
from fnmatch import fnmatchcase
from pathlib import Path

GATE_CHECKS = ("arcs", "reference")
GATE_ROWS = (
    "reduce_delay_slew",
    "reduce_glitch_height",
    "reduce_glitch_time",
    "reduce_dc_gain",
    "paths_setup",
    "paths_hold",
    "constraints",
)

# arcs items that signoff compares only roughly, and that the architecture leaves to the project's own tests
ROUGH_ITEMS = ("leakage", "capacitance", "energy")

ROW = re.compile(r"(?P<key>\S+)\s{2,}(?P<reason>\S.*)")
KEY = re.compile(r"[^\s:]+(:[^\s:]+)+")


class PendingError(Exception):
    pass


def parse_pending(text, source="pending"):
    """Rows of a pending list as (key, reason) pairs, in file order."""
    rows = []
    seen = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = ROW.fullmatch(line.rstrip())
        if not match or not KEY.fullmatch(match["key"]):
            raise PendingError(f"{source}:{number}: not a row (KEY, two spaces, reason): {line.strip()!r}")
        key = match["key"]
        if key in seen:
            raise PendingError(f"{source}:{number}: key {key} repeats line {seen[key]}")
        seen[key] = number
        rows.append((key, match["reason"].strip()))
    return rows


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: missing")
    return parse_pending(path.read_text(), str(path))


def _names_any(pattern, names):
    return [name for name in names if fnmatchcase(name, pattern)]


def gate_named(key):
    """The accuracy gate that a pending key would hold open, or None."""
    fields = key.split(":")

    # project rows
    if fields[0] == "plan":
        for field in fields[1:]:
            for part in field.split("/"):
                hits = _names_any(part, GATE_CHECKS + GATE_ROWS)
                if hits:
                    return hits[0]
        return None

    # signoff rows, NAME:CHECK or NAME:CHECK:ITEM
    if len(fields) < 2:
        return None
    check = fields[1]
    hits = _names_any(check, GATE_CHECKS)
    if hits == ["arcs"] and len(fields) > 2 and set(fields[2].split("/")) & set(ROUGH_ITEMS):
        return None
    if hits:
        return hits[0]
    if fnmatchcase("spec", check):
        if len(fields) == 2:
            return "spec"
        row = fields[2].split("/")[0]
        hits = _names_any(row, GATE_ROWS)
        if hits:
            return hits[0]
    return None
