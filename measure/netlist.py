"""Device terminals of a block, named as the top-level transient sees them."""

import re

from .waveform import MeasureError


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a SPICE text, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    blocks = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif head == ".ends" and current:
            blocks[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line.lower())
    return blocks


def instance_nodes(line):
    words = [word for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


def devices(text, path, models, top_nets=None):
    """Terminals of kit devices whose model is in `models`, inside the instance path (e.g. ['xdut', 'xcore']) and below it.

    path[0] is an instance at the top level whose nets are named by top_nets (its port -> net map);
    returns [(device name, [terminal node names as saved by ngspice])].
    """
    blocks = subcircuits(text)
    if not path:
        raise MeasureError("empty instance path")
    mapping = dict(top_nets or {})
    prefix = path[0]
    cell = None
    for depth, name in enumerate(path):
        if depth == 0:
            cell = top_nets.get("__cell__") if top_nets else None
            if cell not in blocks:
                raise MeasureError(f"top cell {cell} not found")
            continue
        ports, body = blocks[cell]
        found = [line for line in body if line.split()[0] == name]
        if not found:
            raise MeasureError(f"no instance {name} in {cell}")
        instance, nodes, child = instance_nodes(found[0])
        if child not in blocks:
            raise MeasureError(f"cell {child} not found")
        child_ports = blocks[child][0]
        if len(child_ports) != len(nodes):
            raise MeasureError(f"{instance}: {len(nodes)} nodes for {len(child_ports)} ports")
        resolved = {port: net_name(node, ports, mapping, prefix) for port, node in zip(child_ports, nodes)}
        mapping, cell, prefix = resolved, child, f"{prefix}.{name}"
    result = collect(blocks, cell, mapping, prefix, models)
    if not result:
        raise MeasureError(f"no device of {sorted(models)} in {cell}")
    return result


def collect(blocks, cell, mapping, prefix, models):
    """Kit devices of `cell` and of every project cell below it."""
    ports, body = blocks[cell]
    result = []
    for line in body:
        if not line.split()[0].startswith("x"):
            continue
        instance, nodes, model = instance_nodes(line)
        terminals = [net_name(node, ports, mapping, prefix) for node in nodes]
        if model in models:
            result.append((f"{prefix}.{instance}", terminals))
        elif model in blocks:
            child_ports = blocks[model][0]
            if len(child_ports) != len(nodes):
                raise MeasureError(f"{prefix}.{instance}: {len(nodes)} nodes for {len(child_ports)} ports")
            result += collect(blocks, model, dict(zip(child_ports, terminals)), f"{prefix}.{instance}", models)
    return result


def net_name(node, ports, mapping, prefix):
    if node in ("0", "gnd"):
        return "0"
    if node in ports:
        return mapping[node]
    return f"{prefix}.{node}"


def top_instance(text, cell, instance):
    """Port map of one top-level instance line of `cell`, for devices()."""
    blocks = subcircuits(text)
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == instance and words[-1].lower() == cell:
            _, nodes, _ = instance_nodes(raw.lower())
            ports = blocks[cell][0]
            if len(ports) != len(nodes):
                raise MeasureError(f"{instance}: port count differs from {cell}")
            mapping = {port: ("0" if node in ("0", "gnd") else node) for port, node in zip(ports, nodes)}
            mapping["__cell__"] = cell
            return mapping
    raise MeasureError(f"no instance {instance} of {cell}")


def peak_terminal_voltage(plots, terminals, start_index=0):
    """Largest voltage between any two terminals of any listed device, with the device's name."""
    import numpy as np

    worst = (-1.0, None)
    for name, nodes in terminals:
        waves = []
        for node in nodes:
            key = "v(0)" if node == "0" else f"v({node})"
            if node == "0":
                waves.append(np.zeros_like(plots["time"][start_index:]))
                continue
            if key not in plots:
                raise MeasureError(f"node {node} of {name} was not saved")
            waves.append(plots[key][start_index:])
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                peak = float(np.max(np.abs(waves[first] - waves[second])))
                if peak > worst[0]:
                    worst = (peak, name)
    return worst


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 7.5n, 2.2meg or 1e-9 (unit letters after the scale are ignored)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def coils(text, path, top_nets):
    """Lumped coils at and below an instance path: [(instance path, end a, end b, loss resistance in ohm)].

    The loss resistance sits between the coil's internal node mid and end b, as in the coil cell."""
    defaults = {}
    for raw in text.splitlines():
        words = raw.split(";")[0].lower().split()
        if words[:2] == [".subckt", "coil"]:
            defaults = dict(word.split("=", 1) for word in words if "=" in word)
    if not defaults:
        raise MeasureError("no coil cell")
    lines = {}
    for _, body in subcircuits(text).values():
        for line in body:
            words = line.split()
            if [word for word in words if "=" not in word][-1] == "coil":
                lines.setdefault(words[0], set()).add(line)
    result = []
    for name, terminals in devices(text, path, {"coil"}, top_nets):
        found = lines[name.split(".")[-1]]
        if len(found) != 1:
            raise MeasureError(f"coil {name.split('.')[-1]} is placed with differing values")
        words = next(iter(found)).split()
        values = dict(defaults, **dict(word.split("=", 1) for word in words if "=" in word))
        try:
            inductance, quality, frequency = (spice_number(values[key]) for key in ("l", "q", "f0"))
        except KeyError as error:
            raise MeasureError(f"{name}: no value for {error}") from error
        if not inductance > 0 or not quality > 0 or not frequency > 0:
            raise MeasureError(f"{name}: coil values must be positive")
        result.append((name, terminals[0], terminals[1], 6.2831853 * frequency * inductance / quality))
    return result
