"""The oscillator core as one flat netlist, and merged decks built from its net names.

Once drawn, the core reaches the benches as its extraction: one flat subcircuit with the
schematic's net names (x1/n becomes x1_n), renumbered devices and parasitic capacitors. Every
deck that merges the fine units therefore works on that form, and the schematic core is
flattened into the same form first, so one path serves both.
"""

from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from txpll import merge, spice

CORE = "osc_core"
LINE = re.compile(r"fine_(\d+)$")
# a net inside an instance, named by its path (xs1_tail, xf5_sd_0)
NAMED = re.compile(r"x[a-z0-9]+_", re.IGNORECASE)
COUNTS = ("m", "mult")
# Magic gives a shared diffusion's whole area and perimeter to one of the devices on it
JUNCTION = ("ad", "as", "pd", "ps")


class CoreError(merge.MergeError):
    pass


@dataclass(frozen=True)
class Element:
    """One line of the flat core: a kit device (letter x), a capacitor or a resistor."""

    name: str
    letter: str
    nets: tuple
    cell: str = ""               # the kit device, for letter x
    parameters: tuple = ()       # (key, text) in line order, m and mult included
    value: str = ""              # for letters c and r

    def count(self, key):
        return merge.device_count_of(self.name, dict(self.parameters), key)

    def text(self, name=None, nets=None, parameters=None, value=None):
        words = [name or self.name, *(nets or self.nets)]
        if self.letter == "x":
            words.append(self.cell)
            words += [f"{key}={text}" for key, text in (parameters or self.parameters)]
        else:
            words.append(value or self.value)
        return " ".join(words)


@dataclass
class FlatCore:
    name: str
    ports: list
    elements: list
    flattened: bool = False      # made here from a hierarchical core
    paths: dict = field(default_factory=dict)   # net -> its node inside the cell (xf5_sd_0 -> xf5.sd_0)

    def path(self, net):
        """The net's node name inside the core as the deck's cell has it, for probes and .ic."""
        return self.paths.get(net, net)

    def text(self, name=None, title=None):
        name = name or self.name
        lines = [f"* {title}"] if title else []
        lines.append(f".subckt {name} {' '.join(self.ports)}")
        lines += [element.text() for element in self.elements]
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    def unit_lines(self):
        """{unit number: its line port}, from the ports named fine_k."""
        found = {}
        for port in self.ports:
            match = LINE.match(port)
            if match:
                found[int(match.group(1))] = port
        if not found:
            raise CoreError(f"{self.name} has no fine_k port")
        return found


# Flat form

def _words(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = []
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text:
                raise CoreError(f"garbled parameter {word!r} in {line!r}")
            parameters.append((key.lower(), text))
    return positional, tuple(parameters)


def _element(line, rename=lambda net: net, name=None):
    positional, parameters = _words(line)
    letter = positional[0][0].lower()
    if letter == "x":
        if len(positional) < 3:
            raise CoreError(f"instance line too short: {line!r}")
        return Element(name or positional[0], "x", tuple(rename(net) for net in positional[1:-1]),
                       positional[-1].lower(), parameters)
    if letter in "cr":
        if len(positional) != 4 or parameters:
            raise CoreError(f"a flat core holds plain two-pin capacitors and resistors, not {line!r}")
        merge.spice_number(positional[3])
        return Element(name or positional[0], letter, (rename(positional[1]), rename(positional[2])),
                       value=positional[3])
    raise CoreError(f"a core holds kit devices, capacitors and resistors, not {line!r}")


def flat_core(netlist, name=CORE) -> FlatCore:
    """The core of a netlist as a flat subcircuit.

    A core that is already flat (only kit devices, capacitors and resistors, as an extraction
    gives it) is read as it is. A hierarchical core is flattened: a net n inside instance x1
    becomes x1_n (x1_x2_n two levels down), and devices and capacitors are numbered afresh,
    as the extraction numbers them.
    """
    cells = merge.subckts(netlist)
    if name.lower() not in cells:
        raise CoreError(f"the netlist holds no {name}")
    ports, body = cells[name.lower()]
    ports = list(ports)
    if all(_element(line).letter != "x" or _element(line).cell.startswith(merge.KIT_PREFIX) for line in body):
        return FlatCore(name.lower(), ports, [_element(line) for line in body])

    elements = []
    paths = {}
    counters = defaultdict(int)

    def numbered(letter):
        number = counters[letter]
        counters[letter] += 1
        return f"{'X' if letter == 'x' else letter.upper()}{number}"

    def expand(cell, mapping, prefix, path, depth):
        if depth > 20:
            raise CoreError(f"{cell} nests too deep")
        for line in cells[cell][1]:
            positional, parameters = _words(line)

            def rename(net):
                if net == "0":
                    return net
                if net not in mapping:
                    mapping[net] = f"{prefix}{net}"
                    paths[mapping[net]] = f"{path}{net}"
                return mapping[net]

            if positional[0][0].lower() == "x" and not positional[-1].lower().startswith(merge.KIT_PREFIX):
                called = positional[-1].lower()
                if called not in cells:
                    raise CoreError(f"{prefix}{positional[0]} calls {called}, which is not defined")
                if parameters:
                    raise CoreError(f"{prefix}{positional[0]} passes parameters to {called}")
                inner_ports = cells[called][0]
                nets = positional[1:-1]
                if len(nets) != len(inner_ports):
                    raise CoreError(f"{prefix}{positional[0]} gives {len(nets)} nets to {len(inner_ports)} ports")
                expand(called, {port: rename(net) for port, net in zip(inner_ports, nets)},
                       f"{prefix}{positional[0]}_", f"{path}{positional[0]}.", depth + 1)
                continue
            element = _element(line, rename)
            elements.append(_element(line, rename, numbered(element.letter)))

    expand(name.lower(), {port: port for port in ports}, "", "", 0)
    return FlatCore(name.lower(), ports, elements, flattened=True, paths=paths)


def flat_text(netlist, name=CORE):
    core = flat_core(netlist, name)
    if not core.flattened:
        raise CoreError(f"{name} is flat already")
    return core.text(title=f"{name}, flat form of the schematic, written by txpll.core from the cell files")


def lvs_schematic(netlist, name=CORE):
    """The core and the cells under it with the wire estimates left out, for LVS.

    A subcircuit that holds only capacitors and resistors is a wire estimate: its calls and its
    definition go, because LVS refuses ideal elements and the extraction brings its own.
    """
    cells = merge.subckts(netlist)
    if name.lower() not in cells:
        raise CoreError(f"the netlist holds no {name}")
    wiring = {cell for cell, (_, body) in cells.items()
              if body and all(line[0].lower() in "cr" for line in body)}
    kept, order = {}, []

    def visit(cell):
        if cell in kept:
            return
        kept[cell] = None
        ports, body = cells[cell]
        lines = []
        for line in body:
            positional, _ = _words(line)
            letter = positional[0][0].lower()
            called = positional[-1].lower()
            if letter == "x" and called in wiring:
                continue
            if letter != "x" or not called.startswith(merge.KIT_PREFIX):
                if letter != "x" or called not in cells:
                    raise CoreError(f"{cell}.{positional[0]} is not a kit device or a known cell: {line!r}")
                visit(called)
            lines.append(line)
        order.append(f".subckt {cell} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {cell}\n")

    visit(name.lower())
    return "".join(order)


# Units

@dataclass
class Unit:
    number: int
    line: str
    prefix: str
    nets: set = field(default_factory=set)
    devices: list = field(default_factory=list)

    def role(self, net):
        if net == self.line:
            return "@line"
        if net in self.nets and net.startswith(self.prefix):
            return "@" + net[len(self.prefix):]
        if net in self.nets:
            return "?" + net
        return net

    def signature(self):
        """The unit's devices in terms of its own nets' roles: units alike in this are one class.

        Junction areas and perimeters are left out, because an extraction deals a diffusion's out
        to a different finger from unit to unit. A group keeps every member's as they are.
        """
        return tuple(sorted((device.cell, tuple(self.role(net) for net in device.nets),
                             tuple(sorted(item for item in device.parameters if item[0] not in JUNCTION)))
                            for device in self.devices))


def units(core: FlatCore, prefix="xf"):
    """{unit number: Unit}: unit k owns its line fine_k and every net named xfk_..., and every
    kit device on one of them.

    A net that the extraction left unnamed (no port, and no instance path such as xs1_tail)
    goes to the unit whose devices reach it, because LVS matched it to one of that unit's own
    nets. Its name differs from unit to unit, so such a unit forms a class of its own.
    """
    found = {}
    for number, line in core.unit_lines().items():
        found[number] = Unit(number, line, f"{prefix}{number}_", {line})
    owner = {}
    for element in core.elements:
        for net in element.nets:
            for unit in found.values():
                if net == unit.line or net.startswith(unit.prefix):
                    unit.nets.add(net)
                    owner[net] = unit.number

    devices = [element for element in core.elements if element.letter == "x"]
    ports = set(core.ports) | {"0"}
    adopted = set()
    growing = True
    while growing:
        growing = False
        for element in devices:
            owners = {owner[net] for net in element.nets if net in owner}
            if len(owners) != 1:
                continue
            (number,) = owners
            for net in element.nets:
                if net not in owner and net not in ports and not NAMED.match(net):
                    owner[net] = number
                    found[number].nets.add(net)
                    adopted.add(net)
                    growing = True

    for element in devices:
        owners = {owner[net] for net in element.nets if net in owner}
        if len(owners) > 1:
            raise CoreError(f"device {element.name} sits on the nets of units {sorted(owners)}")
        strangers = [net for net in element.nets if net not in owner and net not in ports]
        if owners and strangers and adopted & set(element.nets):
            raise CoreError(f"device {element.name} joins the unnamed net of unit {owners.pop()} "
                            f"to {strangers[0]}, which belongs to no unit")
        if owners:
            found[owners.pop()].devices.append(element)
    empty = sorted(number for number, unit in found.items() if not unit.devices)
    if empty:
        raise CoreError(f"units {empty} hold no device")
    return found, owner


# Merged core

def merged_core(core: FlatCore, lines: dict, name: str):
    """A flat copy of the core in which the units that share a line and a class are one group.

    lines maps a unit's line port (fine_k) onto the line net that drives it in the deck. Units
    whose lines map onto one net and whose devices are alike become one group on the first
    one's nets. Every member's devices and capacitors go onto the group's nets, and those that
    then coincide are summed: devices alike in every parameter into one line with m and mult
    added up, capacitors into one value. A group thus carries the sum of its members'
    capacitance and junctions, a capacitor between two members lands on the group's node, and
    one to a unit that stays alone lands between the group and that unit. Returns the text, the
    ports and {first unit: members} for every group.
    """
    found, owner = units(core)
    unknown = sorted(set(lines) - {unit.line for unit in found.values()})
    if unknown:
        raise CoreError(f"{core.name} has no unit lines {unknown}")

    by_key = defaultdict(list)
    for number in sorted(found):
        unit = found[number]
        by_key[(lines.get(unit.line, unit.line), unit.signature())].append(number)
    groups = {members[0]: members for members in by_key.values() if len(members) > 1}

    net_map = {}
    for first, members in groups.items():
        lead = found[first]
        for number in members:
            unit = found[number]
            for net in unit.nets:
                role = unit.role(net)
                net_map[net] = lines[unit.line] if role == "@line" else lead.prefix + role[1:]
                if role != "@line" and lead.prefix + role[1:] not in lead.nets:
                    raise CoreError(f"unit {number} has a net {net} that unit {first} lacks")

    def mapped(net):
        return net_map.get(net) or lines.get(net, net)

    merged_units = {number for members in groups.values() for number in members}
    out = []
    summed = {}
    for element in core.elements:
        touched = {owner[net] for net in element.nets if net in owner} & merged_units
        nets = tuple(mapped(net) for net in element.nets)
        if element.letter == "r" and touched:
            raise CoreError(f"resistor {element.name} on a merged unit, which this merge can't sum")
        if element.letter == "x":
            # alike devices in parallel, such as an extraction's fingers, are one line too
            kept = tuple(item for item in element.parameters if item[0] not in COUNTS)
            key = ("x", element.cell, nets, kept)
            start = [element, 0, 0, 0]
        elif touched:
            key = ("c", tuple(sorted(nets)))
            start = [element, 0.0]
        else:
            out.append(element.text(nets=nets))
            continue
        if key not in summed:
            summed[key] = start
            out.append(key)
        if element.letter == "x":
            summed[key][1] += element.count("m")
            summed[key][2] += element.count("mult")
            summed[key][3] += 1
        else:
            summed[key][1] += merge.spice_number(element.value)

    text_lines = []
    for entry in out:
        if isinstance(entry, str):
            text_lines.append(entry)
        elif entry[0] == "x":
            first, m, mult, parallel = summed[entry]
            if parallel == 1:
                text_lines.append(first.text(nets=entry[2]))
            else:
                counts = (("m", str(m)), ("mult", str(mult)))
                text_lines.append(first.text(nets=entry[2], parameters=entry[3] + counts))
        else:
            first, value = summed[entry]
            text_lines.append(f"{first.name} {entry[1][0]} {entry[1][1]} {value:.9g}")
    ports = list(dict.fromkeys(mapped(port) for port in core.ports))
    text = f".subckt {name} {' '.join(ports)}\n" + "\n".join(text_lines) + f"\n.ends {name}\n"
    return text, ports, groups


# The core inside a level

def core_calls(level_text, level, cell=CORE):
    """Every instance of the core in a level, as (instance, nets)."""
    found = merge.subckts(level_text)
    if level.lower() not in found:
        raise CoreError(f"no subcircuit {level}")
    calls = []
    for line in found[level.lower()][1]:
        positional, _ = _words(line)
        if positional[0][0].lower() == "x" and positional[-1].lower() == cell:
            calls.append((positional[0], positional[1:-1]))
    return calls


def core_call(level_text, level, cell=CORE):
    """The one instance line of the core in a level: (instance, nets)."""
    calls = core_calls(level_text, level, cell)
    if len(calls) != 1:
        raise CoreError(f"{level} calls {cell} {len(calls)} times, not once")
    return calls[0]


def merge_level(level_text, level, netlist, nets, name, cell=CORE):
    """merge.merge_level for a level that holds the core: the core's units are merged from its
    flat form by their lines, and the level's other instances as merge.merge_level does. A
    level without the core is merged by merge.merge_level alone.

    Returns the text (the merged core, scaled cells, then the merged level) and the members of
    every merged instance of the level, with the core's groups under 'core'.
    """
    if not core_calls(level_text, level, cell):
        return merge.merge_level(level_text, level, netlist, nets, name)
    core = flat_core(netlist, cell)
    instance, instance_nets = core_call(level_text, level, cell)
    if len(instance_nets) != len(core.ports):
        raise CoreError(f"{instance} gives {len(instance_nets)} nets to the {len(core.ports)} ports of {cell}")
    port_net = dict(zip(core.ports, instance_nets))
    unit_lines = set(core.unit_lines().values())
    lines = {port: nets[net] for port, net in port_net.items() if port in unit_lines and net in nets}
    core_name = f"{name}__core"
    core_text, core_ports, groups = merged_core(core, lines, core_name)

    call = " ".join([instance] + [port if port in lines.values() else port_net[port] for port in core_ports]
                    + [core_name])
    body = []
    for line in spice.joined_lines(level_text):
        positional, _ = _words(line) if line.strip() and not line.lstrip().startswith("*") else ([""], ())
        body.append(call if positional[0] == instance else line)
    text, members = merge.merge_level("\n".join(body) + "\n", level, netlist + "\n" + core_text, nets, name)
    members["core"] = groups
    return core_text + text, members


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the flat form of the schematic core, or its LVS schematic.")
    parser.add_argument("cells", nargs="+", type=Path, help="cell files that hold the core and its leaves")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--lvs", action="store_true", help="the schematic for LVS, without the wire estimates")
    arguments = parser.parse_args(argv)
    netlist = "\n".join(path.read_text() for path in arguments.cells)
    try:
        if arguments.lvs:
            text = f"* {CORE} for LVS, written by txpll.core from the cell files\n" + lvs_schematic(netlist)
        else:
            text = flat_text(netlist)
    except (CoreError, merge.MergeError) as error:
        print(f"core: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
