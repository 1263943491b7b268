"""What a block does to its input pins and how far its nodes are stressed: the charge a pin gives per clock,
the kick on a pin after an edge, the nodes' excursion beyond the rails, and every MOSFET's terminal
voltages, found by flattening a subcircuit of a SPICE netlist into ngspice's node names."""
import re

import numpy as np

from .wave import MeasureError

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PAIRS = {"gs": (1, 2), "gd": (1, 0), "ds": (0, 2), "gb": (1, 3), "db": (0, 3), "sb": (2, 3)}


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist, names and nodes in lower case. As in
    ngspice, a subcircuit's first definition holds and a later one is ignored."""
    lines, found, current = [], {}, None
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current or 'a redefined one'}")
            current = words[1]
            if current in found:
                current, found[""] = "", ([], [])
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError("an .ends without its .subckt")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise MeasureError(f"subcircuit {current or 'redefined'} has no .ends")
    found.pop("", None)
    return found


def mosfets(text, cell, instance, nodes):
    """[(device, [drain, gate, source, bulk])] of every MOSFET under `instance` of `cell`, whose ports meet
    `nodes`, by ngspice's node names (instance.node, instance.sub.node for a node of a nested subcircuit)."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    found = []

    def expand(name, prefix, nodes):
        ports, elements = cells[name]
        for words in elements:
            if not words[0].startswith("x"):
                continue
            terminals = [w for w in words[1:] if "=" not in w]
            model, terminals = terminals[-1], terminals[:-1]
            mapped = [nodes.get(n, n if n == "0" else f"{prefix}.{n}") for n in terminals]
            if model in cells:
                inner = cells[model][0]
                if len(inner) != len(mapped):
                    raise MeasureError(f"{prefix}.{words[0]}: {len(mapped)} nodes for {model}'s {len(inner)} ports")
                expand(model, f"{prefix}.{words[0]}", dict(zip(inner, mapped)))
            elif MOSFET.match(model):
                if len(mapped) != 4:
                    raise MeasureError(f"{prefix}.{words[0]}: a MOSFET with {len(mapped)} terminals")
                found.append((f"{prefix}.{words[0]}", mapped))

    ports = cells[cell][0]
    if len(ports) != len(nodes):
        raise MeasureError(f"{instance}: {len(nodes)} nodes for {cell}'s {len(ports)} ports")
    expand(cell, instance, dict(zip(ports, [n.lower() for n in nodes])))
    if not found:
        raise MeasureError(f"{cell} holds no MOSFET")
    return found


def charge_per_clock(times, current, starts, period):
    """The integral of `current` over [start, start + period] for each start, by the trapezoid rule."""
    t = np.asarray(times, dtype=float)
    i = np.asarray(current, dtype=float)
    out = []
    for start in starts:
        end = start + period
        if start < t[0] or end > t[-1]:
            raise MeasureError(f"the clock {start:g}..{end:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
        inside = (t > start) & (t < end)
        grid = np.concatenate([[start], t[inside], [end]])
        values = np.interp(grid, t, i)
        out.append(float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2))
    return out


def kick(times, values, edge, window):
    """The largest deviation of a waveform from its value at `edge` within [edge, edge + window], signed."""
    t = np.asarray(times, dtype=float)
    v = np.asarray(values, dtype=float)
    if edge < t[0] or edge + window > t[-1]:
        raise MeasureError(f"the window {edge:g}..{edge + window:g} s lies outside the record")
    before = float(np.interp(edge, t, v))
    inside = v[(t >= edge) & (t <= edge + window)] - before
    if inside.size == 0:
        raise MeasureError(f"no point of the record within {edge:g}..{edge + window:g} s")
    return float(inside[np.argmax(np.abs(inside))])


def excursion(levels, vdd):
    """How far a set of node waveforms goes beyond the rails: (lowest, highest, distance outside 0..vdd),
    the last positive where a node leaves the rails."""
    if not levels:
        raise MeasureError("no waveform to judge")
    low = min(float(np.min(v)) for v in levels)
    high = max(float(np.max(v)) for v in levels)
    return low, high, max(-low, high - vdd)


def device_stress(devices, waves, pairs):
    """{device: (largest |V(a) - V(b)| over the named terminal pairs, that pair)}."""
    found = {}
    for device, terminals in devices:
        for pair in pairs:
            a, b = (terminals[k] for k in PAIRS[pair])
            if a not in waves or b not in waves:
                missing = a if a not in waves else b
                raise MeasureError(f"{device}: no waveform for node {missing}")
            value = float(np.max(np.abs(np.asarray(waves[a]) - np.asarray(waves[b]))))
            if device not in found or value > found[device][0]:
                found[device] = (value, pair)
    if not found:
        raise MeasureError("no device to judge")
    return found


def terminal_stress(devices, waves, pairs):
    """The largest |V(a) - V(b)| over the devices and the named terminal pairs: (volts, device, pair)."""
    found = device_stress(devices, waves, pairs)
    device = max(found, key=lambda d: found[d][0])
    return found[device][0], device, found[device][1]
