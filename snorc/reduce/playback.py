# Full net and written model side by side in ngspice

import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from snorc import ngspice
from snorc.net.netlist import mna, read_net, spanning_zero_resistors
from snorc.reduce.order import DELAY_LEVEL, SLEW_HIGH, SLEW_LOW

DECKS = Path(__file__).resolve().parent.parent / "decks"

START_TIME = 10e-12
RAMP_SHARE = SLEW_HIGH - SLEW_LOW
SETTLED_SHARE = 1e-3  # of swing, at the stop time
MODEL_PREFIX = "m_"
SIDES = (("f", "full"), ("m", "model"))
DRIVEN_FIELDS = ("mid", "lo", "hi", "end")
VICTIM_FIELDS = ("max", "tmax", "min", "tmin", "end")
PRINTED = re.compile(r"^v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")


class PlaybackError(Exception):
    pass


@dataclass
class PlayedSink:
    point: str  # record key, load set and slew
    sink: str
    victim: bool
    full: tuple  # driven: (50% delay, 10-90% slew) in s; victim: (peak height in V, peak time in s)
    model: tuple


def _checked_pins(net_path, port, sinks, loads):
    """Port, sinks and loads must be nodes of the net, and the model's sink nodes must not clash with them."""
    net = read_net(net_path)
    mna(net, port, list(sinks), loads)
    names = [port.lower()] + [sink.lower() for sink in sinks]
    for sink in sinks:
        if (MODEL_PREFIX + sink).lower() in names:
            raise PlaybackError(f"{Path(net_path).name}: model node {MODEL_PREFIX}{sink} clashes with a pin of the net")
    return net


def ngspice_net(net_path, run_dir):
    """The net file that the deck includes, written afresh in run_dir when it holds elements of value 0."""
    net = read_net(net_path)
    if not (net.zero_resistors or net.zero_capacitors):
        return Path(net_path).resolve()

    # ngspice raises a 0 ohm resistor to 1e-12 ohm, and on the RC tree the sink behind three of them then
    # settled at 1.537 V of 1.8 V, so each one is written as a source of 0 V (leaving out any that closes a loop)
    spanning = {element.name for element in spanning_zero_resistors(net)}
    lines = [f"* {net.title}", f"* {net.path.name}, its 0 F capacitors dropped and its 0 ohm resistors as 0 V sources"]
    for element in sorted(net.elements + net.zero_resistors, key=lambda item: item.line):
        a, b = element.nodes
        if element.value != 0:
            lines.append(f"{element.name} {a} {b} {element.value!r}")
        elif element.name in spanning:
            lines.append(f"vzero_{element.name} {a} {b} 0")
    path = Path(run_dir) / f"{net.path.stem}_full.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path.resolve()


def _deck(net_path, port, sinks, model_path, model_name, loads, source, points, load_set, run_dir):
    load_lines = [f"cload_{index} {node} 0 {value:.12g}" for index, (node, value) in enumerate(loads.items()) if value > 0]
    template = Template((DECKS / "net.sp").read_text())
    return template.substitute(
        model_name=model_name,
        net=Path(net_path).resolve(),
        netlist=ngspice_net(net_path, run_dir),
        load_set=load_set,
        model=Path(model_path).resolve(),
        options=ngspice.OPTIONS,
        pins=" ".join([port] + list(sinks)),
        loads="\n".join(load_lines) if load_lines else "* no loads",
        start=f"{START_TIME:.6g}",
        source=source,
        port=port,
        model_sinks=" ".join(MODEL_PREFIX + sink for sink in sinks),
        points=points,
    )


def _field(side, index, name):
    return f"{side}{index}{name}"


def _fields(victims):
    fields = ["tport"]
    for index, victim in enumerate(victims):
        names = VICTIM_FIELDS if victim else DRIVEN_FIELDS
        fields += [_field(side, index, name) for side, _ in SIDES for name in names]
    return fields


def _point_block(key, slew, port, sinks, victims, finals, swing, stop, step):
    ramp = slew / RAMP_SHARE
    lines = [
        f"* point {key}",
        f"alterparam ramp={ramp:.12g}",
        "reset",
        # cap the internal step too, since max_at returns a time point and not an interpolated time
        f"tran {step:.6g} {stop:.12g} 0 {step:.6g}",
        f"meas tran tport when v({port})={DELAY_LEVEL * swing:.12g} cross=1",
    ]
    for index, (sink, victim) in enumerate(zip(sinks, victims)):
        for side, _ in SIDES:
            node = sink if side == "f" else MODEL_PREFIX + sink
            name = lambda field: _field(side, index, field)
            if victim:
                lines += [
                    f"meas tran {name('max')} max v({node})",
                    f"meas tran {name('tmax')} max_at v({node})",
                    f"meas tran {name('min')} min v({node})",
                    f"meas tran {name('tmin')} min_at v({node})",
                ]
            else:
                final = finals[sink]
                edge = "rise" if final > 0 else "fall"
                lines += [
                    f"meas tran {name('mid')} when v({node})={DELAY_LEVEL * final:.12g} {edge}=1",
                    f"meas tran {name('lo')} when v({node})={SLEW_LOW * final:.12g} {edge}=1",
                    f"meas tran {name('hi')} when v({node})={SLEW_HIGH * final:.12g} {edge}=1",
                ]
            # take the last point, since meas find at= the stop time is out of its interval
            lines.append(f"let {name('end')} = v({node})[length(v({node})) - 1]")
    values = " ".join(f"{field}=$&{field}" for field in _fields(victims))
    lines.append(f'echo "REC {key} {values}"')
    return "\n".join(lines)


def victim_peak(high, high_time, low, low_time):
    """Extreme of largest magnitude as (value, time, sense); a tie goes to the maximum."""
    if high >= -low:
        return high, high_time, 1.0
    return low, low_time, -1.0


def _figures(key, record, sinks, victims, finals, swing, stop, source):
    start = record["tport"]
    result = []
    for index, (sink, victim) in enumerate(zip(sinks, victims)):
        # check that the full net settled
        end = record[_field("f", index, "end")]
        if abs(end - finals[sink]) > SETTLED_SHARE * abs(swing):
            raise PlaybackError(
                f"{source}: point {key} sink {sink}: the full net is at {end:.6g} V at {stop:.4g} s, "
                f"not within {SETTLED_SHARE * abs(swing):.3g} V of its final {finals[sink]:.6g} V"
            )

        # read the figures, the model in the full net's sense; a crossing the model misses stays None
        get = lambda side, name: record[_field(side, index, name)]
        if victim:
            height, when, sense = victim_peak(get("f", "max"), get("f", "tmax"), get("f", "min"), get("f", "tmin"))
            full = (height, when - start)
            model = (get("m", "max"), get("m", "tmax")) if sense > 0 else (get("m", "min"), get("m", "tmin"))
            model = (model[0], _less(model[1], start))
        else:
            full = (get("f", "mid") - start, get("f", "hi") - get("f", "lo"))
            model = (_less(get("m", "mid"), start), _less(get("m", "hi"), get("m", "lo")))
        result.append(PlayedSink(key, sink, victim, full, model))
    return result


def _less(value, other):
    return None if value is None or other is None else value - other


def _missed_sink(record, sinks, victims):
    """The port or the first full-net sink with a missed measure, or None when only the model missed."""
    if record["tport"] is None:
        return "port"
    for index, (sink, victim) in enumerate(zip(sinks, victims)):
        names = VICTIM_FIELDS if victim else DRIVEN_FIELDS
        absent = [name for name in names if record[_field("f", index, name)] is None]
        if absent:
            return f"sink {sink} (full, {', '.join(absent)})"
    return None


def play_back(net_path, port, sinks, victims, finals, model_path, model_name, slews, load_set, key, swing,
              stop, step, run_dir) -> list[PlayedSink]:
    """Figures of the full net and the written model at every slew of one load set, from one ngspice run.

    victims holds one flag a sink, finals the settled voltage of every sink (V), load_set a capacitance a node (F).
    The port ramp starts at START_TIME and the run ends at stop (s).
    """
    sinks = list(sinks)
    victims = [bool(flag) for flag in victims]
    loads = dict(load_set or {})
    source = f"playback {model_name} loads {key}"
    if len(victims) != len(sinks):
        raise PlaybackError(f"{source}: {len(victims)} victim flags for {len(sinks)} sinks")
    if swing == 0:
        raise PlaybackError(f"{source}: swing is zero")
    absent = [sink for sink in sinks if sink not in finals]
    if absent:
        raise PlaybackError(f"{source}: no final voltage for sinks {', '.join(absent)}")
    for sink, victim in zip(sinks, victims):
        if not victim and abs(finals[sink]) < SETTLED_SHARE * abs(swing):
            raise PlaybackError(f"{source}: driven sink {sink} settles at {finals[sink]:.3g} V, which has no 50% crossing")
    if not slews:
        raise PlaybackError(f"{source}: no slew")
    if stop <= START_TIME + max(slews) / RAMP_SHARE:
        raise PlaybackError(f"{source}: stop {stop:g} s ends before the slowest ramp does")
    _checked_pins(net_path, port, sinks, loads)

    # write one point a slew
    points = [(f"{key}_{index}", slew) for index, slew in enumerate(slews)]
    blocks = [_point_block(point, slew, port, sinks, victims, finals, swing, stop, step) for point, slew in points]
    ramp_source = f"vport {port} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {swing:.12g})"
    deck = _deck(net_path, port, sinks, model_path, model_name, loads, ramp_source, "\n\n".join(blocks),
                 " ".join(f"{node}={value:g}" for node, value in loads.items()) or "none", run_dir)
    output = ngspice.run(deck, Path(run_dir), f"playback-{key}")

    # read one record a point
    fields = _fields(victims)
    records = ngspice.parse_records(output, source=source)
    keys = [point for point, _ in points]
    for point in ngspice.check_records(records, keys, fields, source=source):
        missed = _missed_sink(records[point], sinks, victims)
        if missed is not None:
            raise PlaybackError(f"{source}: point {point}: {missed} missed a crossing before {stop:g} s")
    result = []
    for point in keys:
        result += _figures(point, records[point], sinks, victims, finals, swing, stop, source)
    return result


def dc_gains(net_path, port, sinks, model_path, model_name, run_dir) -> tuple[np.ndarray, np.ndarray]:
    """Sink voltages of the full net and of the model with 1 V at the port."""
    sinks = list(sinks)
    _checked_pins(net_path, port, sinks, {})
    nodes = sinks + [MODEL_PREFIX + sink for sink in sinks]

    # print with 16 digits, since echo keeps only 6 in a record
    lines = ["set numdgt=15", "op"] + [f"print v({node})" for node in nodes]
    deck = _deck(net_path, port, sinks, model_path, model_name, {}, f"vport {port} 0 dc 1", "\n".join(lines), "none", run_dir)
    output = ngspice.run(deck, Path(run_dir), "dc-gains")

    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        node = match.group(1).lower()
        if node in values:
            raise PlaybackError(f"dc gains of {model_name}: v({node}) printed twice")
        try:
            values[node] = float(match.group(2))
        except ValueError:
            raise PlaybackError(f"dc gains of {model_name}: garbled v({node}) = {match.group(2)!r}") from None
    missing = [node for node in nodes if node.lower() not in values]
    if missing:
        raise PlaybackError(f"dc gains of {model_name}: nothing printed for {', '.join(missing)}")
    full = np.array([values[sink.lower()] for sink in sinks])
    model = np.array([values[(MODEL_PREFIX + sink).lower()] for sink in sinks])
    return full, model
