"""Share of a ring load's resistance in xhigh_po body, from the cell and the kit's nominal formulas."""

from __future__ import annotations

from dataclasses import dataclass

from txpll import merge

HIGH_PO = "sky130_fd_pr__res_high_po"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"

# The kit's typical sheet and head values (continuous models, res_nom), with sw_polycd = 0
HIGH_SHEET = 325.0
HIGH_HEAD_SHEET = 345.8312
XHIGH_SHEET = 2000.0
XHIGH_HEAD = 188.2


class LoadMixError(ValueError):
    pass


@dataclass(frozen=True)
class Strip:
    """One resistor line: body and heads of one strip (ohm), and how many are in parallel."""
    model: str
    body: float
    heads: float
    count: int

    @property
    def ohms(self) -> float:
        return (self.body + self.heads) / self.count


def strip(model: str, width: float, length: float, count: int = 1) -> Strip:
    if width <= 0 or length <= 0 or count < 1:
        raise LoadMixError(f"{model} of {width} by {length} um, {count} in parallel, is not a resistor")
    if model == HIGH_PO:
        weff = width - 0.001
        return Strip(model, HIGH_SHEET * (length + 0.247) / weff, HIGH_HEAD_SHEET / (weff + 0.1558), count)
    if model == XHIGH_PO:
        # the kit's current-crowding term for strips under 0.69 um
        weff = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
        heads = 2 * XHIGH_HEAD / (width - 0.056 + 1.41 - 0.0672 * max(0.69 - width, 0.0))
        return Strip(model, XHIGH_SHEET * (length - 0.0592) / weff, heads, count)
    raise LoadMixError(f"{model} is not a poly resistor of the load")


def cell_strips(netlist: str, cell: str) -> dict[str, Strip]:
    """{instance: Strip} for every high_po and xhigh_po line of a subcircuit."""
    found = merge.subckts(netlist)
    if cell.lower() not in found:
        raise LoadMixError(f"the netlist has no subcircuit {cell}")
    strips = {}
    for line in found[cell.lower()][1]:
        words = line.split()
        model = next((word for word in words if "=" not in word and word.lower().startswith("sky130_fd_pr__res_")),
                     None)
        if model is None:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width, length = merge.spice_number(values["w"]), merge.spice_number(values["l"])
            count = int(merge.spice_number(values.get("m", "1")))
        except KeyError as error:
            raise LoadMixError(f"{words[0]} has no {error.args[0]}") from None
        strips[words[0]] = strip(model.lower(), width, length, count)
    return strips


def xhigh_body_share(netlist: str, cell: str = "osc_stage") -> float:
    """xhigh_po body over the whole resistance of one side's load (high_po and xhigh_po in series)."""
    strips = cell_strips(netlist, cell)
    sides = {}
    for name, found in strips.items():
        sides.setdefault(name[-1].lower(), []).append(found)
    if not sides or any(sorted(item.model for item in side) != [HIGH_PO, XHIGH_PO] for side in sides.values()):
        raise LoadMixError(f"{cell} does not hold one high_po and one xhigh_po line on each side")
    shares = set()
    for side in sides.values():
        total = sum(item.ohms for item in side)
        body = sum(item.body / item.count for item in side if item.model == XHIGH_PO)
        shares.add(round(body / total, 9))
    if len(shares) != 1:
        raise LoadMixError(f"the two sides of {cell} have different mixes")
    return shares.pop()
