import sys
from dataclasses import dataclass, field

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "capm": (89, 44), "met3_label": (70, 5), "boundary": (235, 4),
}

FIRST = ["a", "h"]        # nearest the rows' ends
PORTS = "vin h fb out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd vss".split()

# C1 trim unit, also xc1_cin in cells/sample_net.sp
CIN_SIDE = 2.2


# DEVICE TABLE
# An island is one diffusion: its contact columns and the gates between them, left to right.
# A finger whose gate and both columns are on one net is a dummy, which LVS drops.
@dataclass
class Island:
    w: float
    l: float
    columns: str
    gates: str
    bulk: str = ""


@dataclass
class Group:
    name: str
    kind: str                 # "n" or "p"
    well: str = ""            # net of a shared n-well, or "" for one well per island
    islands: list = field(default_factory=list)


def dummy(w, l, net):
    return Island(w, l, f"{net} {net}", net)


ROWS = [
    [
        Group("n_pair", "n", islands=[
            dummy(3.875, 7.75, "vss"),
            Island(3.875, 7.75, "in1 tn in2 tn in1", "sph spf spf sph"),        # xmnph, xmnpf
            dummy(3.875, 7.75, "vss"),
        ]),
        Group("n_sinks", "n", islands=[
            dummy(6.7, 4.5, "vss"),
            Island(6.7, 4.5, "vss snh", "nb"),                                  # xmnsh
            Island(6.7, 4.5, "snf vss snf", "nb nb"),                           # xmnsf
            Island(6.7, 4.5, "snh vss", "nb"),
            dummy(6.7, 4.5, "vss"),
            Island(8.1, 4.5, "vss tn vss", "nb nb"),                            # xmnt
            Island(0.42, 1.5, "vss snh", "phi4"),                               # xmnb
        ]),
        Group("n_diodes", "n", islands=[
            dummy(5, 2, "vss"),
            Island(5, 2, "vss dph", "dph"),                                     # xmndh
            Island(5, 2, "dpf vss dpf", "dpf dpf"),                             # xmndf
            Island(5, 2, "dph vss", "dph"),
            dummy(5, 2, "vss"),
            Island(6, 2, "vss tp", "dpf"),                                      # xmngp
        ]),
        Group("n_followers", "n", islands=[
            dummy(7.5, 2, "vss"),
            Island(7.5, 2, "snh dnh snh", "h h"),                               # xmnfh
            Island(7.5, 2, "snf dnf snf", "fb fb"),                             # xmnff
            Island(7.5, 2, "snf dnf snf", "fb fb"),
            Island(7.5, 2, "snh dnh snh", "h h"),
            dummy(7.5, 2, "vss"),
        ]),
        Group("switch_n", "n", islands=[
            Island(10, 0.5, "vin a vin a vin", "phi1 phi1 phi1 phi1"),          # xsw1n
            Island(4, 0.5, "a h a", "phi2 phi2"),                               # xsw2n
            Island(1, 0.5, "a out", "phi3"),                                    # xsw3n
        ]),
    ],
    [
        Group("p_sources", "p", "vdd", islands=[
            dummy(16.875, 9, "vdd"),
            Island(16.875, 9, "vdd sph", "pb"),                                 # xmpsh
            Island(16.875, 9, "spf vdd spf", "pb pb"),                          # xmpsf
            Island(16.875, 9, "sph vdd", "pb"),
            dummy(16.875, 9, "vdd"),
            Island(13.5, 9, "vdd tp vdd tp", "pb pb pb"),                       # xmpt
            Island(0.5, 0.5, "vdd sph", "phi4b"),                               # xmpb
        ]),
        Group("p_diodes", "p", "vdd", islands=[
            dummy(10, 2, "vdd"),
            Island(10, 2, "vdd dnh", "dnh"),                                    # xmpdh
            Island(10, 2, "dnf vdd dnf", "dnf dnf"),                            # xmpdf
            Island(10, 2, "dnh vdd", "dnh"),
            dummy(10, 2, "vdd"),
            Island(12, 2, "vdd tn", "dnf"),                                     # xmpgn
        ]),
        Group("switch_p", "p", "vdd", islands=[
            Island(10, 0.5, "vin a vin a vin a vin a vin", "phi1b " * 8),      # xsw1p
            Island(6, 0.5, "a h", "phi2b"),                                     # xsw2p
            Island(1, 0.5, "a out", "phi3b"),                                   # xsw3p
        ]),
    ],
    [
        Group("p_pair", "p", "vdd", islands=[
            dummy(11, 5.5, "vdd"),
            Island(11, 5.5, "ip1 tp ip2 tp ip1", "snh snf snf snh"),            # xmpph, xmppf
            dummy(11, 5.5, "vdd"),
        ]),
        Group("p_followers", "p", islands=[
            Island(15, 2, "sph sph dph sph", "sph h h", "sph"),                 # xmpfh
            Island(15, 2, "spf dpf spf", "fb fb", "spf"),                       # xmpff
            Island(15, 2, "spf dpf spf", "fb fb", "spf"),
            Island(15, 2, "sph dph sph sph", "h h sph", "sph"),
        ]),
    ],
]


# RULES (um)
GRID = 0.005
END = 0.42            # diffusion beyond the outer gates
INNER = 0.47          # diffusion between two gates
CUT = 0.17            # licon and mcon
PAD_GAP = 0.30        # diffusion to the gate contact pad
RING = 0.45           # tap ring width
RING_MARGIN = 0.8     # diffusion or pad to the ring
WELL_MARGIN = 0.4     # ring to the n-well edge
ISLAND_GAP = 1.2
WELL_ISLAND_GAP = 3.0
GROUP_GAP = 3.5
TRACK_PITCH = 0.6
TRACK = 0.32
LINE = 0.23
SPINE_PITCH = 1.0
SPINE = 0.4


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cell = self.top
        self.index = {key: self.layout.layer(*number) for key, number in LAYER.items()}
        self.lines = {}        # net -> [(x, y_bottom)] met1 lines waiting for their track

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def line(self, net, x, y_bottom):
        self.lines.setdefault(net, []).append((x, y_bottom))


def cuts(low, high, pitch, margin):
    """Centres of contacts of side CUT between low and high."""
    room = high - low - 2 * margin
    count = max(1, int((room - CUT) / pitch + 1e-9) + 1)
    start = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [round(start + k * pitch, 4) for k in range(count)]


# MOS ISLAND
def island_length(island):
    fingers = len(island.gates.split())
    return 2 * END + fingers * island.l + (fingers - 1) * INNER


def draw_island(canvas, island, x0):
    """Diffusion from (x0, 0); gate pads below it, every terminal a met1 line going up."""
    columns, gates = island.columns.split(), island.gates.split()
    assert len(columns) == len(gates) + 1, island
    length, w, pitch = island_length(island), island.w, island.l + INNER
    canvas.box("diff", x0, 0, x0 + length, w)

    # contact columns
    last = len(columns) - 1
    for k, net in enumerate(columns):
        if k == 0:
            centre = x0 + END - 0.1 - CUT / 2
        elif k == last:
            centre = x0 + END + (last - 1) * pitch + island.l + 0.1 + CUT / 2
        else:
            centre = x0 + END + (k - 1) * pitch + island.l + INNER / 2
        centres = cuts(0, w, 0.34, 0.06)
        for y in centres:
            canvas.square("licon", centre, y, CUT)
        canvas.box("li", centre - CUT / 2, centres[0] - CUT / 2 - 0.08, centre + CUT / 2, centres[-1] + CUT / 2 + 0.08)
        mcons = cuts(centres[0] - CUT / 2, centres[-1] + CUT / 2, 0.36, 0.0)
        for y in mcons:
            canvas.square("mcon", centre, y, CUT)
        canvas.line(net, centre, mcons[0] - CUT / 2 - 0.06)

    # gates with their contact pads below the diffusion
    pad_y = -PAD_GAP - 0.165
    for k, net in enumerate(gates):
        x = x0 + END + k * pitch
        centre = x + island.l / 2
        canvas.box("poly", x, -PAD_GAP - 0.33, x + island.l, w + 0.2)
        canvas.square("licon", centre, pad_y, CUT)
        canvas.box("li", centre - CUT / 2, pad_y - 0.195, centre + CUT / 2, pad_y + 0.195)
        canvas.square("mcon", centre, pad_y, CUT)
        canvas.box("npc", centre - 0.2, pad_y - 0.2, centre + 0.2, pad_y + 0.2)
        canvas.line(net, centre, pad_y - CUT / 2 - 0.06)
    return length


def draw_ring(canvas, kind, net, x1, y1, x2, y2):
    """Tap ring whose inner edge is (x1, y1, x2, y2), tied to net by a met1 line from its top left."""
    implant = "psdm" if kind == "p" else "nsdm"
    outer = (x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    sides = [(outer[0], outer[1], x1, outer[3]), (x2, outer[1], outer[2], outer[3]),
             (x1, outer[1], x2, y1), (x1, y2, x2, outer[3])]
    for side in sides:
        canvas.box("tap", *side)
        canvas.box("li", *side)
        canvas.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    middle = x1 - RING / 2, y1 - RING / 2, x2 + RING / 2, y2 + RING / 2
    for x in cuts(outer[0], outer[2], 0.34, 0.2):
        canvas.square("licon", x, middle[1], CUT)
        canvas.square("licon", x, middle[3], CUT)
    for y in cuts(y1 + 0.2, y2 - 0.2, 0.34, 0.0):
        canvas.square("licon", middle[0], y, CUT)
        canvas.square("licon", middle[2], y, CUT)
    canvas.square("mcon", middle[0], middle[3], CUT)
    canvas.line(net, middle[0], middle[3] - CUT / 2 - 0.06)
    return outer


def draw_islands(canvas, kind, islands, x0):
    """Islands side by side from x0 with their implant; returns their extent."""
    x, top, gap = x0, 0.0, ISLAND_GAP
    for island in islands:
        x += draw_island(canvas, island, x) + gap
        top = max(top, island.w)
    right = x - gap
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x0 - 0.125, -0.125, right + 0.125, top + 0.125)
    if kind == "n":
        canvas.box("hvntm", x0 - 0.185, -0.185, right + 0.185, top + 0.185)
    return right, top


def draw_group(canvas, group, x0):
    """A matched group inside its guard ring; returns the outer box of the group."""
    bottom = -PAD_GAP - 0.33 - RING_MARGIN
    if group.kind == "n" or group.well:
        start = x0 + RING + RING_MARGIN + (WELL_MARGIN if group.well else 0)
        right, top = draw_islands(canvas, group.kind, group.islands, start)
        inner = (start - RING_MARGIN, bottom, right + RING_MARGIN, top + RING_MARGIN)
        ring_kind = "p" if group.kind == "n" else "n"
        outer = draw_ring(canvas, ring_kind, group.well or "vss", *inner)
        if group.well:
            outer = tuple(v + s * WELL_MARGIN for v, s in zip(outer, (-1, -1, 1, 1)))
            canvas.box("nwell", *outer)
        return outer

    # one n-well for each island, tied to the island's bulk, all in a p+ ring on vss
    start = x0 + 2 * RING + RING_MARGIN + WELL_MARGIN + 0.6
    x, well_boxes = start, []
    for island in group.islands:
        right, top = draw_islands(canvas, "p", [island], x)
        ring = draw_ring(canvas, "n", island.bulk, x - RING_MARGIN, bottom, right + RING_MARGIN, top + RING_MARGIN)
        well = (ring[0] - WELL_MARGIN, ring[1] - WELL_MARGIN, ring[2] + WELL_MARGIN, ring[3] + WELL_MARGIN)
        canvas.box("nwell", *well)
        well_boxes.append(well)
        x = well[2] + WELL_ISLAND_GAP + WELL_MARGIN + RING + RING_MARGIN
    inner = (well_boxes[0][0] - 0.6, well_boxes[0][1] - 0.6,
             well_boxes[-1][2] + 0.6, max(box[3] for box in well_boxes) + 0.6)
    return draw_ring(canvas, "p", "vss", *inner)




# ROWS AND CHANNELS
def net_order(nets):
    """a and h first, then the ports and the inner nets; vss left out."""
    rest = sorted(set(nets) - set(FIRST) - {"vss"}, key=lambda net: (net not in PORTS, net))
    return [net for net in FIRST if net in nets] + rest


def track_order(nets):
    """Tracks bottom up, every net between vss tracks."""
    order = ["vss"]
    for net in net_order(nets):
        order += [net, "vss"]
    return order


def draw_row(canvas, row, number):
    """A row of groups in its own cell, with every terminal line ending on a via to its track."""
    canvas.cell = canvas.layout.create_cell(f"row_{number}")
    canvas.lines = {}
    x, boxes = 0.0, []
    for group in row:
        boxes.append(draw_group(canvas, group, x))
        x = boxes[-1][2] + GROUP_GAP
    high = max(box[3] for box in boxes)
    starts = {net: min(x for x, _ in lines) for net, lines in canvas.lines.items()}
    tracks, order = [], track_order(canvas.lines)
    for k, net in enumerate(order):
        # a shield starts where the net below it starts
        start = starts.get(net, 1e9)
        if net == "vss":
            start = min(start, starts[tracks[-1][0]] if tracks else start, starts.get(order[k + 1], start) if k + 1 < len(order) else start)
        tracks.append((net, high + 1.0 + k * TRACK_PITCH, start))
    for net, lines in canvas.lines.items():
        y = next(y for name, y, _ in tracks if name == net)
        assert all(bottom < y for _, bottom in lines), net
        for x, bottom in lines:
            canvas.box("met1", x - LINE / 2, bottom, x + LINE / 2, y)
            canvas.square("met1", x, y, 0.32)
            canvas.square("via1", x, y, 0.15)
    row_cell, canvas.cell = canvas.cell, canvas.top
    return row_cell, min(box[1] for box in boxes), tracks[-1][1] + TRACK, boxes[-1][2], tracks


def draw_transistors(canvas):
    """Rows stacked from y = 0, tracks joined by met3 spines at the right, every spine between vss spines."""
    placed, y = [], 0.0
    for number, row in enumerate(ROWS):
        row_cell, low, high, right, tracks = draw_row(canvas, row, number)
        shift = snap(y - low)
        canvas.top.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(db.DVector(0, shift))))
        placed.append([(net, track + shift, start) for net, track, start in tracks])
        y = high + shift + 2.5
    right = max(box.right for box in [canvas.top.dbbox()])
    canvas.box("hvi", -1.0, -1.0, right + 1.0, y)

    nets = {net for tracks in placed for net, _, _ in tracks}
    order = ["vss"] + [item for net in net_order(nets) for item in (net, f"vss {net}")]
    spine_x = {net: snap(right + 3.0 + k * SPINE_PITCH) for k, net in enumerate(order)}
    shields = [spine_x[name] for name in order if name.startswith("vss")]
    reach = {}
    for tracks in placed:
        for net, track_y, start in tracks:
            end = max(shields) if net == "vss" else spine_x[net]
            canvas.box("met2", start - 0.3, track_y - TRACK / 2, end + 0.3, track_y + TRACK / 2)
            for x in shields if net == "vss" else [spine_x[net]]:
                canvas.square("via2", x, track_y, 0.2)
            low, high = reach.get(net, (track_y, track_y))
            reach[net] = (min(low, track_y), max(high, track_y))
    for name in order:
        if name.startswith("vss "):
            reach[name] = reach["vss"]
    return spine_x, reach, y


def draw_spine(canvas, x, low, high):
    canvas.box("met3", x - SPINE / 2, low - 0.5, x + SPINE / 2, high + 0.5)


# MIM ARRAY
# Interleaved common centroid: a for C1, h for C2, c for the C1 trim unit at the centre,
# in a ring of dummies. Each gap between unit rows holds one bus, of a and h in turn,
# so that no a wire runs beside an h wire.
PATTERN = ["ahahaha", "hahchah", "ahahaha"]
GAP_NETS = "haha"
UNIT = 10.0
PITCH_X, PITCH_Y = 12.0, 14.0
SHEET_MARGIN = 2.0
BUS = 1.0


def via_field(canvas, layer, x1, y1, x2, y2, side, pitch):
    for x in cuts(x1, x2, pitch, 0.0):
        for y in cuts(y1, y2, pitch, 0.0):
            canvas.square(layer, x, y, side)


def draw_unit(canvas, x, y, side):
    """A MIM unit with its lower left corner at (x, y): capm, met4 plate and via3 field."""
    canvas.box("capm", x, y, x + side, y + side)
    canvas.box("met4", x, y, x + side, y + side)
    via_field(canvas, "via3", x + 0.5, y + 0.5, x + side - 0.5, y + side - 0.5, 0.2, 0.8)


def bus_y(row_bottom):
    return row_bottom - (PITCH_Y - UNIT) / 2


def draw_capacitors(canvas, x0, y0):
    """The array with its lower left dummy at (x0, y0); returns the bus spines and the sheet."""
    rows, columns = len(PATTERN), len(PATTERN[0])
    corner = lambda r, c: (x0 + (c + 1) * PITCH_X, y0 + (r + 1) * PITCH_Y)
    sheet = (x0 - SHEET_MARGIN, y0 - SHEET_MARGIN,
             corner(rows, columns)[0] + UNIT + SHEET_MARGIN, corner(rows, columns)[1] + UNIT + SHEET_MARGIN)
    canvas.box("met3", *sheet)
    left_spine = (sheet[0] - 4.0, sheet[0] - 2.0)
    right_spine = (sheet[2] + 2.0, sheet[2] + 4.0)

    for r in range(-1, rows + 1):
        for c in range(-1, columns + 1):
            x, y = corner(r, c)
            if 0 <= r < rows and 0 <= c < columns:
                kind = PATTERN[r][c]
                side = CIN_SIDE if kind == "c" else UNIT
                offset = (UNIT - side) / 2
                draw_unit(canvas, x + offset, y + offset, side)
                middle, tab = x + UNIT / 2, min(2.0, side) / 2
                net = "a" if kind in "ac" else "h"
                if GAP_NETS[r] == net:
                    canvas.box("met4", middle - tab, bus_y(y) - BUS / 2, middle + tab, y + offset)
                else:
                    canvas.box("met4", middle - tab, y + offset + side, middle + tab, bus_y(y + PITCH_Y) + BUS / 2)
                continue
            # dummy tied to the sheet through a tab outwards
            draw_unit(canvas, x, y, UNIT)
            if c == -1 or c == columns:
                edge = x - 1.4 if c == -1 else x + UNIT
                canvas.box("met4", edge, y + 3.0, edge + 1.4, y + UNIT - 3.0)
                via_field(canvas, "via3", edge + 0.4, y + 3.3, edge + 1.0, y + UNIT - 3.3, 0.2, 0.8)
            else:
                edge = y - 1.4 if r == -1 else y + UNIT
                canvas.box("met4", x + 3.0, edge, x + UNIT - 3.0, edge + 1.4)
                via_field(canvas, "via3", x + 3.3, edge + 0.4, x + UNIT - 3.3, edge + 1.0, 0.2, 0.8)

    # vss shields between neighbouring units of a row, on the sheet
    for r in range(rows):
        for c in range(-1, columns):
            x, y = corner(r, c)
            middle = x + UNIT + (PITCH_X - UNIT) / 2
            canvas.box("met4", middle - 0.3, y - 0.3, middle + 0.3, y + UNIT + 0.3)
            via_field(canvas, "via3", middle - 0.1, y + 0.5, middle + 0.1, y + UNIT - 0.5, 0.2, 0.8)

    # buses in the gaps between rows
    ends = {"a": (left_spine[0], corner(0, columns - 1)[0] + UNIT),
            "h": (corner(0, 0)[0], right_spine[1])}
    for gap, net in enumerate(GAP_NETS):
        y = bus_y(corner(gap, 0)[1])
        canvas.box("met4", ends[net][0], y - BUS / 2, ends[net][1], y + BUS / 2)
    top = bus_y(corner(rows, 0)[1]) + BUS / 2
    return left_spine, right_spine, top, sheet


def build(path):
    canvas = Canvas("acc_core")
    spine_x, reach, rows_top = draw_transistors(canvas)

    # capacitor array above the rows, fed from the a and h spines
    feed_a, feed_h = rows_top + 2.0, rows_top + 5.0
    left_spine, right_spine, bus_top, sheet = draw_capacitors(canvas, 6.0, rows_top + 12.0)
    canvas.box("met4", left_spine[0], feed_a - 0.8, left_spine[1], bus_top)
    canvas.box("met4", right_spine[0], feed_h - 0.6, right_spine[1], bus_top - PITCH_Y)

    # a: met4 spine down to met5, across to the a spine, down to met3
    canvas.box("met5", left_spine[0], feed_a - 0.8, spine_x["a"] + 0.8, feed_a + 0.8)
    via_field(canvas, "via4", left_spine[0] + 0.2, feed_a - 0.6, left_spine[1] - 0.2, feed_a + 0.6, 0.8, 1.6)
    canvas.square("via4", spine_x["a"], feed_a, 0.8)
    canvas.square("met4", spine_x["a"], feed_a, 1.2)
    canvas.square("via3", spine_x["a"], feed_a, 0.2)
    canvas.square("met3", spine_x["a"], feed_a, 0.4)

    # h: met4 across to the h spine
    canvas.box("met4", right_spine[0], feed_h - 0.6, spine_x["h"] + 0.6, feed_h + 0.6)
    via_field(canvas, "via3", spine_x["h"] - 0.1, feed_h - 0.3, spine_x["h"] + 0.1, feed_h + 0.3, 0.2, 0.4)
    canvas.box("met3", spine_x["h"] - 0.3, feed_h - 0.6, spine_x["h"] + 0.3, feed_h + 0.6)

    # vss: met2 from the vss spine under the sheet
    sheet_y = sheet[1] + 1.0
    canvas.box("met2", sheet[2] - 3.0, sheet_y - 0.3, spine_x["vss"] + 0.3, sheet_y + 0.3)
    via_field(canvas, "via2", sheet[2] - 2.8, sheet_y - 0.1, sheet[2] - 1.0, sheet_y + 0.1, 0.2, 0.4)
    canvas.square("via2", spine_x["vss"], sheet_y, 0.2)

    ends = {"a": feed_a, "h": feed_h, "vss": sheet_y}
    for net, x in spine_x.items():
        low, high = reach[net]
        draw_spine(canvas, x, low, max(high, ends.get(net, high)))
        if net in PORTS:
            canvas.label("met3_label", net, x, low)

    canvas.top.flatten(True)
    extent = canvas.top.dbbox()
    canvas.box("boundary", extent.left, extent.bottom, extent.right, extent.top)
    canvas.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
