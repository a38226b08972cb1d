"""Implant enclosure of diffusion and tap (nsd.5a, psd.5a), which neither DRC deck checks."""

import sys

import klayout.db as db

from osc_core import LAYERS

RULES = {"nsd.5a": "nsdm", "psd.5a": "psdm"}
ENCLOSURE = 0.125
SHOWN = 3


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def violations(layout, cell):
    """Edges of diffusion and tap that their own implant covers by less than the enclosure.
    An edge shared with diffusion or tap under the other implant is a butting edge and needs none."""
    difftap = (region(layout, cell, "diff") + region(layout, cell, "tap")).merged()
    implants = {rule: region(layout, cell, name) for rule, name in RULES.items()}
    reach = round(ENCLOSURE / layout.dbu)

    found = {}
    for rule, implant in implants.items():
        other = sum((shapes for name, shapes in implants.items() if name != rule), db.Region())
        edges = (difftap & implant).edges() - (difftap & other).edges()
        found[rule] = [edge for edge in edges.each()
                       if not (db.Edges([edge]).extended_out(reach) - implant).is_empty()]
    return found


def main(gds):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"implants: {gds} has {len(tops)} top cells, not one")
        return 2
    failed = 0
    for rule, bad in violations(layout, tops[0]).items():
        places = [edge.bbox().to_dtype(layout.dbu).center() for edge in bad]
        places.sort(key=lambda point: (point.x, point.y))
        where = ", ".join(f"({point.x:g}, {point.y:g})" for point in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        print(f"{rule}: {len(places)}" + (f" at {where}{more}" if places else ""))
        failed += len(places)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: implants.py GDS")
    sys.exit(main(sys.argv[1]))
