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

# fine unit frame
UNIT_W = 12.70
CAP_L = 0.235
GATE_L = 0.15
GATE_PITCH = 0.70
GROUP_ORIGIN = [None, 4.38, 7.22, 10.06]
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



# fine unit

def cap_strip(pen, x0, gates):
    """Gate capacitors on one diffusion, gates "p" on outp and "n" on outn, every source and
    drain contacted and joined by li above the strip."""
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
        gates = [ox + 0.42, ox + 1.12, ox + 1.82]
        regions = [ox + 0.145, ox + 0.845, ox + 1.545, ox + 2.245]
        pen.box("diff", ox, Y_NFET, ox + 2.39, Y_NFET + 0.42)
        pen.box("diff", ox, Y_PFET, ox + 2.39, Y_PFET + 0.84)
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
    return 2.10 if row == 0 else GROUP_ORIGIN[row] + 1.195


class Array:
    """Four rows of twelve units with their therm tracks, straps, guard ring and ring bus."""

    def __init__(self, pen, rows=4, cols=12):
        self.pen = pen
        self.rows = rows
        self.cols = cols
        self.width = cols * UNIT_W
        self.height = rows * UNIT_H
        self.therm_x = [-2.2 - 0.6 * k for k in range(6)]
        self.left = -5.8
        self.right = self.width + 1.6
        self.bottom = -2.4
        self.bus_y = [self.height + 2.4 + 2.0 * n for n in range(len(RING))]

    def vline(self, x, y1, y2, y1_cut="via", y2_cut="via"):
        """met2 between two ends, each a new via or via2, one drawn elsewhere ("on via",
        "on via2"), or a bare end (None)."""
        ext = {"via": 0.16, "via2": 0.185, "on via": 0.16, "on via2": 0.185, None: 0.0}
        low, high = (y1, y1_cut), (y2, y2_cut)
        if y1 > y2:
            low, high = high, low
        self.pen.box("met2", x - M2_W / 2, low[0] - ext[low[1]], x + M2_W / 2, high[0] + ext[high[1]])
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
            self.vline(ux + x, bus + 0.125, self.bus_y[RING.index(net)], "on via", "via2")

    def straps(self, row, col):
        ux, uy = col * UNIT_W, row * UNIT_H
        for group in (1, 2, 3):
            engage_x = ux + GROUP_ORIGIN[group] + 0.495
            hold_x = ux + GROUP_ORIGIN[group] + 1.895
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
                pen.box("met2", x - 0.15, bus_y[net] - 0.185, x + 0.15, y0 + 0.3)
                pen.cut("via2", x, bus_y[net])
                taps[net].append(x)

            # vss from the guard ring to the stage's bottom rail
            rail = y0 + (pins["vss"][1].bottom + pins["vss"][1].top) / 2
            stubs = [sx + centre_x(box) for _, box in pins.values()]
            for x in vss_joins(sx, columns + stubs):
                array.vline(x, array.height + 1.395, rail, "via", "via2")

        # vdd from the array's join column to the stages' top rail
        rail = pins["vdd"][1]
        top = y0 + (rail.bottom + rail.top) / 2
        array.vline(-0.55, (array.rows - 1) * UNIT_H + Y_VDD_RAIL, top, "on via", "via2")
        pen.box("met3", -0.75, y0 + rail.bottom, x0, y0 + rail.top)

    for net, xs in taps.items():
        if not xs:
            continue
        y = bus_y[net]
        left = array.left if net == "nbias" else min(xs) - 0.3
        array.track(y, left, max(xs) + 0.3)
        pen.pin("met3", left + 0.05, y - 0.15, left + 0.35, y + 0.15, net)


def build(path, rows=4, cols=12, draw_stage=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("osc_core")
    unit = draw_unit(layout)
    pen = Pen(layout, top)
    array = Array(pen, rows, cols)
    array.draw(unit)
    if draw_stage:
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
