# ngspice runs and their records

import math
import os
import re
import shutil
import subprocess
from pathlib import Path


class NgspiceError(Exception):
    pass


RECORD = re.compile(r"^REC\s+(\S+)(.*)$")
FIELD = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(.*)$")

# ngspice prints these for a measure that found no crossing; the record then has an empty field
_MEASURE_NOISE = (
    re.compile(r"^Error: measure\s"),
    re.compile(r"^Error: &[A-Za-z_][A-Za-z0-9_]*: no such variable"),
    re.compile(r"^\s*meas\s.*failed!\s*$"),
    re.compile(r"^Error: no such vector"),
)
_FATAL = re.compile(r"(^Error|^ERROR|error on line|Fatal|could not find|unknown subckt|singular matrix|timestep too small)", re.I)


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-16"


def ngspice_binary():
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice: not found on PATH")
    return path


_STALL = re.compile(r"timestep too small", re.I)


def _holder(lock):
    """Process id written in a folder's lock, or None where the lock holds none."""
    try:
        text = lock.read_text().strip()
    except OSError:
        return None
    return int(text) if text.isdigit() else None


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def claim(lock):
    """Create a run folder's lock holding this process's id.

    A lock whose process has ended was left by a run that was killed, and is taken over once, so that a resumed run
    does not stop hours in at a folder that nothing holds. A lock whose process lives, or that holds no process id
    (written before locks held one, or read before its process wrote it), refuses the run. The takeover is not
    atomic: it relies on one worker a folder, and two runs started on the same records at once could both take
    over one ended lock.
    """
    for attempt in range(2):
        try:
            descriptor = os.open(lock, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
        except FileExistsError:
            holder = _holder(lock)
            if attempt == 0 and holder is not None and not _alive(holder):
                lock.unlink(missing_ok=True)
                continue
            whose = f"process {holder}, which is running" if holder is not None else "no process id"
            raise NgspiceError(f"{lock.parent}: another ngspice run holds this folder ({lock.name} names {whose}; remove it if no run is left)") from None
        os.write(descriptor, str(os.getpid()).encode())
        os.close(descriptor)
        return


def run(deck, run_dir, name="deck", stalls=False):
    """Run one deck in its own folder with one thread and return what ngspice printed.

    With stalls, a transient that stops on a timestep too small is not fatal: its measures miss, so its point's
    record is short and the caller runs the point again.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    binary = ngspice_binary()

    # claim the folder, since ngspice reads the .spiceinit of its folder as it starts
    lock = run_dir / ".running"
    claim(lock)
    try:
        deck_path = run_dir / f"{name}.sp"
        deck_path.write_text(deck)
        (run_dir / ".spiceinit").write_text(SPICEINIT)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(
            [binary, "-b", deck_path.name],
            cwd=run_dir, env=environment, capture_output=True, text=True,
        )
    finally:
        lock.unlink()
    output = result.stdout + "\n" + result.stderr
    (run_dir / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"{deck_path}: ngspice exited with {result.returncode}: {_first_error(output)}")
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in _MEASURE_NOISE) or (stalls and _STALL.search(line)):
            continue
        if _FATAL.search(line.strip()):
            raise NgspiceError(f"{deck_path}: {line.strip()}")
    return output


def stalled(output):
    return any(_STALL.search(line) for line in output.splitlines())


def _first_error(output):
    for line in output.splitlines():
        if _FATAL.search(line.strip()):
            return line.strip()
    return "no error line"


def parse_records(output, source="ngspice"):
    """Records as {key: {field: value}}; a value that is not a number is None (a missed measure)."""
    records = {}
    for line in output.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        key, rest = match.group(1), match.group(2).split()
        if key in records:
            raise NgspiceError(f"{source}: two records for point {key}")
        fields = {}
        for item in rest:
            field = FIELD.match(item)
            if not field:
                raise NgspiceError(f"{source}: garbled record for point {key}: {item!r}")
            name, text = field.groups()
            if name in fields:
                raise NgspiceError(f"{source}: record for point {key} repeats {name}")
            fields[name] = _number(text, source, key, name)
        records[key] = fields
    return records


def _number(text, source, key, name):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise NgspiceError(f"{source}: garbled value {name}={text!r} for point {key}") from None
    if not math.isfinite(value):
        raise NgspiceError(f"{source}: value {name}={text!r} for point {key} is not finite")
    return value


def check_records(records, keys, fields, source="ngspice"):
    """Exactly one record for every expected point, each with every field; returns the points whose measures missed."""
    keys = list(keys)
    extra = sorted(set(records) - set(keys))
    if extra:
        raise NgspiceError(f"{source}: records for unknown points {', '.join(extra)}")
    missing = [key for key in keys if key not in records]
    if missing:
        raise NgspiceError(f"{source}: no record for points {', '.join(missing)}")
    missed = []
    for key in keys:
        record = records[key]
        absent = [name for name in fields if name not in record]
        if absent:
            raise NgspiceError(f"{source}: short record for point {key}, no {', '.join(absent)}")
        if any(record[name] is None for name in fields):
            missed.append(key)
    return missed
