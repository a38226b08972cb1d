"""Merging instances that hold one state into m-weighted groups.

Identical circuits in parallel with identical inputs are one circuit. A group of K such
instances becomes one instance of a scaled copy of the cell, in which every kit device line
has m and mult multiplied by K, every capacitor is multiplied by K and every resistor divided
by K. m on the X call of a project subcircuit does not multiply through the kit's device
subcircuits in ngspice, so the scaling is written on the device lines.
"""

from __future__ import annotations

import re

KIT_PREFIX = "sky130_fd_pr__"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class MergeError(ValueError):
    pass


def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def _strip(line: str) -> str:
    """A netlist line without its inline comment."""
    if line.lstrip().startswith("*"):
        return ""
    for mark in (" $", "\t$", " ;", "\t;"):
        at = line.find(mark)
        if at >= 0:
            line = line[:at]
    return line.rstrip()


def _lines(text: str) -> list[str]:
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = _strip(raw)
        if not line.strip():
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Every subcircuit of a netlist: name -> (ports, body lines)."""
    found = {}
    current = None
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MergeError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current[0]}")
            if len(words) < 2:
                raise MergeError(f"subcircuit line without a name: {line!r}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MergeError(f".ends with no open subcircuit: {line!r}")
            name, ports, body = current
            # signoff's netlist of a cell carries the cells it calls, so a listed child can come
            # twice; ngspice takes an identical copy, and only a differing one is ambiguous
            if name in found and found[name] != (ports, body):
                raise MergeError(f"subcircuit {name} is defined twice, differently")
            found[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MergeError(f"subcircuit {current[0]} has no .ends")
    return found


def ports(text: str, name: str) -> list[str]:
    found = subckts(text)
    if name.lower() not in found:
        raise MergeError(f"no subcircuit {name}")
    return found[name.lower()][0]


def _instance(line: str) -> tuple[str, list[str], str, list[str]]:
    """An X line as (name, nets, cell, parameters)."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if len(positional) < 3:
        raise MergeError(f"instance line too short: {line!r}")
    if words.index(positional[-1]) > len(positional) - 1:
        raise MergeError(f"parameters before the cell name: {line!r}")
    return positional[0], positional[1:-1], positional[-1], parameters


def _scaled_value(text: str, factor: float) -> str:
    if text.startswith("{") and text.endswith("}"):
        return f"{{({text[1:-1]})*{factor:g}}}"
    return f"{spice_number(text) * factor:.6g}"


def device_count_of(name: str, values: dict, key: str) -> int:
    """The whole count that parameter key (m or mult) gives a kit device, 1 when it is absent."""
    text = values.get(key, "1")
    try:
        count = spice_number(text)
    except MergeError:
        raise MergeError(f"{name} has {key}={text}, which is not a number") from None
    if count != int(count) or count < 1:
        raise MergeError(f"{name} has {key}={text}, which is not a whole count")
    return int(count)


def _scale_device(line: str, factor: int) -> str:
    name, nets, cell, parameters = _instance(line)
    if not cell.lower().startswith(KIT_PREFIX):
        raise MergeError(f"{name} calls {cell}, which is not a kit device; only leaf cells can be scaled")
    values = {}
    order = []
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        values[key.lower()] = value
        order.append(key.lower())
    for key in ("m", "mult"):
        values[key] = str(device_count_of(name, values, key) * factor)
        if key not in order:
            order.append(key)
    return " ".join([name, *nets, cell] + [f"{key}={values[key]}" for key in order])


def scaled_cell(leaves: str, cell: str, factor: int, name: str | None = None) -> str:
    """A copy of subcircuit `cell` that stands for `factor` instances in parallel."""
    if not isinstance(factor, int) or factor < 1:
        raise MergeError(f"factor must be a whole number of at least 1, got {factor!r}")
    found = subckts(leaves)
    if cell.lower() not in found:
        raise MergeError(f"no subcircuit {cell} to scale")
    cell_ports, body = found[cell.lower()]
    name = name or f"{cell.lower()}__x{factor}"
    out = [f".subckt {name} {' '.join(cell_ports)}"]
    for line in body:
        letter = line[0].lower()
        words = line.split()
        if letter == "x":
            out.append(_scale_device(line, factor))
        elif letter == "c":
            if len(words) < 4:
                raise MergeError(f"capacitor line too short: {line!r}")
            out.append(" ".join(words[:3] + [_scaled_value(words[3], factor)] + words[4:]))
        elif letter == "r":
            if len(words) < 4:
                raise MergeError(f"resistor line too short: {line!r}")
            out.append(" ".join(words[:3] + [_scaled_value(words[3], 1.0 / factor)] + words[4:]))
        else:
            raise MergeError(f"{cell}: can't scale the line {line!r}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def merge_level(level_text: str, level: str, leaves: str, nets: dict[str, str], name: str):
    """A copy of subcircuit `level` whose alike instances are merged.

    `nets` maps nets of the level (usually its control ports) onto shared names. Instances
    whose cell, mapped nets and parameters agree become one instance of the cell scaled by
    their count, named after the first of them. Returns the netlist text (scaled cells, then
    the merged level) and a map from each instance of the merged level to the originals.
    """
    found = subckts(level_text)
    if level.lower() not in found:
        raise MergeError(f"no subcircuit {level} in the level text")
    level_ports, body = found[level.lower()]
    leaf_cells = subckts(leaves)
    cells = dict(leaf_cells)
    cells.update({key: value for key, value in found.items() if key != level.lower()})

    used = set(level_ports)
    for line in body:
        words = line.split()
        used.update(_instance(line)[1] if line[0].lower() == "x" else words[1:3])
    unknown = sorted(set(nets) - used)
    if unknown:
        raise MergeError(f"nets {unknown} are not in {level}")

    def mapped(net):
        return nets.get(net, net)

    groups: dict[tuple, list[str]] = {}
    lines_out = []
    for line in body:
        letter = line[0].lower()
        words = line.split()
        if letter == "x":
            instance, instance_nets, cell, parameters = _instance(line)
            if cell.lower() not in cells:
                raise MergeError(f"{instance} calls {cell}, which is not defined")
            key = (cell.lower(), tuple(mapped(net) for net in instance_nets), tuple(parameters))
            if key not in groups:
                groups[key] = []
                lines_out.append(key)
            groups[key].append(instance)
        elif letter in "crl":
            if len(words) < 4:
                raise MergeError(f"line too short: {line!r}")
            lines_out.append(" ".join([words[0], mapped(words[1]), mapped(words[2])] + words[3:]))
        else:
            raise MergeError(f"{level}: can't merge the line {line!r}")

    scaled = {}
    members = {}
    body_out = []
    for entry in lines_out:
        if isinstance(entry, str):
            body_out.append(entry)
            continue
        cell, instance_nets, parameters = entry
        group = groups[entry]
        count = len(group)
        target = cell
        if count > 1:
            target = f"{cell}__x{count}"
            if target not in scaled:
                source = leaves if cell in leaf_cells else level_text
                scaled[target] = scaled_cell(source, cell, count, target)
        members[group[0]] = list(group)
        body_out.append(" ".join([group[0], *instance_nets, target, *parameters]))

    new_ports = list(dict.fromkeys(mapped(port) for port in level_ports))
    text = "".join(scaled.values())
    text += f".subckt {name} {' '.join(new_ports)}\n" + "\n".join(body_out) + f"\n.ends {name}\n"
    return text, members


def device_count(text: str, name: str) -> int:
    """Kit device instances under one subcircuit, counting each line once (not m)."""
    found = subckts(text)

    def count(cell):
        if cell not in found:
            raise MergeError(f"no subcircuit {cell}")
        total = 0
        for line in found[cell][1]:
            if line[0].lower() != "x":
                continue
            called = _instance(line)[2].lower()
            total += 1 if called.startswith(KIT_PREFIX) else count(called)
        return total

    return count(name.lower())
