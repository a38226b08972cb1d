"""Structural check of a merged deck against the whole deck that it stands for."""

from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass

from txpll.merge import KIT_PREFIX, MergeError, device_count_of, spice_number, subckts

# Counted parameters of a kit device. Everything else on its line must agree, except its
# junction areas and perimeters, which are summed like the counts.
COUNTS = ("m", "mult")
JUNCTION = ("ad", "as", "pd", "ps")
RELATIVE_TOLERANCE = 1e-5
MAX_REPORTED = 12
MAX_ROUNDS = 100


@dataclass(frozen=True)
class Element:
    """One flattened element: its kind, its nodes in pin order and its weights.

    A kit device weighs its m and mult and, m times over, its junction areas and perimeters, a
    capacitor its capacitance and a resistor its conductance, so K alike elements in parallel
    weigh as much as one scaled K times. An extraction gives a shared diffusion's whole junction
    to one finger, so two fingers that differ only there are one kind.
    """

    kind: tuple
    nodes: tuple
    weights: tuple


def _parameters(name, words):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        if not key or not value:
            raise MergeError(f"{name} has a garbled parameter {word!r}")
        values[key.lower()] = value
    return values


def _normal(value):
    try:
        return f"{spice_number(value):.9g}"
    except MergeError:
        return value.lower()


def _value(name, text):
    try:
        return spice_number(text)
    except MergeError:
        raise MergeError(f"{name} has the value {text!r}, which is not a plain number") from None


def flatten(text: str, top: str, labels=None) -> tuple[list[Element], dict]:
    """Every kit device, capacitor and resistor under subcircuit top, with its nodes.

    A node of the top level is ("top", label), where labels maps a net of the top level onto
    the name of what drives it (nets at one drive are one node). A net inside an instance is
    ("inner", path). Returns the elements and {node: a readable name}.
    """
    labels = {} if labels is None else labels
    cells = subckts(text)
    if top.lower() not in cells:
        raise MergeError(f"no subcircuit {top}")
    elements = []
    names = {}

    def top_node(net):
        label = labels.get(net, net)
        node = ("top", label)
        names.setdefault(node, label)
        return node

    def expand(cell, mapping, path, depth):
        if depth > 20:
            raise MergeError(f"subcircuit {cell} nests too deep")
        _, body = cells[cell]

        def node(net):
            if net == "0" or depth == 0:
                return top_node(net)
            if net not in mapping:
                mapping[net] = ("inner", f"{path}{net}")
                names[mapping[net]] = f"{path}{net}"
            return mapping[net]

        for line in body:
            words = line.split()
            letter = words[0][0].lower()
            positional = [word for word in words if "=" not in word]
            parameters = _parameters(words[0], [word for word in words if "=" in word])
            if letter == "x":
                if len(positional) < 3:
                    raise MergeError(f"instance line too short: {line!r}")
                called = positional[-1].lower()
                nets = positional[1:-1]
                if called.startswith(KIT_PREFIX):
                    kept = tuple(sorted((key, _normal(value)) for key, value in parameters.items()
                                        if key not in COUNTS + JUNCTION))
                    counts = tuple(device_count_of(words[0], parameters, key) for key in COUNTS)
                    junction = tuple(counts[0] * _value(words[0], parameters.get(key, "0")) for key in JUNCTION)
                    elements.append(Element(("x", called, kept), tuple(node(net) for net in nets), counts + junction))
                    continue
                if called not in cells:
                    raise MergeError(f"{path}{words[0]} calls {called}, which is not defined")
                if parameters:
                    raise MergeError(f"{path}{words[0]} passes parameters to {called}, which this check can't follow")
                ports = cells[called][0]
                if len(ports) != len(nets):
                    raise MergeError(f"{path}{words[0]} gives {len(nets)} nets to the {len(ports)} ports of {called}")
                inner = {port: node(net) for port, net in zip(ports, nets)}
                expand(called, inner, f"{path}{words[0]}.", depth + 1)
            elif letter in "cr":
                if len(positional) < 4:
                    raise MergeError(f"line too short: {line!r}")
                value = _value(words[0], positional[3])
                if not value > 0:
                    raise MergeError(f"{path}{words[0]} has a value {positional[3]} that is not positive")
                weight = value if letter == "c" else 1.0 / value
                pair = (node(positional[1]), node(positional[2]))
                elements.append(Element((letter,), pair, (weight,)))
            else:
                raise MergeError(f"{path}{words[0]}: this check can't compare the line {line!r}")

    expand(top.lower(), {}, "", 0)
    return elements, names


class _Colours:
    """Shared numbering of node and element signatures, so both decks get the same colours."""

    def __init__(self):
        self.table = {}

    def __call__(self, signature):
        return self.table.setdefault(signature, len(self.table))


def _symmetric(element):
    return element.kind[0] in "cr"


def _refine(decks, colours):
    """Colour every node by its place in the circuit, refined until the classes stop splitting.

    A top node's colour is its label. An inner node's colour grows from the set (never the
    count) of elements on it and the colours of their other nodes, so K alike instances and
    one instance scaled K times colour alike. Capacitors take no part in the colouring: a merged
    group carries the sum of its members' capacitors, and an extracted unit's coupling to its
    neighbours differs from unit to unit, so they are only summed between node classes.
    """
    kinds = {}
    coloured = []
    for elements in decks:
        node_colour = {}
        incident = defaultdict(list)
        for element in elements:
            kinds.setdefault(element.kind, colours(("kind", element.kind)))
            for position, node in enumerate(element.nodes):
                if element.kind[0] != "c":
                    incident[node].append((element, position))
                if node not in node_colour:
                    node_colour[node] = colours(("top", node[1])) if node[0] == "top" else colours(("inner",))
        coloured.append((node_colour, incident))

    classes = None
    for _ in range(MAX_ROUNDS):
        updated = []
        for node_colour, incident in coloured:
            fresh = dict(node_colour)
            for node, touching in incident.items():
                if node[0] == "top":
                    continue
                seen = set()
                for element, position in touching:
                    around = tuple(node_colour[other] for other in element.nodes)
                    if _symmetric(element):
                        seen.add((kinds[element.kind], -1, tuple(sorted(around))))
                    else:
                        seen.add((kinds[element.kind], position, around))
                fresh[node] = colours(("inner", node_colour[node], tuple(sorted(seen))))
            updated.append((fresh, incident))
        coloured = updated
        count = tuple(len(set(node_colour.values())) for node_colour, _ in coloured)
        if count == classes:
            break
        classes = count
    else:
        raise MergeError(f"node classes still split after {MAX_ROUNDS} rounds")
    return [node_colour for node_colour, _ in coloured], kinds


def _totals(elements, node_colour, kinds, names):
    totals = defaultdict(lambda: None)
    example = {}
    for element in elements:
        around = tuple(node_colour[node] for node in element.nodes)
        if _symmetric(element):
            order = sorted(range(len(around)), key=lambda index: around[index])
            around = tuple(around[index] for index in order)
            shown = tuple(names[element.nodes[index]] for index in order)
        else:
            shown = tuple(names[node] for node in element.nodes)
        key = (kinds[element.kind], around)
        previous = totals[key]
        totals[key] = element.weights if previous is None else tuple(a + b for a, b in zip(previous, element.weights))
        example.setdefault(key, (element.kind, shown))
    return dict(totals), example


def _describe(kind, shown):
    if kind[0] == "x":
        sizes = " ".join(f"{key}={value}" for key, value in kind[2] if key in ("w", "l", "nf"))
        return f"{kind[1]} ({sizes}) on {', '.join(shown)}"
    return f"{'capacitor' if kind[0] == 'c' else 'resistor'} on {', '.join(shown)}"


def _weight_text(kind, weights):
    if weights is None:
        return "none"
    if kind[0] == "x":
        junction = ", ".join(f"{key} {value:.6g}" for key, value in zip(JUNCTION, weights[2:]) if value)
        return f"m {weights[0]}, mult {weights[1]}" + (f", junctions {junction}" if junction else "")
    if kind[0] == "c":
        return f"{weights[0] * 1e15:.6g} fF"
    return f"{weights[0] * 1e3:.6g} mS"


def _equal(kind, first, second, tolerance):
    if first is None or second is None:
        return first is second
    if kind[0] == "x" and first[:2] != second[:2]:
        return False
    return all(math.isclose(a, b, rel_tol=tolerance) for a, b in zip(first, second))


def compare(whole: str, whole_top: str, merged: str, merged_top: str, whole_labels=None,
            merged_labels=None, tolerance=RELATIVE_TOLERANCE) -> list[str]:
    """Differences between a merged deck and its whole deck, node by node.

    Both texts hold every subcircuit that their top calls (the leaf cells too). The labels
    map nets of each top level onto what drives them, for example every fine line of a
    group onto the group's line. Every node of the merged deck must carry the same kit
    devices (same model, sizes and pins, m and mult summed), capacitance and conductance as
    the nodes of the whole deck that it stands for. Capacitance and conductance agree to
    within the relative tolerance, whose default allows for the six digits that a scaled
    value is written with. Returns one line for each class of element that differs, or an
    empty list.
    """
    whole_elements, whole_names = flatten(whole, whole_top, whole_labels)
    merged_elements, merged_names = flatten(merged, merged_top, merged_labels)
    colours = _Colours()
    (whole_colour, merged_colour), kinds = _refine([whole_elements, merged_elements], colours)
    whole_totals, whole_example = _totals(whole_elements, whole_colour, kinds, whole_names)
    merged_totals, merged_example = _totals(merged_elements, merged_colour, kinds, merged_names)

    differences = []
    for key in sorted(set(whole_totals) | set(merged_totals)):
        kind, shown = merged_example.get(key) or whole_example[key]
        first, second = whole_totals.get(key), merged_totals.get(key)
        if not _equal(kind, first, second, tolerance):
            differences.append(f"{_describe(kind, shown)}: whole {_weight_text(kind, first)}, "
                               f"merged {_weight_text(kind, second)}")
    return differences


def check(whole: str, whole_top: str, merged: str, merged_top: str, whole_labels=None,
          merged_labels=None, tolerance=RELATIVE_TOLERANCE) -> int:
    """Raise MergeError unless the merged deck matches its whole deck; returns the kit devices compared."""
    differences = compare(whole, whole_top, merged, merged_top, whole_labels, merged_labels, tolerance)
    if differences:
        shown = "\n  ".join(differences[:MAX_REPORTED])
        more = f"\n  and {len(differences) - MAX_REPORTED} more" if len(differences) > MAX_REPORTED else ""
        raise MergeError(f"{merged_top} differs from {whole_top} in {len(differences)} classes of element:\n  "
                         f"{shown}{more}")
    elements, _ = flatten(whole, whole_top, whole_labels)
    return int(sum(element.weights[0] for element in elements if element.kind[0] == "x"))
