"""Implant enclosure of diffusion and tap (nsd.5a, psd.5a), which neither DRC deck checks."""

import sys

import klayout.db as db

DIFF, TAP = (65, 20), (65, 44)
IMPLANTS = {"nsd.5a": (93, 44), "psd.5a": (94, 20)}
ENCLOSURE = 0.125
SHOWN = 3


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def violations(layout, cell):
    """Edges of diffusion and tap that their own implant covers by less than the enclosure.
    An edge shared with diffusion or tap under the other implant is a butting edge and needs none."""
    difftap = region(layout, cell, DIFF) + region(layout, cell, TAP)
    difftap.merge()
    implants = {rule: region(layout, cell, layer) for rule, layer in IMPLANTS.items()}
    reach = round(ENCLOSURE / layout.dbu)

    found = {}
    for rule, implant in implants.items():
        other = db.Region()
        for name, shapes in implants.items():
            if name != rule:
                other += shapes
        own = difftap & implant
        butting = (difftap & other).edges()
        edges = own.edges() - butting
        short = edges.extended_out(reach) - implant

        # the pieces can lie off their edge, and an edge near a piece need not be short
        found[rule] = [edge for edge in edges.interacting(short.sized(reach)).each()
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
