"""Oscillator core layout: three ring stages with their loads, and the fine array."""

import sys

import klayout.db as db

# layers (GDS number, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13),
}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
GRID = 0.005

RING = ["s1p", "s1n", "s2p", "s2n", "outp", "outn"]

# fine unit
UNIT_W = 11.50
CAP_L = 0.235
GATE_L = 0.15
GROUP_ORIGIN = [None, 4.38, 6.78, 9.18]
GROUP_W = 2.05

# gating columns inside a group: engage, bit and hold gates, and the contact of each diffusion
GATE_LEFT = (0.30, 0.90, 1.60)
REGION_X = (0.145, 0.675, 1.325, 1.905)
INV_X = 1.45
OUTP_X, OUTN_X = 0.55, 3.60

# fine unit rows (bottom edges, and centres of pads and rails)
Y_OUTP_BUS = 0.25
Y_CAP = 0.66
Y_OUTN_BUS = Y_CAP + 0.57
Y_SD_STUB = Y_CAP + 1.075
Y_PTAP = Y_CAP + 1.30
Y_NFET = Y_PTAP + 0.76
Y_PAD_EH = Y_NFET + 0.755
Y_PAD_BIT = Y_NFET + 1.22
Y_JOG = Y_NFET + 1.555
Y_PFET = Y_NFET + 1.82
Y_NWELL = Y_PFET - 0.30
Y_NTAP = Y_PFET + 1.24
Y_VSS_RAIL, Y_VDD_RAIL = Y_PTAP + 0.205, Y_NTAP + 0.205
UNIT_H = Y_NTAP + 0.66
TRACK_PITCH = 0.70
TRACK_W = 0.40
M2_W = 0.28


def dbu(value):
    nm = round(value * 1000)
    if nm % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return nm


class Pen:
    """Draws boxes, cuts and pins into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {}

    def layer(self, key):
        if key not in self.index:
            self.index[key] = self.layout.layer(*key)
        return self.index[key]

    def box(self, name, x1, y1, x2, y2):
        key = LAYERS[name] if isinstance(name, str) else name
        self.cell.shapes(self.layer(key)).insert(
            db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def cut(self, name, x, y):
        half = {"licon": 0.085, "mcon": 0.085, "via": 0.075, "via2": 0.10}[name]
        self.box(name, x - half, y - half, x + half, y + half)

    def pin(self, metal, x1, y1, x2, y2, text):
        self.box(PINS[metal], x1, y1, x2, y2)
        key = self.layer(PINS[metal])
        trans = db.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))
        self.cell.shapes(key).insert(db.Text(text, trans))

    def li_to_met1(self, x, y):
        self.cut("mcon", x, y)
        self.box("met1", x - 0.16, y - 0.14, x + 0.16, y + 0.14)



# ring stage

def _snap(value):
    return round(round(value / GRID) * GRID, 3)


class StagePainter(Pen):
    """The stage's pen: coordinates come from sums of pitches, so they are snapped to the grid."""

    def box(self, name, x1, y1, x2, y2):
        super().box(name, _snap(x1), _snap(y1), _snap(x2), _snap(y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    @staticmethod
    def places(low, high, size, space, margin):
        """Centres of cuts of one size spread evenly between low and high."""
        pitch = size + space
        count = max(1, int((high - low - 2 * margin - size) / pitch + 1e-6) + 1)
        start = (low + high) / 2 - (count - 1) * pitch / 2
        return [start + k * pitch for k in range(count)]

    def column(self, layer, x, low, high, size, space, margin):
        for y in self.places(low, high, size, space, margin):
            self.square(layer, x, y, size)

    def row(self, layer, y, low, high, size, space, margin):
        for x in self.places(low, high, size, space, margin):
            self.square(layer, x, y, size)

    def strip(self, x, low, high, metal_low=None, metal_high=None):
        """Contacted source or drain strip, with met1 from metal_low to metal_high if given."""
        centres = self.places(low, high, 0.17, 0.17, 0.06)
        for y in centres:
            self.square("licon", x, y, 0.17)
        li_low, li_high = centres[0] - 0.165, centres[-1] + 0.165
        self.box("li", x - 0.085, li_low, x + 0.085, li_high)
        if metal_low is None:
            return li_high
        cuts = self.places(li_low, li_high, 0.17, 0.19, 0.0)
        for y in cuts:
            self.square("mcon", x, y, 0.17)
        metal_low = min(metal_low, cuts[0] - 0.145)
        metal_high = max(metal_high, cuts[-1] + 0.145)
        self.box("met1", x - 0.115, metal_low, x + 0.115, metal_high)

    def via(self, x, y):
        """met1 pad with one via to met2."""
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.square("via", x, y, 0.15)

    def via2(self, x, y):
        self.box("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        self.square("via2", x, y, 0.2)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def met2_bus(self, x1, x2, y):
        self.box("met2", x1, y - 0.16, x2, y + 0.16)


def _stage_fingers(paint, x0, y0, height, length, pattern, gate_pads, drain_tops, source_bottom):
    """A row of two-finger units that share their source strips.

    pattern names the group of each unit. A unit's gates are joined by a contacted poly bar
    under its drain, whose li1 drops to a via at the group's height in gate_pads. Its drain
    rises to the group's drain_tops, given as (height, via), and every source strip runs down
    in met1 to source_bottom.
    """
    strip = 0.3
    pitch = 2 * (strip + length)
    y1 = y0 + height
    centres = {side: [] for side in set(pattern)}
    for unit, side in enumerate(pattern):
        left = x0 + unit * pitch
        centre = left + strip + length + strip / 2
        centres[side].append(centre)
        for gate in (left + strip, left + 2 * strip + length):
            paint.box("poly", gate, y0 - 0.55, gate + length, y1 + 0.15)
        paint.box("poly", left + strip, y0 - 0.55, left + pitch, y0 - 0.28)
        paint.square("licon", centre, y0 - 0.415, 0.17)
        pad = gate_pads[side]
        paint.box("li", centre - 0.085, pad - 0.16, centre + 0.085, y0 - 0.25)
        paint.square("mcon", centre, pad, 0.17)
        paint.via(centre, pad)
        top, via = drain_tops[side]
        if via:
            # li1 alone over the drain keeps met1 off the source strips beside it, and its
            # resistance only adds to the drain side of the device
            li_high = paint.strip(centre, y0, y1)
            paint.box("li", centre - 0.085, li_high - 0.1, centre + 0.085, y1 + 0.795)
            for y in (y1 + 0.35, y1 + 0.71):
                paint.square("mcon", centre, y, 0.17)
            paint.box("met1", centre - 0.115, y1 + 0.205, centre + 0.115, top + 0.16)
            paint.via(centre, top)
        else:
            paint.strip(centre, y0, y1, y0, top)
    for unit in range(len(pattern) + 1):
        paint.strip(x0 + unit * pitch + strip / 2, y0, y1, source_bottom, y1)
    width = len(pattern) * pitch + strip
    paint.box("diff", x0, y0, x0 + width, y1)
    paint.box("npc", x0, y0 - 0.6, x0 + width, y0 - 0.23)
    return width, centres


def _stage_resistor(paint, x, y, width, length):
    """One poly resistor strip with contacted heads; returns the li1 boxes of its bottom and top heads."""
    head = 2.08
    top = y + 2 * head + length
    paint.box("poly", x, y, x + width, top)
    paint.box("polyres", x, y + head, x + width, y + head + length)
    slots = int((width - 0.16 + 0.52) / 0.71)
    span = slots * 0.19 + (slots - 1) * 0.52
    first = x + (width - span) / 2
    for k in range(slots):
        left = first + k * 0.71
        paint.box("licon", left, y + 0.08, left + 0.19, y + head)
        paint.box("licon", left, top - head, left + 0.19, top - 0.08)
    heads = [(x, y, x + width, y + head + 0.08), (x, top - head - 0.08, x + width, top)]
    for x1, y1, x2, y2 in heads:
        paint.box("li", x1, y1, x2, y2)
        paint.row("mcon", (y1 + y2) / 2, x1, x2, 0.17, 0.33, 0.15)
    return heads


def _stage_bar(paint, heads, left=None, right=None):
    """met1 over a set of heads (li1 boxes), stretched to left or right; returns its centre height."""
    x1 = min(head[0] for head in heads) if left is None else left
    x2 = max(head[2] for head in heads) if right is None else right
    y1 = min(head[1] + head[3] for head in heads) / 2 - 0.225
    y2 = max(head[1] + head[3] for head in heads) / 2 + 0.225
    paint.box("met1", x1, y1, x2, y2)
    return (y1 + y2) / 2


def draw_stage(layout):
    """One CML stage of the ring (osc_stage without its wiring): lvt pair, tail and poly loads.
    Returns the cell and its pins as {name: (metal, DBox)}. The origin is at the lower left.
    inp inn outp outn and nbias are met2 stubs ending on the bottom edge, and vss and vdd are
    met3 rails along the bottom and the top, across the whole width so that stages abut.
    """
    cell = layout.create_cell("osc_stage")
    paint = StagePainter(layout, cell)
    width = 40.0
    centre = width / 2

    # stub and spine columns, mirrored
    x_outn, x_inp = 1.0, 3.0
    x_outp, x_inn = width - x_outn, width - x_inp

    # rows of the devices: each pair of met2 buses swaps tracks at the centre, so that the
    # left half of one side mirrors the right half of the other
    vss_rail = (0.4, 2.4)
    ring_bottom = 2.8
    nbias_bus = 4.0
    tail_y0, tail_bus = 5.0, (10.6, 11.2)
    gate_tracks = (11.9, 12.9)
    pair_y0 = 13.9
    drain_tracks = (18.6, 19.8)
    ring_middle = 20.4

    # tail: 32 fingers of 5 by 0.5
    tail_units = 16
    tail_x0 = centre - (tail_units * 1.6 + 0.3) / 2
    tail_width, tail_centres = _stage_fingers(
        paint, tail_x0, tail_y0, 5.0, 0.5, "t" * tail_units, {"t": nbias_bus},
        {"t": (tail_bus[1], False)}, ring_bottom)
    paint.met2_bus(min(tail_centres["t"]) - 0.2, max(tail_centres["t"]) + 0.2, nbias_bus)
    paint.box("met1", tail_x0, tail_bus[0], tail_x0 + tail_width, tail_bus[1])

    # input pair: 48 fingers of 4 by 0.15 in a common-centroid order whose right half mirrors
    # the left with the sides exchanged (a drives outn from inp, b drives outp from inn)
    order = "abbabaab" * 3
    pattern = [side + ("l" if unit < len(order) // 2 else "r") for unit, side in enumerate(order)]
    track_of = {"bl": 0, "ar": 0, "al": 1, "br": 1}
    pair_x0 = centre - (len(order) * 0.9 + 0.3) / 2
    pair_width, pair_centres = _stage_fingers(
        paint, pair_x0, pair_y0, 4.0, 0.15, pattern,
        {key: gate_tracks[track] for key, track in track_of.items()},
        {key: (drain_tracks[track], True) for key, track in track_of.items()}, tail_bus[0])
    paint.box("lvtn", pair_x0 - 0.4, pair_y0 - 0.4, pair_x0 + pair_width + 0.4, pair_y0 + 4.4)
    paint.box("nsdm", tail_x0 - 0.25, tail_y0 - 0.2, tail_x0 + tail_width + 0.25, pair_y0 + 4.2)
    for tracks, x_a, x_b in ((gate_tracks, x_inp, x_inn), (drain_tracks, x_outn, x_outp)):
        low, high = tracks
        # b changes track in met2, a jumps over it in met3
        paint.met2_bus(x_a - 0.15, centre - 0.3, high)
        paint.met2_bus(min(pair_centres["bl"]) - 0.2, centre + 0.15, low)
        paint.box("met2", centre - 0.15, low - 0.16, centre + 0.15, high + 0.16)
        paint.met2_bus(centre - 0.15, x_b + 0.15, high)
        paint.met2_bus(centre + 0.4, max(pair_centres["ar"]) + 0.2, low)
        paint.via2(centre - 0.6, high)
        paint.via2(centre + 0.6, low)
        paint.box("met3", centre - 0.8, low - 0.2, centre + 0.8, high + 0.2)

    # loads, left half for outn and its mirror for outp: two rows of three xhigh_po strips,
    # then one xhigh_po strip beside the two high_po strips. Every out head but one faces the
    # pair or its neighbour, and the gap under the top row keeps urpm and rpm 0.84 apart.
    xhigh, high = (5.73, 1.13), (4.05, 1.54)
    rows = [ring_middle + 0.5 + 0.6]
    rows.append(rows[0] + xhigh[1] + 4.16 + 0.3)
    rows.append(rows[1] + xhigh[1] + 4.16 + 1.24)
    ring_top = rows[2] + high[1] + 4.16 + 0.6
    vdd_rail = (ring_top + 0.8, ring_top + 2.8)
    for mirror, spine in ((False, x_outn), (True, x_outp)):
        def at(x, strip_width=0.0):
            return width - x - strip_width if mirror else x

        lower = [_stage_resistor(paint, at(1.5 + k * 5.94, xhigh[0]), y, *xhigh)
                 for y in rows[:2] for k in range(3)]
        single = _stage_resistor(paint, at(1.5, xhigh[0]), rows[2], *xhigh)
        pair = [_stage_resistor(paint, at(x, high[0]), rows[2], *high) for x in (8.47, 12.73)]

        def reach(x, outward):
            return {("left" if outward != mirror else "right"): at(x)}

        out_bars = [_stage_bar(paint, [heads[0] for heads in lower[:3]], **reach(x_outn - 0.13, True)),
                    _stage_bar(paint, [heads[1] for heads in lower[3:]], **reach(x_outn - 0.13, True)),
                    _stage_bar(paint, [single[0]], **reach(x_outn - 0.13, True))]
        mid_bars = [_stage_bar(paint, [heads[1] for heads in lower[:3]] + [heads[0] for heads in lower[3:]]),
                    _stage_bar(paint, [heads[0] for heads in pair], **reach(7.72, True))]
        link = _stage_bar(paint, [single[1]], **reach(7.98, False))
        vdd_bar = _stage_bar(paint, [heads[1] for heads in pair])
        for y in out_bars:
            paint.square("via", spine, y, 0.15)
            paint.box("met2", spine - 0.15, y - 0.2, spine + 0.15, y + 0.2)
        paint.box("met2", spine - 0.07, 0.0, spine + 0.07, out_bars[-1])
        for x in (at(15.7), at(16.3)):
            paint.box("met2", x - 0.15, mid_bars[0] - 0.2, x + 0.15, mid_bars[1] + 0.2)
            for y in mid_bars:
                paint.square("via", x, y, 0.15)
        paint.box("met2", at(7.85) - 0.15, mid_bars[1] - 0.2, at(7.85) + 0.15, link + 0.2)
        for y in (mid_bars[1], link):
            paint.square("via", at(7.85), y, 0.15)
        for x in (at(9.5), at(12.6), at(15.7)):
            paint.square("via", x, vdd_bar, 0.15)
            paint.box("met2", x - 0.15, vdd_bar - 0.2, x + 0.15, vdd_rail[1] - 0.2)
            paint.via2(x, vdd_rail[1] - 0.4)
        paint.box("urpm", at(1.3, 18.01), rows[0] - 0.2, at(1.3, 18.01) + 18.01, rows[1] + 5.49)
        paint.box("urpm", at(1.3, 6.13), rows[2] - 0.2, at(1.3, 6.13) + 6.13, rows[2] + 5.49)
        paint.box("rpm", at(8.27, 8.71), rows[2] - 0.2, at(8.27, 8.71) + 8.71, rows[2] + 5.9)
    paint.box("npc", 1.405, rows[0] - 0.095, width - 1.405, rows[2] + 5.795)

    # stubs
    paint.box("met2", x_inp - 0.07, 0.0, x_inp + 0.07, gate_tracks[1])
    paint.box("met2", x_inn - 0.07, 0.0, x_inn + 0.07, gate_tracks[1])
    paint.box("met2", centre - 0.15, 0.0, centre + 0.15, nbias_bus + 0.16)

    # guard ring of p-taps, tied to vss along the bottom
    left, right = 0.2, width - 0.2
    across = (ring_bottom, ring_middle, ring_top)
    for y in across:
        paint.box("tap", left, y, right, y + 0.5)
        paint.box("li", left, y, right, y + 0.5)
        paint.row("licon", y + 0.25, left, right, 0.17, 0.33, 0.08)
    for x in (left, right - 0.5):
        paint.box("tap", x, ring_bottom, x + 0.5, ring_top + 0.5)
        paint.box("li", x, ring_bottom, x + 0.5, ring_top + 0.5)
        for low, high in zip(across, across[1:]):
            paint.column("licon", x + 0.25, low + 0.5, high, 0.17, 0.33, 0.2)
    paint.box("met1", left, ring_bottom, right, ring_bottom + 0.5)
    paint.row("mcon", ring_bottom + 0.25, left, right, 0.17, 0.33, 0.08)
    for x in (4.0, 8.0, 12.0, 16.0, 24.0, 28.0, 32.0, 36.0):
        paint.square("via", x, ring_bottom + 0.25, 0.15)
        paint.box("met2", x - 0.15, vss_rail[1] - 0.4, x + 0.15, ring_bottom + 0.5)
        paint.via2(x, vss_rail[1] - 0.2)
    paint.box("psdm", 0.0, ring_bottom - 0.125, width, ring_bottom + 0.625)
    paint.box("psdm", 0.0, ring_bottom - 0.125, left + 0.625, ring_middle)
    paint.box("psdm", right - 0.625, ring_bottom - 0.125, width, ring_middle)
    paint.box("psdm", 0.0, ring_middle - 0.125, width, ring_top + 0.625)

    # rails
    paint.box("met3", 0.0, vss_rail[0], width, vss_rail[1])
    paint.box("met3", 0.0, vdd_rail[0], width, vdd_rail[1])

    def stub(x):
        return db.DBox(x - 0.15, 0.0, x + 0.15, 0.3)

    pins = {
        "inp": ("met2", stub(x_inp)), "inn": ("met2", stub(x_inn)),
        "outp": ("met2", stub(x_outp)), "outn": ("met2", stub(x_outn)),
        "nbias": ("met2", stub(centre)),
        "vss": ("met3", db.DBox(0.0, vss_rail[0], width, vss_rail[1])),
        "vdd": ("met3", db.DBox(0.0, vdd_rail[0], width, vdd_rail[1])),
    }
    return cell, pins


# fine unit

def cap_strip(pen, x0, gates):
    """Gate capacitors on one diffusion, gates "p" on outp and "n" on outn, every source and
    drain contacted and joined in met1 over the strip."""
    end, inner = 0.31, 0.33
    width = 2 * end + len(gates) * CAP_L + (len(gates) - 1) * inner
    pen.box("diff", x0, Y_CAP, x0 + width, Y_CAP + 0.42)
    contacts = [x0 + 0.06 + 0.085]
    lefts = []
    x = x0 + end
    for index, net in enumerate(gates):
        lefts.append(x)
        x += CAP_L
        if index < len(gates) - 1:
            contacts.append(x + 0.08 + 0.085)
            x += inner
    contacts.append(x + 0.08 + 0.085)
    for cx in contacts:
        pen.cut("licon", cx, Y_CAP + 0.21)
        pen.box("li", cx - 0.085, Y_CAP + 0.045, cx + 0.085, Y_CAP + 0.375)
        pen.cut("mcon", cx, Y_CAP + 0.21)
    pen.box("met1", contacts[0] - 0.145, Y_CAP + 0.07, contacts[-1] + 0.145, Y_CAP + 0.35)

    # outp gates contacted below the strip, outn gates above it, so their buses stay apart
    pads = {"p": [], "n": []}
    for left, net in zip(lefts, gates):
        cx = left + 0.12
        if net == "p":
            pad_y = Y_OUTP_BUS + 0.125
            pen.box("poly", left, pad_y, left + CAP_L, Y_CAP + 0.42 + 0.13)
        else:
            pad_y = Y_OUTN_BUS + 0.125
            pen.box("poly", left, Y_CAP - 0.13, left + CAP_L, pad_y)
        pen.box("poly", cx - 0.135, pad_y - 0.165, cx + 0.135, pad_y + 0.165)
        pen.cut("licon", cx, pad_y)
        pads[net].append(cx)
    return pads


def drive_riser(pen, x, top):
    """Drive node from the capacitors' met1 join over the outn bus into li up to top."""
    pen.box("met1", x - 0.145, Y_CAP + 0.07, x + 0.145, Y_SD_STUB + 0.145)
    pen.cut("mcon", x, Y_SD_STUB)
    pen.box("li", x - 0.085, Y_SD_STUB - 0.085, x + 0.085, top)


def gate_column(pen, x, n_bottom, p_top):
    pen.box("poly", x, n_bottom - 0.13, x + GATE_L, p_top + 0.13)


def poly_pad(pen, xc, y):
    pen.box("poly", xc - 0.135, y - 0.165, xc + 0.135, y + 0.165)
    pen.cut("licon", xc, y)
    pen.box("li", xc - 0.085, y - 0.165, xc + 0.085, y + 0.165)
    pen.li_to_met1(xc, y)


def diff_contact(pen, xc, y):
    pen.cut("licon", xc, y)
    pen.box("li", xc - 0.085, y - 0.165, xc + 0.085, y + 0.165)


def draw_unit(layout):
    cell = layout.create_cell("fine_unit")
    pen = Pen(layout, cell)
    n_mid = Y_NFET + 0.21
    p_mid = Y_PFET + 0.42
    crossings = []

    # gate capacitors, group 0 then groups 1 to 3
    pads = cap_strip(pen, 0.25, ["p", "p", "p", "n", "n", "n"])
    for group in (1, 2, 3):
        more = cap_strip(pen, GROUP_ORIGIN[group] + 0.40, ["p", "n"])
        for net in pads:
            pads[net] += more[net]

    # li buses only as long as their gates and riser need
    for net, x, y in (("p", OUTP_X, Y_OUTP_BUS), ("n", OUTN_X, Y_OUTN_BUS)):
        xs = pads[net] + [x]
        pen.box("li", min(xs) - 0.165, y, max(xs) + 0.165, y + 0.25)
    pen.li_to_met1(OUTP_X, Y_OUTP_BUS + 0.125)
    pen.li_to_met1(OUTN_X, Y_OUTN_BUS + 0.125)
    pen.cut("via", OUTP_X, Y_OUTP_BUS + 0.125)
    pen.cut("via", OUTN_X, Y_OUTN_BUS + 0.125)

    # group 0 inverter
    gate = INV_X + 0.42
    pen.box("diff", INV_X, Y_NFET, INV_X + 0.99, Y_NFET + 0.42)
    pen.box("diff", INV_X, Y_PFET, INV_X + 0.99, Y_PFET + 0.84)
    gate_column(pen, gate, Y_NFET, Y_PFET + 0.84)
    poly_pad(pen, gate + 0.075, Y_PAD_BIT)
    rail_x = INV_X + 0.145
    out_x = gate + 0.15 + 0.19 + 0.085
    diff_contact(pen, rail_x, n_mid)
    diff_contact(pen, rail_x, p_mid)
    diff_contact(pen, out_x, n_mid)
    diff_contact(pen, out_x, p_mid)
    pen.box("li", rail_x - 0.085, Y_PTAP + 0.04, rail_x + 0.085, n_mid)
    pen.box("li", rail_x - 0.085, p_mid, rail_x + 0.085, Y_NTAP + 0.2)
    drive_riser(pen, out_x, p_mid + 0.165)
    crossings.append(out_x)

    # groups 1 to 3: NAND/NOR gating
    for group in (1, 2, 3):
        ox = GROUP_ORIGIN[group]
        gates = [ox + x for x in GATE_LEFT]
        regions = [ox + x for x in REGION_X]
        pen.box("diff", ox, Y_NFET, ox + GROUP_W, Y_NFET + 0.42)
        pen.box("diff", ox, Y_PFET, ox + GROUP_W, Y_PFET + 0.84)
        for x in gates:
            gate_column(pen, x, Y_NFET, Y_PFET + 0.84)
        poly_pad(pen, gates[0] + 0.075, Y_PAD_EH)
        poly_pad(pen, gates[1] + 0.075, Y_PAD_BIT)
        poly_pad(pen, gates[2] + 0.075, Y_PAD_EH)
        pen.cut("via", gates[0] + 0.075, Y_PAD_EH)
        pen.cut("via", gates[2] + 0.075, Y_PAD_EH)

        # nfets: vss | engage | mid | bit | sd | hold | vss
        for index in (0, 2, 3):
            diff_contact(pen, regions[index], n_mid)
        for index in (0, 3):
            pen.box("li", regions[index] - 0.085, Y_PTAP + 0.04, regions[index] + 0.085, n_mid)
        # pfets: mid | engage | vdd | bit | mid | hold | sd
        for index in range(4):
            diff_contact(pen, regions[index], p_mid)
        pen.box("li", regions[1] - 0.085, p_mid, regions[1] + 0.085, Y_NTAP + 0.2)
        pen.cut("mcon", regions[0], p_mid)
        pen.cut("mcon", regions[2], p_mid)
        pen.box("met1", regions[0] - 0.145, p_mid - 0.14, regions[2] + 0.145, p_mid + 0.14)

        # drive node from the capacitors through the nfet to the pfet
        x = regions[2]
        drive_riser(pen, x, Y_JOG + 0.17)
        pen.box("li", x - 0.085, Y_JOG, regions[3] + 0.085, Y_JOG + 0.17)
        pen.box("li", regions[3] - 0.085, Y_JOG, regions[3] + 0.085, p_mid)
        crossings.append(x)

    # bit line across the unit
    pen.box("met1", 0.20, Y_PAD_BIT - 0.16, UNIT_W - 0.20, Y_PAD_BIT + 0.16)

    # vss rail: p-tap strip, li broken where the drive nodes cross
    pen.box("tap", 0, Y_PTAP, UNIT_W, Y_PTAP + 0.41)
    pen.box("psdm", 0, Y_PTAP - 0.125, UNIT_W, Y_PTAP + 0.535)
    rail = db.Region(db.Box(0, dbu(Y_PTAP + 0.04), dbu(UNIT_W), dbu(Y_PTAP + 0.37)))
    for x in crossings:
        rail -= db.Region(db.Box(dbu(x - 0.255), 0, dbu(x + 0.255), dbu(UNIT_H)))
    cell.shapes(pen.layer(LAYERS["li"])).insert(rail)
    for x in rail_contacts(rail):
        pen.cut("licon", x, Y_VSS_RAIL)
        pen.cut("mcon", x, Y_VSS_RAIL)
    pen.box("met1", 0, Y_VSS_RAIL - 0.145, UNIT_W, Y_VSS_RAIL + 0.145)

    # vdd rail: n-tap strip
    pen.box("tap", 0, Y_NTAP, UNIT_W, Y_NTAP + 0.41)
    pen.box("nsdm", 0, Y_NTAP - 0.125, UNIT_W, Y_NTAP + 0.535)
    pen.box("li", 0, Y_NTAP + 0.04, UNIT_W, Y_NTAP + 0.37)
    x = 0.25
    while x < UNIT_W:
        pen.cut("licon", x, Y_VDD_RAIL)
        pen.cut("mcon", x, Y_VDD_RAIL)
        x += 0.5
    pen.box("met1", 0, Y_VDD_RAIL - 0.225, UNIT_W, Y_VDD_RAIL + 0.225)

    # wells and implants
    pen.box("nwell", 0, Y_NWELL, UNIT_W, Y_NTAP + 0.59)
    pen.box("nsdm", 0, Y_CAP - 0.125, UNIT_W, Y_CAP + 0.545)
    pen.box("nsdm", 0, Y_NFET - 0.125, UNIT_W, Y_NFET + 0.545)
    pen.box("psdm", 0, Y_PFET - 0.125, UNIT_W, Y_PFET + 1.04)
    pen.box("lvtn", 0, Y_CAP - 0.18, UNIT_W, Y_CAP + 0.60)
    pen.box("npc", 0, Y_OUTP_BUS - 0.06, UNIT_W, Y_OUTP_BUS + 0.31)
    pen.box("npc", 0, Y_OUTN_BUS - 0.06, UNIT_W, Y_OUTN_BUS + 0.31)
    pen.box("npc", 0, Y_PAD_EH - 0.185, UNIT_W, Y_PAD_BIT + 0.185)
    return cell


def rail_contacts(rail):
    """Contact positions on a 0.5 um pitch where the li rail covers them by 0.08 across."""
    keep = rail.sized(-dbu(0.165), 0, 2)
    spots = []
    x = 0.25
    while x < UNIT_W:
        probe = db.Region(db.Box(dbu(x) - 1, dbu(Y_VSS_RAIL) - 1, dbu(x) + 1, dbu(Y_VSS_RAIL) + 1))
        if (probe - keep).is_empty():
            spots.append(x)
        x += 0.5
    return spots


# fine array

def track_y(index):
    return 0.35 + TRACK_PITCH * index


def slot_x(row):
    """Bit line of the unit in this row: group 0's free column, then the bit gates' columns."""
    return 2.10 if row == 0 else GROUP_ORIGIN[row] + GATE_LEFT[1] + 0.075


class Array:
    """Four rows of twelve units with their therm tracks, straps, ring columns and guard ring."""

    def __init__(self, pen, rows=4, cols=12):
        self.pen = pen
        self.rows = rows
        self.cols = cols
        self.width = cols * UNIT_W
        self.height = rows * UNIT_H
        self.therm_x = [-2.2 - 0.6 * k for k in range(6)]
        self.left = -5.8
        self.bottom = -2.4
        self.bus_y = [self.height + 2.4 + 2.0 * n for n in range(len(RING))]

    def vline(self, x, y1, y2, y1_cut="via", y2_cut="via"):
        """met2 between two ends, each a new via or via2, one drawn elsewhere ("on via",
        "on via2"), or a bare end (None)."""
        ext = {"via": 0.16, "via2": 0.185, "on via": 0.16, "on via2": 0.185, None: 0.0}
        low, high = (y1, y1_cut), (y2, y2_cut)
        if y1 > y2:
            low, high = high, low
        self.pen.box("met2", x - M2_W / 2, low[0] - ext[low[1]],
                     x + M2_W / 2, high[0] + ext[high[1]])
        for y, cut in (low, high):
            if cut in ("via", "via2"):
                self.pen.cut(cut, x, y)

    def track(self, y, x1, x2):
        self.pen.box("met3", x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)

    def draw(self, unit):
        pen = self.pen
        for row in range(self.rows):
            for col in range(self.cols):
                pen.cell.insert(db.CellInstArray(unit.cell_index(),
                                                 db.Trans(dbu(col * UNIT_W), dbu(row * UNIT_H))))
                self.straps(row, col)
            self.row_lines(row)
        for col in range(self.cols):
            self.ring_columns(col)
        self.guard_ring()

    def preset_on(self, row):
        return row < 2

    def ring_columns(self, col):
        """Every unit of a column loads one stage, so its outputs rise straight to the bus."""
        ux = col * UNIT_W
        stage = col % 3
        for x, bus, net in ((OUTP_X, Y_OUTP_BUS, RING[2 * stage]),
                            (OUTN_X, Y_OUTN_BUS, RING[2 * stage + 1])):
            top = self.bus_y[RING.index(net)]
            self.pen.box("met2", ux + x - 0.07, bus + 0.125, ux + x + 0.07, top)
            for row in range(self.rows):
                y = row * UNIT_H + bus + 0.125
                self.pen.box("met2", ux + x - 0.13, y - 0.16, ux + x + 0.13, y + 0.16)
            self.vline(ux + x, top - 0.2, top, None, "via2")

    def straps(self, row, col):
        ux, uy = col * UNIT_W, row * UNIT_H
        for group in (1, 2, 3):
            engage_x = ux + GROUP_ORIGIN[group] + GATE_LEFT[0] + 0.075
            hold_x = ux + GROUP_ORIGIN[group] + GATE_LEFT[2] + 0.075
            pad = uy + Y_PAD_EH
            therm = uy + track_y(group - 1)
            if self.preset_on(row):
                self.vline(engage_x, pad, uy + Y_VDD_RAIL, "on via", "via")
                self.vline(hold_x, pad, therm, "on via", "via2")
            else:
                self.vline(engage_x, pad, therm, "on via", "via2")
                self.vline(hold_x, pad, uy + Y_VSS_RAIL, "on via", "via")

        # bit line down to the bottom edge
        x = ux + slot_x(row)
        self.vline(x, uy + Y_PAD_BIT, self.bottom, "via", None)
        bit = row * self.cols + col
        pen = self.pen
        pen.pin("met2", x - 0.1, self.bottom + 0.05, x + 0.1, self.bottom + 0.35, f"fine_{bit}")

    def row_lines(self, row):
        pen = self.pen
        uy = row * UNIT_H
        for group in (1, 2, 3):
            name = f"therm_{group}_b" if self.preset_on(row) else f"therm_{group}"
            column = self.therm_x[group - 1 + (0 if self.preset_on(row) else 3)]
            y = uy + track_y(group - 1)
            self.track(y, self.left, self.width)
            if row % 2 == 0:
                pen.pin("met3", self.left + 0.05, y - 0.15, self.left + 0.35, y + 0.15, name)
                if row + 1 < self.rows:
                    self.vline(column, y, y + UNIT_H, "via2", "via2")

        # n-taps at the row ends need the well 0.18 around them
        pen.box("nwell", -0.3, uy + Y_NWELL, self.width + 0.3, uy + Y_NTAP + 0.59)

        # and their implants 0.125 beyond them (nsd.5a, psd.5a)
        pen.box("psdm", -0.125, uy + Y_PTAP - 0.125, self.width + 0.125, uy + Y_PTAP + 0.535)
        pen.box("nsdm", -0.125, uy + Y_NTAP - 0.125, self.width + 0.125, uy + Y_NTAP + 0.535)

        # rails: vss to the guard ring, vdd to its join column inside the ring
        pen.box("met1", -1.4, uy + Y_VSS_RAIL - 0.145, self.width + 1.4, uy + Y_VSS_RAIL + 0.145)
        pen.box("met1", -0.71, uy + Y_VDD_RAIL - 0.225, self.width, uy + Y_VDD_RAIL + 0.225)
        if 0 < row < self.rows - 1:
            pen.cut("via", -0.55, uy + Y_VDD_RAIL)
        if row == 0:
            pen.pin("met1", -0.5, Y_VDD_RAIL - 0.15, -0.1, Y_VDD_RAIL + 0.15, "vdd")

    def guard_ring(self):
        pen = self.pen
        x1, y1, x2, y2 = -1.6, -1.6, self.width + 1.6, self.height + 1.6
        sides = [(x1, y1, x2, y1 + 0.41), (x1, y2 - 0.41, x2, y2),
                 (x1, y1, x1 + 0.41, y2), (x2 - 0.41, y1, x2, y2)]
        for bx1, by1, bx2, by2 in sides:
            pen.box("tap", bx1, by1, bx2, by2)
            pen.box("psdm", bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
            pen.box("li", bx1 + 0.04, by1 + 0.04, bx2 - 0.04, by2 - 0.04)
            pen.box("met1", bx1 - 0.02, by1 - 0.02, bx2 + 0.02, by2 + 0.02)
        for bx1, by1, bx2, by2 in sides:
            horizontal = bx2 - bx1 > by2 - by1
            length = (bx2 - bx1) if horizontal else (by2 - by1)
            start = 0.3 if horizontal else 0.8
            count = int((length - 2 * start) / 0.5) + 1
            for k in range(count):
                t = start + 0.5 * k
                x = bx1 + t if horizontal else (bx1 + bx2) / 2
                y = (by1 + by2) / 2 if horizontal else by1 + t
                pen.cut("licon", x, y)
                pen.cut("mcon", x, y)
        pen.pin("met1", x1 + 0.05, self.height / 2, x1 + 0.35, self.height / 2 + 0.3, "vss")

        # vdd join inside the ring
        self.vline(-0.55, Y_VDD_RAIL, (self.rows - 1) * UNIT_H + Y_VDD_RAIL, "via", "via")

    def ring_columns_taps(self):
        taps = {net: [] for net in RING}
        for col in range(self.cols):
            stage = col % 3
            taps[RING[2 * stage]].append(col * UNIT_W + OUTP_X)
            taps[RING[2 * stage + 1]].append(col * UNIT_W + OUTN_X)
        return taps


# ring bus and stages

STAGE_NETS = [
    {"inp": "outn", "inn": "outp", "outp": "s1p", "outn": "s1n"},
    {"inp": "s1p", "inn": "s1n", "outp": "s2p", "outn": "s2n"},
    {"inp": "s2p", "inn": "s2n", "outp": "outp", "outn": "outn"},
]
BUS = RING + ["nbias"]
VSS_JOINS = [6.0, 14.0, 26.0, 34.0]


def centre_x(box):
    return round((box.left + box.right) / 2 / GRID) * GRID


def clear_of(x, others, gap=0.5):
    return all(abs(x - other) >= gap for other in others)


def stage_origin(array, stage_width, pins):
    """Left edge of the three stages, as near the array's centre as keeps every riser through
    the bus clear of the array's columns."""
    columns = [x for xs in array.ring_columns_taps().values() for x in xs]
    risers = [centre_x(pins[name][1]) for name in ("inp", "inn", "outp", "outn", "nbias")]
    centre = (array.width - 3 * stage_width) / 2
    for step in range(400):
        x0 = round((centre + (step // 2) * 0.05 * (1 if step % 2 else -1)) / GRID) * GRID
        if all(clear_of(x0 + k * stage_width + x, columns) for k in range(3) for x in risers):
            return x0
    raise ValueError("no stage position clears the array's columns")


def vss_joins(sx, taken):
    """vss risers near their nominal places, moved off the columns and stubs around them."""
    joins = []
    for nominal in VSS_JOINS:
        for step in range(60):
            x = round((sx + nominal + (step // 2) * 0.1 * (1 if step % 2 else -1)) / GRID) * GRID
            if clear_of(x, taken):
                joins.append(x)
                break
    return joins


def assemble(pen, array, stage=None, pins=None):
    """Ring bus over the array, and the three stages above it with their risers."""
    taps = array.ring_columns_taps()
    bus_y = dict(zip(BUS, array.bus_y + [array.bus_y[-1] + 2.0]))
    if stage is not None:
        taps["nbias"] = []
        width = pins["vdd"][1].right - pins["vdd"][1].left
        x0 = stage_origin(array, width, pins)
        y0 = bus_y["nbias"] + 1.0
        columns = [x for xs in taps.values() for x in xs]
        for k, nets in enumerate(STAGE_NETS):
            sx = x0 + k * width
            pen.cell.insert(db.CellInstArray(stage.cell_index(), db.Trans(dbu(sx), dbu(y0))))
            for pin, net in list(nets.items()) + [("nbias", "nbias")]:
                x = sx + centre_x(pins[pin][1])
                pen.box("met2", x - 0.07, bus_y[net], x + 0.07, y0 + 0.3)
                pen.box("met2", x - 0.14, bus_y[net] - 0.185, x + 0.14, bus_y[net] + 0.185)
                pen.cut("via2", x, bus_y[net])
                taps[net].append(x)

            # vss from the guard ring to the stage's bottom rail
            rail = y0 + (pins["vss"][1].bottom + pins["vss"][1].top) / 2
            stubs = [sx + centre_x(pins[name][1])
                     for name in ("inp", "inn", "outp", "outn", "nbias")]
            for x in vss_joins(sx, columns + stubs):
                array.vline(x, array.height + 1.395, rail, "via", "via2")

        # vdd from the array's join column to the stages' top rail, both rails out to the
        # left edge for their port texts
        rail = pins["vdd"][1]
        top = y0 + (rail.bottom + rail.top) / 2
        array.vline(-0.55, (array.rows - 1) * UNIT_H + Y_VDD_RAIL, top, "on via", "via2")
        for name in ("vdd", "vss"):
            rail = pins[name][1]
            y = y0 + (rail.bottom + rail.top) / 2
            pen.box("met3", array.left, y - 0.5, x0, y + 0.5)
            pen.pin("met3", array.left + 0.05, y - 0.15, array.left + 0.35, y + 0.15, name)

    for net, xs in taps.items():
        if not xs:
            continue
        y = bus_y[net]
        left = array.left if net == "nbias" else min(xs) - 0.3
        if net == "nbias":
            array.track(y, left, max(xs) + 0.3)
        else:
            pen.box("met3", left, y - 0.15, max(xs) + 0.3, y + 0.15)
            for x in xs:
                pen.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        pen.pin("met3", left + 0.05, y - 0.15, left + 0.35, y + 0.15, net)


def build(path, rows=4, cols=12, stages=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("osc_core")
    unit = draw_unit(layout)
    pen = Pen(layout, top)
    array = Array(pen, rows, cols)
    array.draw(unit)
    if stages:
        stage, pins = draw_stage(layout)
        assemble(pen, array, stage, pins)
    else:
        assemble(pen, array)
    top.flatten(-1, True)
    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
    layout.write(path)
    return top.bbox()


def main(path):
    build(path)


if __name__ == "__main__":
    main(sys.argv[1])
