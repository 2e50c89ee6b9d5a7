# PALTRA OTRA layout
import os

import klayout.db as db

OUTPUT = "build/gds/paltra_otra.gds"
PORTS = ["inp", "inn", "out", "comp", "vcm", "ib", "pd", "pdb", "vdd", "vss"]

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3.label": (70, 5),
}

# Drawing rules in um
SD = 0.29              # source and drain length, holds one contact column
CUT = 0.17             # licon and mcon size
STRAP = 0.26           # vertical met1 strap width
PAD_OFFSET = 0.55      # gate contact centre left of the diffusion
FOOT_LEFT = 0.72       # strip footprint left of the diffusion
STRIP_GAP = 0.5
TRACK_PITCH = 0.44
TRACK_WIDTH = 0.26
COLUMN_PITCH = 0.64
COLUMN_WIDTH = 0.34
TAP_HEIGHT = 0.5
DNWELL_INSIDE = 1.03   # ring and p-well clearance inside the deep n-well edge
DNWELL_OUTSIDE = 0.4
WELL_STRIP = 1.0       # n-well strip between isolated p-wells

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


def diff_width(spec):
    return len(spec["sd"]) * SD + (len(spec["sd"]) - 1) * spec["l"]


# Strip of fingers
def strip(x, y0, spec):
    """Draw one diffusion strip with its gates and return the straps that need a net."""
    kind, width, length, nets, gate = spec["kind"], spec["w"], spec["l"], spec["sd"], spec["g"]
    fingers = len(nets) - 1
    right = x + len(nets) * SD + fingers * length
    rect("diff", x, y0, right, y0 + width)
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)

    # gates and their bar below the diffusion
    bar_low, bar_high = y0 - 0.6, y0 - 0.27
    pad_x = x - PAD_OFFSET
    for i in range(fingers):
        gate_left = x + SD + i * (length + SD)
        rect("poly", gate_left, bar_high, gate_left + length, y0 + width + 0.13)
    rect("poly", pad_x - 0.165, bar_low, right - SD, bar_high)
    pad_y = (bar_low + bar_high) / 2
    square("licon", pad_x, pad_y, CUT)
    square("npc", pad_x, pad_y, CUT + 0.2)
    rect("li", pad_x - 0.085, pad_y - 0.17, pad_x + 0.085, pad_y + 0.17)
    square("mcon", pad_x, pad_y, CUT)
    straps = [(pad_x, gate, pad_y + 0.145, "down")]

    # source and drain contacts
    licons = column_of_cuts(0.34, CUT, y0 + 0.06, y0 + width - 0.06)
    li_low, li_high = licons[0] - 0.17, licons[-1] + 0.17
    mcons = column_of_cuts(0.36, CUT, li_low, li_high)
    for i, net in enumerate(nets):
        xc = x + i * (SD + length) + SD / 2
        for yc in licons:
            square("licon", xc, yc, CUT)
        rect("li", xc - 0.085, li_low, xc + 0.085, li_high)
        for yc in mcons:
            square("mcon", xc, yc, CUT)
        straps.append((xc, net, (mcons[0] - 0.145, mcons[-1] + 0.145), "sd"))
    return right, straps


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


def via_stack(xc, yc):
    """Vias from met1 up to met3 on one met2 landing pad."""
    square("via", xc, yc, 0.15)
    rect("met2", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
    square("via2", xc, yc, 0.2)


# Devices
def fet(kind, w, l, sd, g):
    return {"kind": kind, "w": w, "l": l, "sd": sd.split(), "g": g}


def alternate(rail, drains):
    nets = [rail]
    for drain in drains.split():
        nets += [drain, rail]
    return " ".join(nets)


# Input conveyor in isolated p-wells, the reference at the axis between halves of its clamp
# Every unit is one finger as wide as its schematic device, so that the extracted netlist keeps its model bin.
REFERENCE = fet("n", 6, 1, "vcm gate", "gate")
INPUT_WELLS = [
    ("inn", [fet("n", 6, 1, "inn inn", "inn"), fet("n", 6, 1, "inn drainn", "gate")]),
    ("inp", [fet("n", 6, 1, "inp drainp inp", "gate")]),
    ("inn", [fet("n", 6, 1, "inn drainn inn", "gate")]),
    ("inp", [fet("n", 6, 1, "inp drainp inp", "gate")]),
    ("vcm", [fet("n", 0.5, 0.5, "vcm gate", "pd"), REFERENCE, fet("n", 0.5, 0.5, "gate vcm", "pd")]),
    ("inn", [fet("n", 6, 1, "inn drainn inn", "gate")]),
    ("inp", [fet("n", 6, 1, "inp drainp inp", "gate")]),
    ("inn", [fet("n", 6, 1, "inn drainn inn", "gate")]),
    ("inp", [fet("n", 6, 1, "drainp inp", "gate"), fet("n", 6, 1, "inp inp", "inp")]),
]

# Rows as strips left of the axis, the matched group about it, and strips right of it

# Mirror pair inside its cascodes, output sink, start-up and clamps
MIRROR_ROW = (
    [fet("n", 6, 0.5, alternate("vss", "out " * 5), "comp"),
     fet("n", 1, 6, "vss nstack", "ncas"),
     fet("n", 2, 0.5, "nstack ncas", "ncas"),
     fet("n", 0.42, 0.5, "vss boostlow", "pdb")],
    [fet("n", 3.5, 0.5, "vss vss", "vss"),
     fet("n", 3.5, 0.5, "mirrorlow mirror mirrorlow", "ncas"),
     fet("n", 3.5, 0.5, "sinklow comp sinklow", "ncas"),
     fet("n", 3.5, 1, "vss vss", "vss"),
     fet("n", 3.5, 1, alternate("vss", "mirrorlow sinklow sinklow mirrorlow"), "mirror"),
     fet("n", 3.5, 1, "vss vss", "vss"),
     fet("n", 3.5, 0.5, "sinklow comp sinklow", "ncas"),
     fet("n", 3.5, 0.5, "mirrorlow mirror mirrorlow", "ncas"),
     fet("n", 3.5, 0.5, "vss vss", "vss")],
    [fet("n", 6, 3, "det vss det vss", "nbias"),
     fet("n", 0.42, 2, "boostlow ib", "det"),
     fet("n", 1, 0.15, "nbias vss pcassink", "pd"),
     fet("n", 1, 0.15, "ncas vss", "pd"),
     fet("n", 1, 0.5, "mirror vss comp", "pd")],
)

# Input sinks mirrored about the bias diode
SINK_ROW = (
    [],
    [fet("n", 6, 3, "vss vss", "vss"),
     fet("n", 6, 3, "inn vss inp vss inn vss inp vss", "nbias"),
     fet("n", 6, 3, "nbias vss", "nbias"),
     fet("n", 6, 3, "vss inn vss inp vss inn vss inp", "nbias"),
     fet("n", 6, 3, "vss vss", "vss")],
    [fet("n", 6, 3, "pcas vss pcassink", "pcassink")],
)

# Fold pair between the halves of the start-up pull-up
FOLD_ROW = (
    [fet("p", 0.42, 20, "vdd detmid", "vss"),
     fet("p", 6, 1, "pstack pcas", "pcas"),
     fet("p", 6, 1, "nbiastop nbias", "pcas")],
    [fet("p", 10, 1, "vdd vdd", "vdd"),
     fet("p", 10, 1, "drainp mirror drainp", "pcas"),
     fet("p", 10, 1, "drainn comp drainn comp drainn", "pcas"),
     fet("p", 10, 1, "drainp mirror drainp", "pcas"),
     fet("p", 10, 1, "vdd vdd", "vdd")],
    [fet("p", 0.42, 20, "detmid det", "vss"),
     fet("p", 1, 0.15, "ib vdd pcas", "pdb"),
     fet("p", 1, 0.15, "drainp vdd drainn", "pdb")],
)

# Input sources interdigitated about the axis, then the PMOS bias units
SOURCE_ROW = (
    [fet("p", 1, 4, "vdd pstack", "pcas")],
    [fet("p", 10.2, 2, "vdd vdd", "vdd"),
     fet("p", 10.2, 2, alternate("vdd", "drainp drainn drainp drainn drainp drainn "
                                        "drainn drainp drainn drainp drainn drainp"), "ib"),
     fet("p", 10.2, 2, "vdd vdd", "vdd")],
    [fet("p", 8, 2, "ncas vdd ib vdd pcassink", "ib")],
)

# Reference pair at the axis between the halves of the output source
OUTPUT_ROW = (
    [fet("p", 15.2, 2, alternate("vdd", "out " * 6), "ib")],
    [fet("p", 9.5, 4, "vdd gate vdd nbiastop vdd", "ib")],
    [fet("p", 15.2, 2, alternate("vdd", "out " * 6), "ib")],
)


# Bands
class Band:
    def __init__(self, y, down_nets):
        self.nets = sorted(set(down_nets))
        self.tracks = {net: y + 0.5 + i * TRACK_PITCH for i, net in enumerate(self.nets)}
        self.channel_top = y + 0.5 + (len(self.nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + 0.3
        self.drops = []
        self.rail_taps = []

    def drop(self, xc, net, y_top):
        """Strap from y_top down to the net's track, with its via."""
        y_track = self.tracks[net]
        rect("met1", xc - STRAP / 2, y_track - 0.16, xc + STRAP / 2, y_top)
        square("via", xc, y_track, 0.15)
        self.drops.append((xc, net))

    def place(self, x, y0, specs, tap_net, tap_y):
        """Place strips left to right, straps of tap_net rise to the tap met1 at tap_y."""
        for spec in specs:
            x += FOOT_LEFT
            right, straps = strip(x, y0, spec)
            for xc, net, span, way in straps:
                if way == "down":
                    self.drop(xc, net, span)
                elif net == tap_net:
                    rect("met1", xc - STRAP / 2, span[0], xc + STRAP / 2, tap_y)
                else:
                    self.drop(xc, net, span[1])
            x = right + STRIP_GAP
        return x - STRIP_GAP


def footprint(spec):
    return FOOT_LEFT + diff_width(spec) + STRIP_GAP


def well_width(specs):
    return 0.3 + sum(footprint(spec) for spec in specs) - STRIP_GAP + 0.95


def row_axis(row):
    """Centre of the matched group's diffusion, from the row's left end."""
    left, centre, _ = row
    start = sum(footprint(spec) for spec in left)
    return start + (FOOT_LEFT + sum(footprint(spec) for spec in centre) - STRIP_GAP) / 2


def input_axis(wells):
    """Centre of the reference device, from the deep n-well's left edge."""
    x = DNWELL_INSIDE
    for _, specs in wells:
        inner = x + 0.3
        for spec in specs:
            if spec is REFERENCE:
                return inner + FOOT_LEFT + diff_width(spec) / 2
            inner += footprint(spec)
        x += well_width(specs) + WELL_STRIP
    raise ValueError("the reference device is in no well")


def strip_nets(specs, tap_net):
    nets = []
    for spec in specs:
        nets.append(spec["g"])
        nets += [net for net in spec["sd"] if net != tap_net]
    return nets


def row_band(y, row, kind, x_start):
    specs = row[0] + row[1] + row[2]
    rail = "vss" if kind == "n" else "vdd"
    band = Band(y, strip_nets(specs, rail))
    y0 = band.channel_top + 0.9
    tap_y = y0 + max(spec["w"] for spec in specs) + 0.7 + TAP_HEIGHT / 2
    x_right = band.place(x_start, y0, specs, rail, tap_y)
    tap_strip(x_start + 0.3, x_right, tap_y, "p" if kind == "n" else "n")
    band.rail_taps.append((rail, tap_y, x_right))
    band.right = x_right
    band.top = tap_y + TAP_HEIGHT / 2 + 0.3
    if kind == "p":
        rect("nwell", x_start - 0.6, y, x_right + 0.6, band.top)
    print(f"  {kind} row at y {y:.2f}: x {x_start:.2f} to {x_right:.2f}, {band.top - y:.2f} um tall, "
          f"{len(band.nets)} tracks")
    return band


def input_band(y, wells, x_start):
    nets = [body for body, _ in wells]
    for body, specs in wells:
        nets += strip_nets(specs, body)
    band = Band(y, nets)
    deep_bottom = band.channel_top + 0.5
    pwell_bottom = deep_bottom + DNWELL_INSIDE
    y0 = pwell_bottom + 0.9
    tap_y = y0 + max(spec["w"] for _, specs in wells for spec in specs) + 0.7 + TAP_HEIGHT / 2
    pwell_top = tap_y + TAP_HEIGHT / 2 + 0.3
    deep_top = pwell_top + DNWELL_INSIDE
    deep_left = x_start
    x = deep_left + DNWELL_INSIDE
    holes = db.Region()

    # one isolated p-well for each group, body tied by its own tap
    for body, specs in wells:
        well_left = x
        right = band.place(x + 0.3, y0, specs, body, tap_y)
        stub_x = right + 0.45
        well_right = x + well_width(specs)
        tap_strip(well_left + 0.3, well_right - 0.3, tap_y, "p")
        band.drop(stub_x, body, tap_y + 0.17)
        holes.insert(db.DBox(well_left, pwell_bottom, well_right, pwell_top).to_itype(layout.dbu))
        x = well_right + WELL_STRIP
    deep_right = x - WELL_STRIP + DNWELL_INSIDE

    # deep n-well with its ring and strips at vdd
    rect("dnwell", deep_left, deep_bottom, deep_right, deep_top)
    outer = db.Region(db.DBox(deep_left - DNWELL_OUTSIDE, deep_bottom - DNWELL_OUTSIDE,
                              deep_right + DNWELL_OUTSIDE, deep_top + DNWELL_OUTSIDE).to_itype(layout.dbu))
    top.shapes(layer_index["nwell"]).insert(outer - holes)
    ring_tap_y = deep_top - 0.315
    tap_strip(deep_left + 0.3, deep_right - 0.3, ring_tap_y, "n")
    band.rail_taps.append(("vdd", ring_tap_y, deep_right - 0.3))
    band.right = deep_right + DNWELL_OUTSIDE
    band.top = deep_top + DNWELL_OUTSIDE + 0.3
    print(f"  deep n-well at y {y:.2f}: {deep_right - deep_left:.2f} by {deep_top - deep_bottom:.2f} um, "
          f"{len(wells)} isolated p-wells")
    return band


# Build about one axis
ROWS = [(MIRROR_ROW, "n"), (SINK_ROW, "n"), (FOLD_ROW, "p"), (SOURCE_ROW, "p"), (OUTPUT_ROW, "p")]
axis = max([input_axis(INPUT_WELLS)] + [row_axis(row) for row, _ in ROWS])
print(f"drawing paltra_otra, matched groups about x = {axis:.2f}")
bands = [input_band(0.0, INPUT_WELLS, axis - input_axis(INPUT_WELLS))]
for row, kind in ROWS:
    bands.append(row_band(bands[-1].top, row, kind, axis - row_axis(row)))

# Spine columns for nets that leave a band, ports and rails
uses = {}
for band in bands:
    for net in band.nets:
        uses[net] = uses.get(net, 0) + 1
column_nets = sorted(net for net in uses if uses[net] > 1 or net in PORTS)
column_nets += [rail for rail in ("vdd", "vss") if rail not in column_nets]
spine_left = max(band.right for band in bands) + 1.5
column_x = {net: spine_left + i * COLUMN_PITCH for i, net in enumerate(column_nets)}
column_span = {}


def reach(net, yc):
    low, high = column_span.get(net, (yc, yc))
    column_span[net] = (min(low, yc), max(high, yc))


# Tracks run to their column
for band in bands:
    for net, yc in band.tracks.items():
        xs = [xc for xc, drop_net in band.drops if drop_net == net]
        x_end = column_x[net] + 0.2 if net in column_x else max(xs) + 0.2
        rect("met2", min(xs) - 0.2, yc - TRACK_WIDTH / 2, x_end, yc + TRACK_WIDTH / 2)
        if net in column_x:
            rect("met2", column_x[net] - 0.25, yc - 0.15, column_x[net] + 0.25, yc + 0.15)
            square("via2", column_x[net], yc, 0.2)
            reach(net, yc)
    for rail, yc, x_from in band.rail_taps:
        rect("met1", x_from - 0.5, yc - 0.17, column_x[rail] + 0.2, yc + 0.17)
        via_stack(column_x[rail], yc)
        reach(rail, yc)

for net, xc in column_x.items():
    low, high = column_span[net]
    high = max(high, low + 0.6)
    rect("met3", xc - COLUMN_WIDTH / 2, low - 0.2, xc + COLUMN_WIDTH / 2, high + 0.2)
    if net in PORTS:
        text = db.DText(net, db.DTrans(db.DVector(xc, (low + high) / 2)))
        top.shapes(layer_index["met3.label"]).insert(text)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.2f} by {box.height():.2f} um, {len(column_nets)} spine columns")
