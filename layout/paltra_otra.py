# PALTRA OTRA layout
import os

import klayout.db as db

OUTPUT = "build/gds/paltra_otra.gds"
PORTS = ["inp", "inn", "out", "comp", "vcm", "ib", "pd", "pdb", "vdd", "vss"]
AREA_BUDGET = 5000.0

# The PMOS gate line ib moves with vdd at AC, so a wire beside a signal net injects supply ripple. It takes no
# band track and no spine column, where signal straps and columns would cross it.
BIAS_LINE = "ib"

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3.label": (70, 5),
}

# Drawing rules in um
SD = 0.29              # source and drain length, holds one contact column
CUT = 0.17             # licon and mcon size
STRAP = 0.26           # vertical met1 strap width
PAD_OFFSET = 0.55      # gate contact centre left of the diffusion
PAD_BELOW = 0.435      # gate contact centre below the diffusion
FOOT_LEFT = 0.72       # strip footprint left of the diffusion
STRIP_GAP = 0.5
PIECE_GAP = 0.3        # between pieces of one strip
BAR_ROOM = 0.75        # holds the gate bar
TRACK_START = 0.25     # first track over the diffusion
TRACK_PITCH = 0.44
TRACK_WIDTH = 0.26
COLUMN_PITCH = 0.64
COLUMN_WIDTH = 0.34
TAP_HEIGHT = 0.5
SEGMENT_EDGE = 0.6     # segment edge to first strip
DNWELL_INSIDE = 1.03   # ring and p-well clearance inside the deep n-well edge
DNWELL_OUTSIDE = 0.4
WELL_STRIP = 0.9       # n-well strip between isolated p-wells
WELL_LEFT = 0.3        # p-well edge to first strip
WELL_RIGHT = 0.85      # holds the body strap
COLUMN_PITCH_LONG = 0.8
GROUP_GAP = 1.0        # between long-gate groups
RESISTOR_BODY = 40.0   # POLYRES length, extracted as l
RESISTOR_WIDTH = 0.69
RESISTOR_HEAD = 2.1    # holds the contact slot
RESISTOR_PITCH = 1.2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("paltra_otra")
layer_index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(layer, xc, yc, size):
    rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def column_of_cuts(pitch, size, low, high):
    count = max(1, int((high - low + pitch - size) / pitch + 1e-9))
    span = count * pitch - (pitch - size)
    start = low + (high - low - span) / 2
    return [snap(start + i * pitch + size / 2) for i in range(count)]


def contact(xc, yc, metal=True):
    square("licon", xc, yc, CUT)
    rect("li", xc - 0.085, yc - 0.17, xc + 0.085, yc + 0.17)
    if metal:
        square("mcon", xc, yc, CUT)


# Device strips
# A '|' in sd splits the strip's diffusion into pieces under one gate bar.
def fet(kind, w, l, sd, g):
    pieces = [piece.split() for piece in sd.split("|")]
    return {"kind": kind, "w": w, "l": l, "pieces": pieces, "g": g}


def alternate(rail, drains):
    nets = [rail]
    for drain in drains.split():
        nets += [drain, rail]
    return " ".join(nets)


def diff_width(spec):
    widths = [len(nets) * SD + (len(nets) - 1) * spec["l"] for nets in spec["pieces"]]
    return sum(widths) + (len(widths) - 1) * PIECE_GAP


def footprint(spec):
    return FOOT_LEFT + diff_width(spec) + STRIP_GAP


def spec_nets(spec):
    return [spec["g"]] + [net for nets in spec["pieces"] for net in nets]


# Strip of fingers
def strip(x, y0, spec):
    width, length = spec["w"], spec["l"]
    bar_low, bar_high = y0 - 0.6, y0 - 0.27
    columns = []
    piece_x = x
    for nets in spec["pieces"]:
        right = piece_x + len(nets) * SD + (len(nets) - 1) * length
        rect("diff", piece_x, y0, right, y0 + width)
        for i in range(len(nets) - 1):
            gate_left = piece_x + SD + i * (length + SD)
            rect("poly", gate_left, bar_high, gate_left + length, y0 + width + 0.13)
        columns += [(piece_x + i * (SD + length) + SD / 2, net) for i, net in enumerate(nets)]
        gate_right = right - SD
        piece_x = right + PIECE_GAP
    right = piece_x - PIECE_GAP
    rect("nsdm" if spec["kind"] == "n" else "psdm", x - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)

    # gate bar and contact
    pad_x = x - PAD_OFFSET
    rect("poly", pad_x - 0.165, bar_low, gate_right, bar_high)
    pad_y = y0 - PAD_BELOW
    contact(pad_x, pad_y)
    square("npc", pad_x, pad_y, CUT + 0.2)
    straps = [(pad_x, spec["g"], pad_y - 0.145, pad_y + 0.145, False)]

    # source and drain contacts
    licons = column_of_cuts(0.34, CUT, y0 + 0.06, y0 + width - 0.06)
    li_low, li_high = licons[0] - 0.17, licons[-1] + 0.17
    mcons = column_of_cuts(0.36, CUT, li_low, li_high)
    for xc, net in columns:
        for yc in licons:
            square("licon", xc, yc, CUT)
        rect("li", xc - 0.085, li_low, xc + 0.085, li_high)
        for yc in mcons:
            square("mcon", xc, yc, CUT)
        straps.append((xc, net, mcons[0] - 0.145, mcons[-1] + 0.145, True))
    return right, straps


def via_stack(xc, yc):
    square("via", xc, yc, 0.15)
    rect("met1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
    rect("met2", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)


def pin(xc, yc, net):
    rect("met2", xc - 0.14, yc - 0.25, xc + 0.14, yc + 0.25)
    square("via2", xc, yc, 0.2)
    square("met3", xc, yc, 0.6)
    top.shapes(layer_index["met3.label"]).insert(db.DText(net, db.DTrans(db.DVector(xc, yc))))


def tap_strip(x1, x2, yc, kind):
    rect("tap", x1, yc - TAP_HEIGHT / 2, x2, yc + TAP_HEIGHT / 2)
    rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, yc - TAP_HEIGHT / 2 - 0.125,
         x2 + 0.125, yc + TAP_HEIGHT / 2 + 0.125)
    for xc in column_of_cuts(0.34, CUT, x1 + 0.12, x2 - 0.12):
        square("licon", xc, yc, CUT)
    rect("li", x1 + 0.04, yc - 0.165, x2 - 0.04, yc + 0.165)
    for xc in column_of_cuts(0.36, CUT, x1 + 0.12, x2 - 0.12):
        square("mcon", xc, yc, CUT)
    rect("met1", x1 + 0.05, yc - 0.17, x2 - 0.05, yc + 0.17)


# Bands of strips
# A band draws its met2 tracks over its own devices, one a net, and its tap above them.
class Band:
    def __init__(self, y, kind, nets, height, order=None, full_span=(), tracks=None):
        self.y, self.kind = y, kind
        self.y0 = y + BAR_ROOM
        names = order if order else sorted(set(nets))
        self.tracks = tracks or [(net, self.y0 + TRACK_START + i * TRACK_PITCH) for i, net in enumerate(names)]
        self.track_y = {}
        for net, yc in self.tracks:
            self.track_y.setdefault(net, yc)
        top_track = self.tracks[-1][1]
        self.tap_y = max(self.y0 + height + 0.55, top_track + 0.5)
        self.top = self.tap_y + TAP_HEIGHT / 2
        self.full_span = set(full_span)
        self.drops = []
        self.left, self.right = float("inf"), -float("inf")
        self.rail_taps = []
        self.bias = []
        self.pads = []

    def widen(self, x1, x2):
        self.left, self.right = min(self.left, x1), max(self.right, x2)

    def drop(self, xc, net, low, high):
        y_track = self.track_y[net]
        rect("met1", xc - STRAP / 2, min(low, y_track - 0.16), xc + STRAP / 2, max(high, y_track + 0.16))
        square("via", xc, y_track, 0.15)
        self.drops.append((xc, net))

    def place(self, x, specs, tap_net):
        for spec in specs:
            x += FOOT_LEFT
            right, straps = strip(x, self.y0, spec)
            for xc, net, low, high, is_sd in straps:
                if is_sd and net == tap_net:
                    rect("met1", xc - STRAP / 2, low, xc + STRAP / 2, self.tap_y)
                if net in self.track_y:
                    self.drop(xc, net, low, high)
                elif net == BIAS_LINE:
                    self.bias.append((xc, high, is_sd))
                if not is_sd:
                    self.pads.append(xc)
            x = right + STRIP_GAP
        return x - STRIP_GAP

    def segment(self, left, specs):
        rail = "vss" if self.kind == "n" else "vdd"
        last = self.place(left + SEGMENT_EDGE, specs, rail)
        tap_strip(left + SEGMENT_EDGE + 0.3, last, self.tap_y, "p" if self.kind == "n" else "n")
        right = last + SEGMENT_EDGE
        self.widen(left, right)
        return right


def segment_width(specs):
    return 2 * SEGMENT_EDGE + sum(footprint(spec) for spec in specs) - STRIP_GAP


def specs_nets(specs):
    return [net for spec in specs for net in spec_nets(spec)]


# Long-gate block
# Devices of l=16 are columns of diffusion under one horizontal gate, so the long sinks take one gate's
# height instead of a row each. A column straps at most one end to a track; vss ends and internal nodes
# are linked in li, and the sink drains sit at the bottom so that inp and inn straps stay short.
INTERNAL = {"tripmid1", "tripmid2"}

# The sink feed's latch nets strap up to p band tracks over the block instead of taking n band tracks.
UPPER = {"sinktrip", "sinkdone"}
upper_drops = []


def block_drop(band, xc, net, low, high):
    if net in UPPER:
        upper_drops.append((xc, net, low, high))
    else:
        band.drop(xc, net, low, high)


def long_group(gate, w, l, columns):
    return {"g": gate, "w": w, "l": l, "columns": columns}


def group_width(group):
    return (len(group["columns"]) - 1) * COLUMN_PITCH_LONG + group["w"]


def block_nets(groups):
    nets = ["vss"]
    for group in groups:
        nets.append(group["g"])
        nets += [net for column in group["columns"] for net in column if net not in INTERNAL]
    return [net for net in nets if net not in UPPER]


def long_block(band, left, groups):
    y0 = band.y0
    tap_y = y0 - 0.35
    bottom = y0 + 0.2
    height = max(2 * SD + group["l"] for group in groups)
    column_left = left + 1.3
    centres = []
    ends = []
    for group in groups:
        w, gate_low = group["w"], bottom + SD
        gate_high = gate_low + group["l"]
        top_y = gate_high + SD
        first = column_left
        for i, (bottom_net, top_net) in enumerate(group["columns"]):
            x1 = column_left + i * COLUMN_PITCH_LONG
            xc = x1 + w / 2
            bottom_strap = bottom_net not in INTERNAL and bottom_net != "vss"
            top_strap = top_net not in INTERNAL and not bottom_strap
            rect("diff", x1, bottom, x1 + w, top_y)
            ends_of_column = ((bottom + SD / 2, bottom_net, bottom_strap), (top_y - SD / 2, top_net, top_strap))
            for yc, net, strapped in ends_of_column:
                contact(xc, yc, metal=strapped)
                if strapped:
                    block_drop(band, xc, net, yc - 0.145, yc + 0.145)
            if bottom_net == "vss":
                rect("li", xc - 0.085, tap_y, xc + 0.085, bottom + SD / 2 + 0.17)
            ends.append((xc, bottom_net, top_net, top_y))
        last = column_left + group_width(group)
        rect("poly", first - 0.13, gate_low, last + 0.13, gate_high)

        # gate contact
        rect("poly", first - 0.6, gate_low, first, gate_low + 0.5)
        pad_x, pad_y = first - 0.4, gate_low + 0.25
        contact(pad_x, pad_y)
        square("npc", pad_x, pad_y, CUT + 0.2)
        block_drop(band, pad_x, group["g"], pad_y - 0.145, pad_y + 0.145)
        centres.append((first + last) / 2)
        column_left = last + GROUP_GAP

    # links on internal nets
    for (x_a, bottom_a, top_a, top_y), (x_b, bottom_b, top_b, _) in zip(ends, ends[1:]):
        if bottom_a == bottom_b and bottom_a in INTERNAL:
            rect("li", x_a - 0.085, bottom + SD / 2 - 0.17, x_b + 0.085, bottom + SD / 2 + 0.17)
        if top_a == top_b and (top_a in INTERNAL or top_a == "vss"):
            rect("li", x_a - 0.085, top_y - SD / 2 - 0.17, x_b + 0.085, top_y - SD / 2 + 0.17)

    right = column_left - GROUP_GAP + 0.3
    rect("nsdm", left + 1.3 - 0.125, bottom - 0.125, right - 0.3 + 0.125, bottom + height + 0.125)
    tap_strip(left + 0.1, right, tap_y, "p")
    band.drop(left + 0.35, "vss", tap_y - 0.17, tap_y + 0.17)
    band.widen(left, right)
    print(f"  long-gate block at x {left:.2f}: {len(ends)} columns, {height:.2f} um tall")
    return right, centres, bottom + height, ends


# Poly resistors
def resistor_pair(band, x_body, nets):
    y_first = band.track_y[nets[0]]
    ys = [y_first + i * RESISTOR_PITCH for i in range(len(nets))]
    low, high = ys[0] - RESISTOR_WIDTH / 2, ys[-1] + RESISTOR_WIDTH / 2
    x_left, x_right = x_body - RESISTOR_HEAD, x_body + RESISTOR_BODY + RESISTOR_HEAD
    rect("rpm", x_left - 0.2, low - 0.3, x_right + 0.2, high + 0.3)
    rect("psdm", x_left - 0.11, low - 0.11, x_right + 0.11, high + 0.11)
    rect("npc", x_left - 0.095, low - 0.095, x_right + 0.095, high + 0.095)
    for net, yc in zip(nets, ys):
        rect("poly", x_left, yc - RESISTOR_WIDTH / 2, x_right, yc + RESISTOR_WIDTH / 2)
        rect("polyres", x_body, yc - RESISTOR_WIDTH / 2, x_body + RESISTOR_BODY, yc + RESISTOR_WIDTH / 2)
        for head in (x_body - RESISTOR_HEAD, x_body + RESISTOR_BODY):
            rect("licon", head + 0.05, yc - 0.095, head + 2.05, yc + 0.095)
            rect("li", head + 0.03, yc - RESISTOR_WIDTH / 2, head + 2.07, yc + RESISTOR_WIDTH / 2)
            for xc in column_of_cuts(0.36, CUT, head + 0.1, head + 2.0):
                square("mcon", xc, yc, CUT)
            rect("met1", head + 0.03, yc - RESISTOR_WIDTH / 2 + 0.05, head + 2.07, yc + RESISTOR_WIDTH / 2 - 0.05)
        band.drop(x_right - 1.05, net, yc - 0.2, yc + 0.2)
    band.drop(x_left + 1.05, "vss", ys[0], ys[-1])
    band.widen(x_left - 0.2, x_right + 0.2)


# Input conveyor in isolated p-wells
# Every unit is one finger as wide as its schematic device, so that the extracted netlist keeps its model bin.
# Every input unit has its source on the left.
INPUT_WELLS = [
    ("inn", [fet("n", 6, 1, "inn inn", "inn"), fet("n", 6, 1, "inn drainn", "gate")]),
    ("inp", [fet("n", 6, 1, "inp drainp | inp drainp", "gate")]),
    ("inn", [fet("n", 6, 1, "inn drainn | inn drainn", "gate")]),
    ("inp", [fet("n", 6, 1, "inp drainp | inp drainp", "gate")]),
    ("vcm", [fet("n", 0.5, 0.5, "gate vcm", "pd"), fet("n", 6, 1, "vcm gate", "gate"),
             fet("n", 6, 1, "vcm pstack", "pstack"), fet("n", 0.5, 0.5, "vcm gate", "pd")]),
    ("inn", [fet("n", 6, 1, "inn drainn | inn drainn", "gate")]),
    ("inp", [fet("n", 6, 1, "inp drainp | inp drainp", "gate")]),
    ("inn", [fet("n", 6, 1, "inn drainn | inn drainn", "gate")]),
    ("inp", [fet("n", 6, 1, "inp drainp", "gate"), fet("n", 6, 1, "inp inp", "inp")]),
]
REFERENCE_WELL = 4

# Shielded input tracks
INPUT_TRACKS = ["pd", "pstack", "vss", "inp", "vss", "inn", "vss", "drainp", "gate", "drainn", "vcm"]


def well_width(specs):
    return WELL_LEFT + sum(footprint(spec) for spec in specs) - STRIP_GAP + WELL_RIGHT


# Well positions
def well_lefts(end_gap):
    lefts, x = [], DNWELL_INSIDE
    for i, (_, specs) in enumerate(INPUT_WELLS):
        lefts.append(x)
        x += well_width(specs) + WELL_STRIP + (end_gap if i in (0, len(INPUT_WELLS) - 2) else 0)
    return lefts, x - WELL_STRIP + DNWELL_INSIDE


def unit_offsets(end_gap):
    lefts, _ = well_lefts(end_gap)
    centre = lefts[REFERENCE_WELL] + well_width(INPUT_WELLS[REFERENCE_WELL][1]) / 2
    units = {"inp": [], "inn": []}
    for left, (_, specs) in zip(lefts, INPUT_WELLS):
        x = left + WELL_LEFT
        for spec in specs:
            x += FOOT_LEFT
            for nets in spec["pieces"]:
                if spec["g"] == "gate" and nets[0] in units:
                    units[nets[0]].append(x + SD + spec["l"] / 2)
                x += len(nets) * SD + (len(nets) - 1) * spec["l"] + PIECE_GAP
            x += STRIP_GAP - PIECE_GAP
    return {body: sum(xs) / len(xs) - centre for body, xs in units.items()}


# The reference well is wider than the others, which pulls the two centroids apart; the end wells move out
# by the gap that brings them together again.
def centroid_split(end_gap):
    offsets = unit_offsets(end_gap)
    return offsets["inn"] - offsets["inp"]


END_GAP = centroid_split(0) / (centroid_split(0) - centroid_split(1))


def input_axis():
    lefts, _ = well_lefts(END_GAP)
    return lefts[REFERENCE_WELL] + well_width(INPUT_WELLS[REFERENCE_WELL][1]) / 2


def input_band(y, deep_left):
    deep_bottom = y + DNWELL_OUTSIDE
    pwell_bottom = deep_bottom + DNWELL_INSIDE
    height = max(spec["w"] for _, specs in INPUT_WELLS for spec in specs)
    band = Band(pwell_bottom, "n", [], height, order=INPUT_TRACKS, full_span=("inp", "inn", "vss"))
    pwell_top = band.tap_y + TAP_HEIGHT / 2 + 0.3
    deep_top = pwell_top + DNWELL_INSIDE
    holes = db.Region()

    # one p-well a group
    lefts, deep_width = well_lefts(END_GAP)
    for left, (body, specs) in zip(lefts, INPUT_WELLS):
        x = deep_left + left
        well_right = x + well_width(specs)
        last = band.place(x + WELL_LEFT, specs, body)
        tap_strip(x + WELL_LEFT, last + 0.55, band.tap_y, "p")
        band.drop(last + 0.35, body, band.tap_y - 0.17, band.tap_y + 0.17)
        holes.insert(db.DBox(x, pwell_bottom, well_right, pwell_top).to_itype(layout.dbu))
    deep_right = deep_left + deep_width

    # deep n-well and ring
    rect("dnwell", deep_left, deep_bottom, deep_right, deep_top)
    outer = db.Region(db.DBox(deep_left - DNWELL_OUTSIDE, deep_bottom - DNWELL_OUTSIDE,
                              deep_right + DNWELL_OUTSIDE, deep_top + DNWELL_OUTSIDE).to_itype(layout.dbu))
    top.shapes(layer_index["nwell"]).insert(outer - holes)
    ring_tap_y = deep_top - 0.315
    tap_strip(deep_left + 0.3, deep_right - 0.3, ring_tap_y, "n")
    band.rail_taps.append(("vdd", ring_tap_y))
    band.widen(deep_left - DNWELL_OUTSIDE, deep_right + DNWELL_OUTSIDE)
    band.top = deep_top + DNWELL_OUTSIDE
    offsets = unit_offsets(END_GAP)
    print(f"  deep n-well at y {y:.2f}: {deep_right - deep_left:.2f} by {deep_top - deep_bottom:.2f} um, "
          f"{len(INPUT_WELLS)} isolated p-wells, end wells {END_GAP:.2f} um further out, "
          f"inp units {offsets['inp']:+.3f} um and inn units {offsets['inn']:+.3f} um off the axis")
    return band


# Sinks about their diode
# The feed's replica sink and its short inverter NMOS take the places of the two dummies, so the end sinks keep
# a column beside them. The diode's vss end straps the sinks' vss ends to a p band track.
SINK_GROUPS = [
    long_group("sinktrip", 0.42, 1, [("vss", "sinkdone")]),
    long_group("nbias", 0.5, 16, [(net, "vss") for net in
                                  "inp inn inp inn inp inn inn nbias inp inn inp inn inp inp inn".split()]),
    long_group("nbias", 0.5, 16, [("vss", "sinktrip")]),
    long_group("det", 0.42, 16, [("tripmid1", "trip"), ("tripmid1", "tripmid2"), ("vss", "tripmid2")]),
    long_group("ncas", 0.52, 16, [("vss", "nstack")]),
]
SINK_GROUP = 1

# NMOS strips beside the block
NMOS_LEFT = [
    fet("n", 6, 0.5, alternate("vss", "out " * 5), "comp"),
    fet("n", 6, 3, "pcas vss pcassink", "pcassink"),
    fet("n", 1, 0.15, "ncas vss nstack | trip vss nbias | pcassink vss", "pd"),
    fet("n", 1, 0.5, "mirror vss comp", "pd"),
    fet("n", 0.42, 1, "vss det", "trip"),
    fet("n", 0.42, 0.5, "vss boostlow", "pdb"),
]
# Mirror pair between dummies
NMOS_RIGHT = [
    fet("n", 2, 0.5, "vss vss", "vss"),
    fet("n", 2, 0.5, "nstack ncas | mirrorlow mirror | sinklow comp sinklow | mirror mirrorlow", "ncas"),
    fet("n", 2, 0.5, "mirrorsource mirrorlow | sinksource sinklow sinksource | mirrorlow mirrorsource", "mirror"),
    fet("n", 2, 0.5, "vss vss", "vss"),
    fet("n", 0.42, 6, "boostlow ib", "det"),
]

# PMOS bias and folds
PMOS_LEFT = [
    fet("p", 8, 2, "pcassink vdd pstack vdd trip vdd trip vdd ncas", "ib"),
    fet("p", 6, 1, "nbiastop nbias", "pcas"),
    fet("p", 2, 1, "pstack pcas", "pcas"),
    fet("p", 1, 0.15, "ib vdd pcas | drainp vdd drainn", "pdb"),
]
PMOS_RIGHT = [
    fet("p", 4, 1, "vdd vdd", "vdd"),
    fet("p", 4, 1, "drainp mirror drainp | drainn comp drainn comp drainn | drainp mirror drainp", "pcas"),
    fet("p", 4, 1, "vdd vdd", "vdd"),
    fet("p", 0.42, 1, "vdd det", "trip"),
    fet("p", 0.42, 1, "vdd sinkdone", "sinktrip"),
]

# Sources about their diode
SOURCE_ROW = [
    fet("p", 9.6, 2, "vdd vdd", "vdd"),
    fet("p", 9.6, 2, alternate("vdd", "drainp drainn drainp drainn drainp drainn"), "ib"),
    fet("p", 8, 2, "vdd ib vdd", "ib"),
    fet("p", 9.6, 2, alternate("vdd", "drainn drainp drainn drainp drainn drainp"), "ib"),
    fet("p", 9.6, 2, "vdd vdd", "vdd"),
]
SOURCE_AXIS = 2

# Output halves about references
OUTPUT_ROW = [
    fet("p", 15.2, 2, alternate("vdd", "out " * 6), "ib"),
    fet("p", 9.5, 4, "vdd gate vdd nbiastop vdd", "ib"),
    fet("p", 15.2, 2, alternate("vdd", "out " * 6), "ib"),
]
OUTPUT_AXIS = 1


# Sink feed over the reference strip
# The reference strip is shorter than the output fingers beside it. The feed's PMOS sit in the room above it,
# between the strip's vdd straps, and share the output row's tap.
FEED_GAPS = [
    [fet("p", 0.42, 2, "sinkref vdd sinkref", "ib"), fet("p", 1, 0.15, "vdd sinktrip", "pdb")],
    [fet("p", 4, 1, "vdd sinkfeed", "ib"), fet("p", 0.42, 0.5, "sinkref sinktrip | sinkfeed nbias", "sinkdone")],
]


def axis_offset(specs, index):
    start = SEGMENT_EDGE + sum(footprint(spec) for spec in specs[:index])
    return start + FOOT_LEFT + diff_width(specs[index]) / 2


# Floor plan
sink_offset = 1.3 + group_width(SINK_GROUPS[0]) + GROUP_GAP + group_width(SINK_GROUPS[SINK_GROUP]) / 2
left_part = max(input_axis(), segment_width(NMOS_LEFT) + sink_offset, segment_width(PMOS_LEFT) + sink_offset,
                axis_offset(SOURCE_ROW, SOURCE_AXIS), axis_offset(OUTPUT_ROW, OUTPUT_AXIS),
                RESISTOR_BODY / 2 + RESISTOR_HEAD + 0.2)
axis = left_part + DNWELL_OUTSIDE
print(f"drawing paltra_otra, matched groups about x = {axis:.2f}")
bands = []

# input band
bands.append(input_band(0.0, axis - input_axis()))

# resistor band
resistor_nets = ["mirrorsource", "vss", "sinksource"]
resistor_y = bands[-1].top + 0.3
resistor_tracks = [(net, resistor_y + 0.9 + i * RESISTOR_PITCH / 2) for i, net in enumerate(resistor_nets)]
resistor_band = Band(resistor_y, "n", [], 0, tracks=resistor_tracks)
resistor_pair(resistor_band, axis - RESISTOR_BODY / 2, ["mirrorsource", "sinksource"])
resistor_band.top = resistor_band.tracks[-1][1] + RESISTOR_WIDTH / 2 + 0.3 + 0.6
bands.append(resistor_band)
print(f"  resistors at y {resistor_band.y:.2f}: two of {RESISTOR_WIDTH} by {RESISTOR_BODY} um")

# NMOS band and block
nmos_nets = specs_nets(NMOS_LEFT) + specs_nets(NMOS_RIGHT) + block_nets(SINK_GROUPS)
nmos_nets = sorted(set(nmos_nets) - {"vss", BIAS_LINE})
shield = nmos_nets.index("inn")
nmos_nets[shield:shield + 2] = ["inn", "vss", "inp"]
nmos = Band(resistor_band.top, "n", [], max(spec["w"] for spec in NMOS_LEFT + NMOS_RIGHT), order=nmos_nets)
block_left = axis - sink_offset
nmos.segment(block_left - segment_width(NMOS_LEFT), NMOS_LEFT)
block_right, centres, block_top, block_ends = long_block(nmos, block_left, SINK_GROUPS)
sink_diode_x, _, _, sink_diode_top = next(end for end in block_ends if end[1] == "nbias")
square("mcon", sink_diode_x, sink_diode_top - SD / 2, CUT)
upper_drops.append((sink_diode_x, "vss", sink_diode_top - SD / 2 - 0.145, sink_diode_top - SD / 2 + 0.145))
nmos.segment(block_right, NMOS_RIGHT)
bands.append(nmos)
print(f"  n band at y {nmos.y:.2f}: x {nmos.left:.2f} to {nmos.right:.2f}, {nmos.top - nmos.y:.2f} um tall, "
      f"{len(nmos.tracks)} tracks, sinks centred {centres[SINK_GROUP] - axis:+.3f} um off the axis")

# PMOS band over NMOS
pmos_nets = specs_nets(PMOS_LEFT) + specs_nets(PMOS_RIGHT)
pmos_nets += [net for _, net, _, _ in upper_drops if net not in pmos_nets]
pmos = Band(nmos.top + 0.3, "p", [net for net in pmos_nets if net != BIAS_LINE],
            max(spec["w"] for spec in PMOS_LEFT + PMOS_RIGHT))
pmos_left_end = pmos.segment(block_left - 0.3 - segment_width(PMOS_LEFT), PMOS_LEFT)
pmos_right_left = block_right + 0.3
pmos_right_end = pmos.segment(pmos_right_left, PMOS_RIGHT)
bands.append(pmos)
for xc, net, low, high in upper_drops:
    pmos.drop(xc, net, low, high)
print(f"  p band at y {pmos.y:.2f}: {pmos.top - pmos.y:.2f} um tall, {len(pmos.tracks)} tracks")

# source and output rows
rows = []
row_y = max(pmos.top, block_top + 0.5)
for name, specs, index in (("sources", SOURCE_ROW, SOURCE_AXIS), ("output", OUTPUT_ROW, OUTPUT_AXIS)):
    row_nets = [net for net in specs_nets(specs) if net != BIAS_LINE]
    band = Band(row_y, "p", row_nets, max(spec["w"] for spec in specs))
    band.segment(axis - axis_offset(specs, index), specs)
    bands.append(band)
    rows.append(band)
    print(f"  p row {name} at y {band.y:.2f}: x {band.left:.2f} to {band.right:.2f}, "
          f"{band.top - band.y:.2f} um tall, {len(band.tracks)} tracks")
    row_y = band.top

# feed PMOS above the reference strip
reference = OUTPUT_ROW[OUTPUT_AXIS]
reference_left = axis - diff_width(reference) / 2
reference_nets = reference["pieces"][0]
vdd_straps = [reference_left + SD / 2 + i * (SD + reference["l"])
              for i, net in enumerate(reference_nets) if net == "vdd"]
outputs_row = rows[-1]
feed_specs = [spec for gap in FEED_GAPS for spec in gap]
feed_nets = [net for net in specs_nets(feed_specs) if net not in ("vdd", BIAS_LINE)]
feed = Band(outputs_row.y0 + reference["w"] + 0.3, "p", feed_nets, max(spec["w"] for spec in feed_specs))
feed.tap_y = outputs_row.tap_y
for gap, left_strap, right_strap in zip(FEED_GAPS, vdd_straps, vdd_straps[1:]):
    right = feed.place(left_strap + 0.3, gap, "vdd")
    assert right + 0.145 + 0.41 < right_strap, "feed strips overrun the gap between vdd straps"
assert feed.tracks[-1][1] + 0.5 < outputs_row.tap_y - TAP_HEIGHT / 2
bands.append(feed)
print(f"  feed strips at y {feed.y:.2f}: {len(feed_specs)} strips, {len(feed.tracks)} tracks, "
      f"gaps from x {vdd_straps[0]:.2f} to {vdd_straps[-1]:.2f}")

# joined PMOS n-wells
rect("nwell", pmos.left, pmos.y, pmos_left_end, rows[0].y + 0.1)
rect("nwell", pmos_right_left, pmos.y, pmos_right_end, rows[0].y + 0.1)
rect("nwell", min(band.left for band in rows), rows[0].y, max(band.right for band in rows), row_y + 0.3)

# Bias line
# Met1 bars under the gate bars join each band's ib gates and drains. Met2 joins the rows at the diode, takes over
# from met1 in the p band before the next gate contact, and runs down the cell's two edges.
def bias_bar(band, right=None):
    pad_y = band.y0 - PAD_BELOW
    xs = [xc for xc, _, _ in band.bias] + ([right] if right else [])
    rect("met1", min(xs) - STRAP / 2, pad_y - 0.145, max(xs) + STRAP / 2, pad_y + 0.145)
    for xc, high, is_sd in band.bias:
        if is_sd:
            rect("met1", xc - STRAP / 2, pad_y, xc + STRAP / 2, high)
    return pad_y


sources, outputs = rows
boost_x, boost_high, _ = nmos.bias[0]
boost_y = boost_high - 0.145
output_y = bias_bar(outputs, right=boost_x)
source_y = bias_bar(sources)

# feed gates straight down to the output bar, over the reference strip's gates
for xc, _, is_sd in feed.bias:
    assert not is_sd and min(abs(xc - strap) for strap in vdd_straps) > STRAP + 0.14
    rect("met1", xc - STRAP / 2, output_y - 0.145, xc + STRAP / 2, feed.y0 - PAD_BELOW + 0.145)

# diode to the output row
diode_x, diode_high, _ = next(strap for strap in sources.bias if strap[2])
jumper_y = sources.tap_y - 0.5
rect("met1", diode_x - STRAP / 2, diode_high - 0.1, diode_x + STRAP / 2, jumper_y + 0.16)
via_stack(diode_x, jumper_y)
via_stack(diode_x, output_y)
rect("met2", diode_x - 0.13, jumper_y, diode_x + 0.13, output_y)

# p band to its switch
pmos_y = pmos.y0 - PAD_BELOW
pmos_pad_x = min(xc for xc, _, is_sd in pmos.bias if not is_sd)
switch_x, switch_high, _ = next(strap for strap in pmos.bias if strap[2])
handover_x = min(xc for xc in pmos.pads if xc > pmos_pad_x) - 0.6
rect("met1", pmos_pad_x - STRAP / 2, pmos_y - 0.145, handover_x, pmos_y + 0.145)
rect("met1", switch_x - STRAP / 2, pmos_y, switch_x + STRAP / 2, switch_high)
for xc in (pmos_pad_x, handover_x, switch_x):
    via_stack(xc, pmos_y)
rect("met2", handover_x, pmos_y - 0.13, switch_x, pmos_y + 0.13)

# down the edges
left_x = min(xc for xc, _, _ in outputs.bias)
via_stack(left_x, output_y)
rect("met2", left_x - 0.13, pmos_y, left_x + 0.13, output_y)
pin(left_x, (pmos_y + output_y) / 2, BIAS_LINE)
via_stack(boost_x, boost_y)
via_stack(boost_x, output_y)
rect("met2", boost_x - 0.13, boost_y, boost_x + 0.13, output_y)
print(f"  bias line: bars at y {pmos_y:.2f}, {source_y:.2f} and {output_y:.2f}, "
      f"edges at x {left_x:.2f} and {boost_x:.2f}")

# Spine columns
# Columns run over the devices at the axis, with inp and inn either side of a vss column.
uses = {}
for band in bands:
    for net in set(net for net, _ in band.tracks):
        uses[net] = uses.get(net, 0) + 1
column_nets = sorted(net for net in uses if (uses[net] > 1 or net in PORTS) and net not in ("inp", "vss", "inn"))
column_nets = column_nets[:len(column_nets) // 2] + ["inp", "vss", "inn"] + column_nets[len(column_nets) // 2:]
spine_left = axis - (len(column_nets) - 1) * COLUMN_PITCH / 2
column_x = {net: spine_left + i * COLUMN_PITCH for i, net in enumerate(column_nets)}
column_span = {}


def reach(net, yc):
    low, high = column_span.get(net, (yc, yc))
    column_span[net] = (min(low, yc), max(high, yc))


# Tracks to their columns
for band in bands:
    for net, yc in band.tracks:
        xs = [xc for xc, drop_net in band.drops if drop_net == net]
        if net in column_x:
            xs.append(column_x[net])
        if net in band.full_span:
            xs += [band.left + 0.5, band.right - 0.5]
        rect("met2", min(xs) - 0.2, yc - TRACK_WIDTH / 2, max(xs) + 0.2, yc + TRACK_WIDTH / 2)
        if net in column_x:
            rect("met2", column_x[net] - 0.25, yc - 0.14, column_x[net] + 0.25, yc + 0.14)
            square("via2", column_x[net], yc, 0.2)
            reach(net, yc)
    for rail, yc in band.rail_taps:
        xc = column_x[rail]
        square("via", xc, yc, 0.15)
        rect("met2", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
        square("via2", xc, yc, 0.2)
        reach(rail, yc)

for net, xc in column_x.items():
    low, high = column_span[net]
    high = max(high, low + 0.6)
    rect("met3", xc - COLUMN_WIDTH / 2, low - 0.2, xc + COLUMN_WIDTH / 2, high + 0.2)
    if net in PORTS:
        text = db.DText(net, db.DTrans(db.DVector(xc, (low + high) / 2)))
        top.shapes(layer_index["met3.label"]).insert(text)

# Write and report
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
area = box.width() * box.height()
print(f"wrote {OUTPUT}: {len(column_nets)} spine columns")
print(f"cell {box.width():.2f} by {box.height():.2f} um, area {area:.0f} um2 (budget {AREA_BUDGET:.0f} um2)")
