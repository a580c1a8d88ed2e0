import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "capm": (89, 44), "met2_label": (69, 5), "met3_label": (70, 5),
    "boundary": (235, 4),
}

PORTS = "vin h fb out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd vss".split()
SUPPLIES = ["vdd", "vss"]
H_SIDE = ["h", "sph", "snh", "dph", "dnh"]
FB_SIDE = ["fb", "spf", "snf", "dpf", "dnf"]
TWIN = dict(zip(H_SIDE, FB_SIDE)) | dict(zip(FB_SIDE, H_SIDE))
MOVING = FB_SIDE + ["out"]   # nets that slew with the output while h floats
# out leaves SW3 downwards to the gate channel, because the h track of the switch band spans
# SW3 on its way to the h spine.
DOWNWARD = {"out"}

# BALANCE TRIM UNIT
# Its net and side are read from cells/sample_net.sp, so the drawing and the schematic carry
# the same unit.
SAMPLE_NET = Path(__file__).resolve().parent.parent / "cells" / "sample_net.sp"
TRIM = re.compile(r"^(xc\S*trim)\s+(a|h)\s+vss\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", re.MULTILINE)


def trim_unit(text):
    """The trim unit's net and side from the sampling network's cell file."""
    found = TRIM.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} trim units in the cell file, expected one")
    _, net, width, length = found[0]
    if float(width) != float(length):
        raise ValueError("the trim unit must be square")
    return net, float(width)


TRIM_NET, TRIM_SIDE = trim_unit(SAMPLE_NET.read_text())


# DEVICE SIZES
# W and L (um) of each device as in the cell files; the islands below split W into fingers.
SIZE = {
    "xmnfh": (30, 2), "xmnff": (30, 2),
    "xmnsh": (13.4, 4.5), "xmnsf": (13.4, 4.5),
    "xmpfh": (60, 2), "xmpff": (60, 2),
    "xmpsh": (33.75, 9), "xmpsf": (33.75, 9),
    "xmnph": (7.75, 7.75), "xmnpf": (7.75, 7.75),
    "xmnt": (16.2, 4.5),
    "xmpph": (22, 5.5), "xmppf": (22, 5.5),
    "xmpt": (40.5, 9),
    "xmnb": (0.42, 1.5),
    "xmpb": (0.5, 0.5),
    "xmpdh": (20, 2), "xmpdf": (20, 2), "xmpgn": (10, 2),
    "xmndh": (10, 2), "xmndf": (10, 2), "xmngp": (5, 2),
    "xmpkh": (6.75, 9), "xmpkf": (6.75, 9),
    "xmnkh": (2.68, 4.5), "xmnkf": (2.68, 4.5),
    "xsw1vn": (40, 0.5), "xsw1vp": (80, 0.5), "xsw1an": (40, 0.5), "xsw1ap": (80, 0.5),
    "xsw1gn": (1, 1), "xsw1gp": (2, 1),
    "xsw2n": (8, 0.5), "xsw2p": (12, 0.5),
    "xsw3n": (1, 0.5), "xsw3p": (1, 0.5),
}


# DEVICE TABLE
# An island is one diffusion of one device (or of a matched pair of equal size): its contact
# columns and the gates between them, left to right. fingers is the device's total finger count.
# A finger whose gate and both columns are on one net is a dummy, which LVS drops.
@dataclass
class Island:
    device: str
    fingers: int
    columns: str
    gates: str

    @property
    def w(self):
        return SIZE[self.device][0] / self.fingers

    @property
    def l(self):
        return SIZE[self.device][1]


@dataclass
class Group:
    name: str
    kind: str                 # "n" or "p"
    well: str = ""            # net of a shared n-well
    islands: list = field(default_factory=list)
    wells: list = field(default_factory=list)      # (bulk, islands) for one n-well per island set


def dummy(device, fingers, net):
    return Island(device, fingers, f"{net} {net}", net)


# Every finger of a matched group stands on its own single-gate island, so that all of them
# see the same diffusion edges. The kit's 5 V models shift the threshold with the distance
# from the gate to the diffusion edge (SA and SB), and a shared diffusion would give the
# inner and outer fingers different shifts.
def abba(device_a, device_b, rail, net_a, net_b, gate_a, gate_b):
    """A B B A, one island per finger, turned so that only rail columns face across a gap."""
    return [
        Island(device_a, 2, f"{net_a} {rail}", gate_a),
        Island(device_b, 2, f"{rail} {net_b}", gate_b),
        Island(device_b, 2, f"{net_b} {rail}", gate_b),
        Island(device_a, 2, f"{rail} {net_a}", gate_a),
    ]


def singles(device, fingers, rail, net, gate):
    """One island per finger, turned in turn so that neighbours face on the same net."""
    columns = [f"{rail} {net}", f"{net} {rail}"]
    return [Island(device, fingers, columns[k % 2], gate) for k in range(fingers)]


P_SOURCES = Group("p_sources", "p", "vdd", islands=[
    dummy("xmpsh", 2, "vdd"),
    *abba("xmpsh", "xmpsf", "vdd", "sph", "spf", "pb", "pb"),
    dummy("xmpsh", 2, "vdd"),
    *singles("xmpt", 3, "vdd", "tp", "pb"),
    Island("xmpb", 1, "vdd sph", "phi4b"),
])
N_PAIR = Group("n_pair", "n", islands=[
    dummy("xmnph", 2, "vss"),
    *abba("xmnph", "xmnpf", "tn", "in1", "in2", "sph", "spf"),
    dummy("xmnph", 2, "vss"),
])
N_DIODES = Group("n_diodes", "n", islands=[
    dummy("xmndh", 2, "vss"),
    *abba("xmndh", "xmndf", "vss", "dph", "dpf", "dph", "dpf"),
    dummy("xmndh", 2, "vss"),
    Island("xmngp", 1, "vss tp", "dpf"),
])
P_KEEP = Group("p_keep", "p", "vdd", islands=[
    dummy("xmpkh", 2, "vdd"),
    *abba("xmpkh", "xmpkf", "vdd", "dph", "dpf", "pb", "pb"),
    dummy("xmpkh", 2, "vdd"),
])
# Each follower island sits in its own n-well on its source. An n-well loads its net with
# 0.12 fF/um2, so the dummies sit in wells of their own on vdd at the ends of the row.
# The followers keep three-gate islands, because every island of either side has the same
# geometry and so the same set of SA and SB.
P_FOLLOWERS = Group("p_followers", "p", wells=[
    ("vdd", [dummy("xmpfh", 6, "vdd")]),
    ("sph", [Island("xmpfh", 6, "sph dph sph dph", "h h h")]),
    ("spf", [Island("xmpff", 6, "spf dpf spf dpf", "fb fb fb")]),
    ("spf", [Island("xmpff", 6, "dpf spf dpf spf", "fb fb fb")]),
    ("sph", [Island("xmpfh", 6, "dph sph dph sph", "h h h")]),
    ("vdd", [dummy("xmpfh", 6, "vdd")]),
])
# A dummy between the h and fb islands keeps the fb gates out of reach of the h gates.
# The two-gate islands are alike on both sides, as in the P followers.
N_FOLLOWERS = Group("n_followers", "n", islands=[
    dummy("xmnfh", 4, "vss"),
    Island("xmnfh", 4, "snh dnh snh", "h h"),
    dummy("xmnfh", 4, "vss"),
    Island("xmnff", 4, "snf dnf snf", "fb fb"),
    Island("xmnff", 4, "snf dnf snf", "fb fb"),
    dummy("xmnfh", 4, "vss"),
    Island("xmnfh", 4, "snh dnh snh", "h h"),
    dummy("xmnfh", 4, "vss"),
])
P_DIODES = Group("p_diodes", "p", "vdd", islands=[
    dummy("xmpdh", 2, "vdd"),
    *abba("xmpdh", "xmpdf", "vdd", "dnh", "dnf", "dnh", "dnf"),
    dummy("xmpdh", 2, "vdd"),
    Island("xmpgn", 1, "vdd tn", "dnf"),
])
N_KEEP = Group("n_keep", "n", islands=[
    dummy("xmnkh", 2, "vss"),
    *abba("xmnkh", "xmnkf", "vss", "dnh", "dnf", "nb", "nb"),
    dummy("xmnkh", 2, "vss"),
])
P_PAIR = Group("p_pair", "p", "vdd", islands=[
    dummy("xmpph", 2, "vdd"),
    *abba("xmpph", "xmppf", "tp", "ip1", "ip2", "snh", "snf"),
    dummy("xmpph", 2, "vdd"),
])
N_SINKS = Group("n_sinks", "n", islands=[
    dummy("xmnsh", 2, "vss"),
    *abba("xmnsh", "xmnsf", "vss", "snh", "snf", "nb", "nb"),
    dummy("xmnsh", 2, "vss"),
    *singles("xmnt", 2, "vss", "tn", "nb"),
    Island("xmnb", 1, "vss snh", "phi4"),
])
# SW1 is two tees, each a video half from vin and a C1 half to a. The NMOS tee is held at vdd
# through the hold (xsw1gp) and the PMOS tee at vss (xsw1gn). Each half has an island of its
# own with its tee on the outer columns, so a column on a quiet rail always stands between vin
# and a. The two video halves meet in the middle of the band, so that the vin track spans no a
# column, and SW2 ends the N group under the h spine.
# SW1 keeps to two fingers of 20 um or more, with a on the shared diffusion, because it stands
# off 3.75 V through the hold. Fingers under 20 um fall in bins of the kit's 5 V models whose
# GIDL has a width term, and ngspice's gmin adds about 5 pA on a for every finger.
SWITCH_P = Group("switch_p", "p", "vdd", islands=[
    Island("xsw1gp", 1, "vdd tee_n", "phi1"),
    Island("xsw3p", 1, "out a", "phi3b"),
    Island("xsw2p", 2, "a h a", "phi2b phi2b"),
    Island("xsw1ap", 2, "tee_p a tee_p", "phi1b phi1b"),
    Island("xsw1vp", 2, "tee_p vin tee_p", "phi1b phi1b"),
])
SWITCH_N = Group("switch_n", "n", islands=[
    Island("xsw1vn", 2, "tee_n vin tee_n", "phi1 phi1"),
    Island("xsw1an", 2, "tee_n a tee_n", "phi1 phi1"),
    Island("xsw1gn", 1, "tee_p vss", "phi1b"),
    Island("xsw3n", 1, "out a", "phi3"),
    Island("xsw2n", 2, "a h a", "phi2 phi2"),
])

# The switch band's upper channel holds vin nearest the group, where no other line crosses
# it, then a vss shield, the tees and the rest. The video line carries other pixels through
# the hold, while a is half of the floating hold node.
VIDEO_ORDER = ["vin", "vss", "tee_n", "tee_p", "a", "h", "vdd"]


# FLOORPLAN
# Bands top down, each centred on x = 0. The lower half is the upper half mirrored in y, so
# the followers' gate channels meet in the middle and every group sits between the groups
# it shares nets with.
BANDS = [
    [P_SOURCES], [N_PAIR], [N_DIODES, P_KEEP], [P_FOLLOWERS],
    [N_FOLLOWERS], [P_DIODES, N_KEEP], [P_PAIR], [N_SINKS],
]
FLIPPED = 4           # bands from here on are mirrored in y

# met3 verticals joining a net's tracks across bands (x in um); twins mirror about x = 0
# The tails pass the middle of the column more than 8 um (Magic's coupling halo) beyond the
# ends of the h tracks and the follower gates, and right of the column axis, clear of the h
# strap from the array.
VERTICAL = {
    "sph": -19.0, "spf": 19.0, "snh": -19.0, "snf": 19.0,
    "dph": -13.0, "dpf": 13.0, "dnh": -13.0, "dnf": 13.0,
    "h": -4.0, "fb": 4.0,
    "tp": 36.0, "tn": 40.0, "pb": -7.0, "nb": -7.0,
}
# fb crosses the h tracks of both follower gate channels on met4, over a vss met3 plate
# tied to the shield tracks beside them
LIFTED = {"fb"}
PLATE = 3.0           # half width of the plate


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
TRACK_PITCH = 0.8
SIDE_GAP = 1.2        # extra space between the sides, and on either side of the supply tracks
TRACK = 0.32
LINE = 0.23
CHANNEL_MARGIN = 0.9  # group edge to the nearest track
BAND_GAP = 1.0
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
        self.pins = []         # (net, x, y, direction): a met1 line from y towards its track

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pin(self, net, x, y, direction):
        self.pins.append((net, x, y, direction))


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
    """Diffusion from (x0, 0); source and drain lines go up, gate lines go down from pads below."""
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
        if net in DOWNWARD:
            canvas.pin(net, centre, mcons[-1] + CUT / 2 + 0.06, -1)
        else:
            canvas.pin(net, centre, mcons[0] - CUT / 2 - 0.06, 1)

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
        canvas.pin(net, centre, pad_y + CUT / 2 + 0.06, -1)
    return length


def draw_ring(canvas, kind, net, x1, y1, x2, y2):
    """Tap ring whose inner edge is (x1, y1, x2, y2), tied to net by a line up from its top left."""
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
    canvas.pin(net, middle[0], middle[3] - CUT / 2 - 0.06, 1)
    return outer


def draw_islands(canvas, kind, islands, x0):
    """Islands side by side from x0 with their implant; returns their extent."""
    x, top = x0, 0.0
    for island in islands:
        x += draw_island(canvas, island, x) + ISLAND_GAP
        top = max(top, island.w)
    right = x - ISLAND_GAP
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x0 - 0.125, -0.125, right + 0.125, top + 0.125)
    if kind == "n":
        canvas.box("hvntm", x0 - 0.185, -0.185, right + 0.185, top + 0.185)
    return right, top


def draw_group(canvas, group, x0):
    """A matched group inside its guard ring; returns the outer box of the group."""
    bottom = -PAD_GAP - 0.33 - RING_MARGIN
    if not group.wells:
        start = x0 + RING + RING_MARGIN + (WELL_MARGIN if group.well else 0)
        right, top = draw_islands(canvas, group.kind, group.islands, start)
        inner = (start - RING_MARGIN, bottom, right + RING_MARGIN, top + RING_MARGIN)
        ring_kind = "p" if group.kind == "n" else "n"
        outer = draw_ring(canvas, ring_kind, group.well or "vss", *inner)
        if group.well:
            outer = tuple(v + s * WELL_MARGIN for v, s in zip(outer, (-1, -1, 1, 1)))
            canvas.box("nwell", *outer)
        return outer

    # one n-well for each island set, tied to its bulk, all in a p+ ring on vss
    start = x0 + 2 * RING + RING_MARGIN + WELL_MARGIN + 0.6
    x, well_boxes = start, []
    for number, (bulk, islands) in enumerate(group.wells):
        mark = len(canvas.pins)
        right, top = draw_islands(canvas, "p", islands, x)
        ring = draw_ring(canvas, "n", bulk, x - RING_MARGIN, bottom, right + RING_MARGIN, top + RING_MARGIN)
        well = (ring[0] - WELL_MARGIN, ring[1] - WELL_MARGIN, ring[2] + WELL_MARGIN, ring[3] + WELL_MARGIN)
        canvas.box("nwell", *well)
        well_boxes.append(well)
        if bulk in SUPPLIES:
            outer = number == len(group.wells) - 1
            pins = canvas.pins[mark:]
            del canvas.pins[mark:]
            tie_dummy(canvas, bulk, ring, pins, outer)
        x = well[2] + WELL_ISLAND_GAP + WELL_MARGIN + RING + RING_MARGIN
    inner = (well_boxes[0][0] - 0.6, well_boxes[0][1] - 0.6,
             well_boxes[-1][2] + 0.6, max(box[3] for box in well_boxes) + 0.6)
    return draw_ring(canvas, "p", "vss", *inner)


def tie_dummy(canvas, net, ring, pins, right):
    """Ties a dummy well's columns and gates to its ring, and the ring to a tie point.

    A dummy well at the end of a row leaves its net through the band body to the supply
    vertical at the column edge, so the channels keep their tracks."""
    for _, x, y, direction in pins:
        end = ring[3] if direction > 0 else ring[1]
        canvas.box("li", x - CUT / 2, min(y, end), x + CUT / 2, max(y, end))
        canvas.box("met1", x - LINE / 2, min(y, end), x + LINE / 2, max(y, end))
    x = ring[2] - RING / 2 if right else ring[0] + RING / 2
    y = (ring[1] + ring[3]) / 2
    canvas.square("mcon", x, y, CUT)
    canvas.square("met1", x, y, 0.32)
    canvas.square("via1", x, y, 0.15)
    canvas.pin(net, x, y, 0)


# BANDS AND CHANNELS
def channel_order(nets, h_first):
    """Tracks from the group outwards: one side's nets, the others, the supplies, the other side's."""
    if "vin" in nets:
        assert nets <= set(VIDEO_ORDER), nets
        return [net for net in VIDEO_ORDER if net in nets]
    near, far = (H_SIDE, MOVING) if h_first else (MOVING, H_SIDE)
    rank = lambda net: (0 if net in near else 2 if net in SUPPLIES else 3 if net in far else 1, net)  # noqa: E731
    return sorted(nets, key=rank)


def channel_tracks(nets, edge, direction, h_first):
    """Track centres for the nets of one channel, from edge outwards in direction."""
    tracks, offset, previous = {}, CHANNEL_MARGIN, None
    for net in channel_order(nets, h_first):
        if previous is not None:
            offset += TRACK_PITCH
            sides = {previous, net}
            if sides & set(H_SIDE) and sides & set(MOVING) or len(sides & set(SUPPLIES)) == 1:
                offset += SIDE_GAP
        tracks[net] = edge + direction * offset
        previous = net
    return tracks, offset + TRACK / 2 + CHANNEL_MARGIN


def shielded(nets):
    """A channel that holds both sides and no supply gets a vss track between the sides."""
    if nets & set(H_SIDE) and nets & set(MOVING) and not nets & set(SUPPLIES):
        return nets | {"vss"}
    return nets


class Router:
    """Met1 lines up or down to met2 tracks in the channels, met3 verticals between channels."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = []      # [net, y, [x of pins and joints], channel, supply span]
        self.channels = 0
        self.joints = {}      # net -> [y] where the vertical must reach beyond its tracks
        self.free = set()     # channels whose tracks join no vertical
        self.ties = []        # (net, x, y) joined on met2 to the nearer supply vertical

    def add_channel(self, pins, tracks, supply=None):
        self.channels += 1
        spans = {}
        for net, x, y, _ in pins:
            self.canvas.box("met1", x - LINE / 2, min(y, tracks[net]), x + LINE / 2, max(y, tracks[net]))
            self.canvas.square("met1", x, tracks[net], 0.32)
            self.canvas.square("via1", x, tracks[net], 0.15)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            self.tracks.append([net, tracks[net], xs, self.channels, supply])
        # shield tracks with no pins of their own
        for net in set(tracks) - set(spans):
            self.tracks.append([net, tracks[net], [], self.channels, supply])
        return self.channels

    def track(self, net, channel):
        return next(track for track in self.tracks if track[0] == net and track[3] == channel)

    def draw(self, supply_x):
        canvas = self.canvas
        reach = {}
        for net, y, xs, channel, _ in self.tracks:
            if net in VERTICAL and channel not in self.free:
                xs.append(VERTICAL[net])
                low, high = reach.get(net, (y, y))
                reach[net] = (min(low, y), max(high, y))

        # twins in one channel get one symmetric span
        extent = {(net, channel): (min(xs), max(xs)) for net, _, xs, channel, _ in self.tracks if xs}
        for net, y, xs, channel, supply in self.tracks:
            joins = []
            if net in SUPPLIES and supply is None:
                left, right = -supply_x[net], supply_x[net]
                joins = [left, right]
            elif net in SUPPLIES:
                left, right = min(xs + [supply[net]]), max(xs + [supply[net]])
                joins = [supply[net]]
            else:
                left, right = extent[(net, channel)]
                # h and fb keep their own spans. A symmetric span would run each track
                # under the other's gate lines, and fb moves with the output under the held h.
                twin = extent.get((TWIN.get(net), channel))
                if twin and net not in ("h", "fb"):
                    half = max(abs(left), abs(right), abs(twin[0]), abs(twin[1]))
                    left, right = -half, half
                if net in VERTICAL and channel not in self.free:
                    joins = [VERTICAL[net]]
            canvas.box("met2", left - 0.3, y - TRACK / 2, right + 0.3, y + TRACK / 2)
            for x in joins:
                canvas.square("via2", x, y, 0.2)
                canvas.square("met3", x, y, 0.4)
            if net in PORTS and net not in SUPPLIES:
                canvas.label("met2_label", net, (left + right) / 2, y)

        for net, x, y in self.ties:
            edge = supply_x[net] if x > 0 else -supply_x[net]
            canvas.box("met2", min(x, edge) - 0.3, y - TRACK / 2, max(x, edge) + 0.3, y + TRACK / 2)
            canvas.square("via2", edge, y, 0.2)
            canvas.square("met3", edge, y, 0.4)

        for net, ys in self.joints.items():
            low, high = reach.get(net, (ys[0], ys[0]))
            reach[net] = (min([low] + ys), max([high] + ys))
        counts = {}
        for net, *_ in self.tracks:
            counts[net] = counts.get(net, 0) + 1
        for net, count in counts.items():
            assert count == 1 or net in VERTICAL or net in SUPPLIES, f"{net} has {count} tracks and no vertical"
        for net, (low, high) in reach.items():
            if net in SUPPLIES:
                continue
            x = VERTICAL[net]
            if net not in LIFTED:
                canvas.box("met3", x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)
                continue

            # lifted vertical over its vss plate
            canvas.box("met4", x - SPINE / 2, low - 0.3, x + SPINE / 2, high + 0.3)
            for y in (low, high):
                canvas.square("met3", x, y, 0.5)
                canvas.square("via3", x, y, 0.2)
                canvas.square("met4", x, y, 0.5)
            shields = [y for name, y, _, channel, _ in self.tracks
                       if name == "vss" and low < y < high and channel not in self.free]
            assert shields, f"{net} crosses no shield track"
            canvas.box("met3", x - PLATE, min(shields) - 0.3, x + PLATE, max(shields) + 0.3)
            for y in shields:
                canvas.square("via2", x, y, 0.2)


def band_cell(canvas, groups, number):
    """Groups side by side in a cell of their own; returns the cell, its box and its pins."""
    canvas.cell = canvas.layout.create_cell(f"band_{number}")
    canvas.pins = []
    x, boxes = 0.0, []
    for group in groups:
        boxes.append(draw_group(canvas, group, x))
        x = boxes[-1][2] + GROUP_GAP
    box = (boxes[0][0], min(b[1] for b in boxes), boxes[-1][2], max(b[3] for b in boxes))
    cell, canvas.cell = canvas.cell, canvas.top
    return cell, box, canvas.pins


def place(canvas, cell, box, pins, top, flip, router, h_first, left=None, supply=None):
    """Places a band with its channels below top, centred on x = 0 or from left.

    Returns the bottom of its lower channel, the band's half width, the y range of its groups
    and the ids of its upper and lower channels."""
    centre = (box[0] + box[2]) / 2 if left is None else box[0] - left
    sign = -1 if flip else 1
    moved = [(net, snap(x - centre), sign * y, sign * direction) for net, x, y, direction in pins]
    band_low, band_high = (-box[3], -box[1]) if flip else (box[1], box[3])
    up = [pin for pin in moved if pin[3] > 0]
    down = [pin for pin in moved if pin[3] < 0]
    upper_first, lower_first = h_first
    above, above_height = channel_tracks(shielded({pin[0] for pin in up}), 0.0, 1, upper_first)
    below, below_height = channel_tracks(shielded({pin[0] for pin in down}), 0.0, -1, lower_first)
    shift = snap(top - above_height - band_high)
    transform = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(-snap(centre), shift))
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), transform))
    shifted = lambda items: [(n, x, y + shift, d) for n, x, y, d in items]  # noqa: E731
    router.ties += [(net, x, y) for net, x, y, d in shifted(moved) if d == 0]
    upper = router.add_channel(shifted(up), {net: band_high + shift + y for net, y in above.items()}, supply)
    lower = router.add_channel(shifted(down), {net: band_low + shift + y for net, y in below.items()}, supply)
    body = (band_low + shift, band_high + shift)
    return band_low + shift - below_height, (box[2] - box[0]) / 2, body, (upper, lower)


def draw_transistors(canvas, router):
    """Bands stacked down from y = 0; returns the column's half width, bottom and group y ranges."""
    top, half, bodies = 0.0, 0.0, []
    for number, groups in enumerate(BANDS):
        cell, box, pins = band_cell(canvas, groups, number)
        flip = number >= FLIPPED
        # The channels on either side of a band gap put the same side outermost, so that no
        # h-side track faces an fb-side track across the gap. fb follows the output through
        # the whole step after the sample, and any coupling from it lands on the floating h.
        sides = (number % 2 == 1, number % 2 == 0)
        top, width, body, _ = place(canvas, cell, box, pins, top, flip, router, sides)
        top -= BAND_GAP
        half = max(half, width)
        bodies.append(body)
    return half, top, bodies
# MIM ARRAY
# Interleaved common centroid: a for C1, h for C2, c for the trim unit at the centre,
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

    # bottom plates: one met3 strip per unit row, none under the buses, joined across each
    # gap at the dummy column that its bus leaves free
    for r in range(-1, rows + 1):
        y = corner(r, 0)[1]
        low = sheet[1] if r == -1 else y - 0.8
        high = sheet[3] if r == rows else y + UNIT + 0.8
        canvas.box("met3", sheet[0], low, sheet[2], high)
    for gap, net in enumerate(GAP_NETS):
        x = corner(0, columns if net == "a" else -1)[0]
        y = corner(gap, 0)[1]
        canvas.box("met3", x + 1.0, y - PITCH_Y + UNIT, x + UNIT - 1.0, y)
    left_spine = (sheet[0] - 4.0, sheet[0] - 2.0)
    right_spine = (sheet[2] + 2.0, sheet[2] + 4.0)

    for r in range(-1, rows + 1):
        for c in range(-1, columns + 1):
            x, y = corner(r, c)
            if 0 <= r < rows and 0 <= c < columns:
                kind = PATTERN[r][c]
                side = TRIM_SIDE if kind == "c" else UNIT
                offset = (UNIT - side) / 2
                draw_unit(canvas, x + offset, y + offset, side)
                middle, tab = x + UNIT / 2, min(2.0, side) / 2
                net = TRIM_NET if kind == "c" else kind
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

    # vss shields between neighbouring units of a row, on the strips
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




def stack(canvas, x, y, top):
    """Vias from a met2 track at (x, y) up to met4 beside it, at x + 0.8."""
    canvas.square("via2", x, y, 0.2)
    canvas.box("met3", x - 0.3, y - 0.3, x + 1.1, y + 0.3)
    canvas.square("via3", x + 0.8, y, 0.2)
    if top:
        canvas.square("met4", x + 0.8, y, 0.6)


def build(path):
    canvas = Canvas("acc_core")
    router = Router(canvas)
    half, bottom, bodies = draw_transistors(canvas, router)
    supply_x = {"vss": snap(half + 1.5), "vdd": snap(half + 3.0)}
    column = canvas.top.dbbox()
    canvas.box("hvi", -supply_x["vdd"] - 1.0, bottom, supply_x["vdd"] + 1.0, column.top + 1.0)

    # capacitor array left of the column, centred on the followers' h track
    feed = max(y for net, y, *_ in router.tracks if net == "h")
    rows, columns = len(PATTERN), len(PATTERN[0])
    array_width = (columns + 1) * PITCH_X + UNIT + SHEET_MARGIN + 4.0
    x0 = snap(-supply_x["vdd"] - 9.0 - array_width)
    y0 = snap(feed - ((rows + 1) * PITCH_Y + UNIT) / 2)
    left_spine, right_spine, bus_top, sheet = draw_capacitors(canvas, x0, y0)

    # switches under the array, ending under the h spine
    # h reaches SW2 through the spine alone. Its switch track joins no vertical, because a
    # vertical from there would run over the N followers of the fb side.
    jog = {"vss": snap(-supply_x["vdd"] - 5.0), "vdd": snap(-supply_x["vdd"] - 3.0)}
    cell, box, pins = band_cell(canvas, [SWITCH_P, SWITCH_N], len(BANDS))
    left = snap(right_spine[1] - (box[2] - box[0]))
    switch_bottom, _, switch_body, (upper, lower) = place(
        canvas, cell, box, pins, sheet[1] - 2.0, False, router, (True, True), left=left, supply=jog)
    router.free.update((upper, lower))
    canvas.box("hvi", left - 1.0, switch_body[0] - 8.0, left + box[2] - box[0] + 1.0, switch_body[1] + 8.0)
    # vss shield beyond both ends of the vin track
    video, shield = router.track("vin", upper), router.track("vss", upper)
    shield[2] += [min(video[2]) - 1.0, max(video[2]) + 1.0]
    a_track, h_track = router.track("a", upper), router.track("h", upper)
    a_x, h_x = (left_spine[0] + left_spine[1]) / 2 - 0.4, (right_spine[0] + right_spine[1]) / 2 - 0.4
    a_track[2].append(a_x)
    h_track[2].append(h_x)
    stack(canvas, a_x, a_track[1], False)
    stack(canvas, h_x, h_track[1], False)
    canvas.box("met4", left_spine[0], a_track[1] - 0.3, left_spine[1], bus_top)
    canvas.box("met4", right_spine[0], h_track[1] - 0.3, right_spine[1], bus_top - PITCH_Y)

    # h: met4 from the array's spine across to the followers' vertical
    canvas.box("met4", right_spine[0], feed - 0.4, VERTICAL["h"] + 0.4, feed + 0.4)
    canvas.square("via3", VERTICAL["h"], feed, 0.2)
    canvas.square("met3", VERTICAL["h"], feed, 0.4)

    # supplies of the array and the switches: met3 jogs beside the column, joined to its
    # supply verticals through a band's group body, where the column has no met2 tracks
    body = min(bodies, key=lambda body: abs(body[0] - switch_body[1]))
    joins = {"vss": body[0] + 1.0, "vdd": body[0] + 2.5}
    sheet_y = sheet[1] + 1.0
    canvas.box("met3", sheet[2] - 1.0, sheet_y - 0.4, jog["vss"] + 0.2, sheet_y + 0.4)
    for net, x in jog.items():
        track_y = router.track(net, upper)[1]
        ends = [track_y, joins[net]] + ([sheet_y] if net == "vss" else [])
        canvas.box("met3", x - 0.2, min(ends) - 0.3, x + 0.2, max(ends) + 0.3)
        canvas.box("met2", x - 0.3, joins[net] - TRACK / 2, -supply_x[net] + 0.3, joins[net] + TRACK / 2)
        canvas.square("via2", x, joins[net], 0.2)
        canvas.square("via2", -supply_x[net], joins[net], 0.2)

    router.draw(supply_x)
    for net, x in supply_x.items():
        for sign in (-1, 1):
            canvas.box("met3", sign * x - SPINE / 2, bottom, sign * x + SPINE / 2, column.top)
        canvas.label("met3_label", net, x, (bottom + column.top) / 2)

    canvas.top.flatten(True)
    extent = canvas.top.dbbox()
    canvas.box("boundary", extent.left, extent.bottom, extent.right, extent.top)
    canvas.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
