# ============================================================================
# ota.py  Layout of the folded-cascode OTA and its CMFB
# ============================================================================

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"

# ============================================================================
# Devices
# ============================================================================
# name      type    finger w  l     fingers  d      g      s      b
DEVICES = {
    "MTAIL": ("pmos", 10.0, 0.5,  80, "tail",  "VBP",  "VDDA", "VDDA"),
    "MINP":  ("pmos", 8.0,  0.3,  10, "drn",   "INP",  "tail", "tail"),
    "MINN":  ("pmos", 8.0,  0.3,  10, "drp",   "INN",  "tail", "tail"),
    "DIN":   ("pmos", 8.0,  0.3,  8,  "tail",  "tail", "tail", "tail"),
    "MICN":  ("pmos", 8.0,  0.13, 5,  "foldn", "VSS",  "drn",  "tail"),
    "MICP":  ("pmos", 8.0,  0.13, 5,  "foldp", "VSS",  "drp",  "tail"),
    "MTOPP": ("pmos", 10.0, 0.5,  16, "topp",  "VBP",  "VDDA", "VDDA"),
    "MTOPN": ("pmos", 10.0, 0.5,  16, "topn",  "VBP",  "VDDA", "VDDA"),
    "MPCP":  ("pmos", 10.0, 0.5,  16, "OUTP",  "VBPC", "topp", "VDDA"),
    "MPCN":  ("pmos", 10.0, 0.5,  16, "OUTN",  "VBPC", "topn", "VDDA"),
    "MNCP":  ("nmos", 10.0, 0.5,  4,  "OUTP",  "ncgp", "foldp", "VSS"),
    "MNCN":  ("nmos", 10.0, 0.5,  4,  "OUTN",  "ncgn", "foldn", "VSS"),
    "MSP":   ("nmos", 10.0, 0.5,  4,  "foldp", "VBN",  "VSS",  "VSS"),
    "MSN":   ("nmos", 10.0, 0.5,  4,  "foldn", "VBN",  "VSS",  "VSS"),
    "MFP":   ("nmos", 10.0, 0.5,  11, "foldp", "cmfb", "VSS",  "VSS"),
    "MFN":   ("nmos", 10.0, 0.5,  11, "foldn", "cmfb", "VSS",  "VSS"),
    "MATP":  ("pmos", 10.0, 0.5,  16, "atp",   "VBP",  "VDDA", "VDDA"),
    "MATN":  ("pmos", 10.0, 0.5,  16, "atn",   "VBP",  "VDDA", "VDDA"),
    "MAIP":  ("pmos", 4.0,  0.5,  1,  "ncgp",  "foldp", "atp", "VDDA"),
    "MAIN":  ("pmos", 4.0,  0.5,  1,  "ncgn",  "foldn", "atn", "VDDA"),
    "MARP":  ("pmos", 4.0,  0.5,  1,  "amp",   "VBNC", "atp",  "VDDA"),
    "MARN":  ("pmos", 4.0,  0.5,  1,  "amn",   "VBNC", "atn",  "VDDA"),
    "MADP":  ("nmos", 2.0,  1.0,  1,  "amp",   "amp",  "VSS",  "VSS"),
    "MADN":  ("nmos", 2.0,  1.0,  1,  "amn",   "amn",  "VSS",  "VSS"),
    "MAMP":  ("nmos", 2.0,  1.0,  1,  "ncgp",  "amp",  "VSS",  "VSS"),
    "MAMN":  ("nmos", 2.0,  1.0,  1,  "ncgn",  "amn",  "VSS",  "VSS"),
    "MRCNP": ("nmos", 0.5,  0.13, 1,  "refap", "P1",   "VCMO", "VSS"),
    "MRCPP": ("pmos", 1.0,  0.13, 1,  "refap", "P1B",  "VCMO", "VDDA"),
    "MRCNN": ("nmos", 0.5,  0.13, 1,  "refan", "P1",   "VCMO", "VSS"),
    "MRCPN": ("pmos", 1.0,  0.13, 1,  "refan", "P1B",  "VCMO", "VDDA"),
    "MRBP":  ("nmos", 0.5,  0.13, 1,  "refbp", "P1",   "VBN",  "VSS"),
    "MRBN":  ("nmos", 0.5,  0.13, 1,  "refbn", "P1",   "VBN",  "VSS"),
    "MSHNP": ("nmos", 0.5,  0.13, 1,  "refap", "P2",   "OUTP", "VSS"),
    "MSHPP": ("pmos", 1.0,  0.13, 1,  "refap", "P2B",  "OUTP", "VDDA"),
    "MSHNN": ("nmos", 0.5,  0.13, 1,  "refan", "P2",   "OUTN", "VSS"),
    "MSHPN": ("pmos", 1.0,  0.13, 1,  "refan", "P2B",  "OUTN", "VDDA"),
    "MSBP":  ("nmos", 0.5,  0.13, 1,  "refbp", "P2",   "cmfb", "VSS"),
    "MSBN":  ("nmos", 0.5,  0.13, 1,  "refbn", "P2",   "cmfb", "VSS"),
    "MPDF":  ("nmos", 0.5,  0.13, 1,  "cmfb",  "PD",   "VSS",  "VSS"),
    "MPDP":  ("nmos", 0.5,  0.13, 1,  "OUTP",  "PD",   "VSS",  "VSS"),
    "MPDN":  ("nmos", 0.5,  0.13, 1,  "OUTN",  "PD",   "VSS",  "VSS"),
    "MPDCP": ("nmos", 0.5,  0.13, 1,  "ncgp",  "PD",   "VSS",  "VSS"),
    "MPDCN": ("nmos", 0.5,  0.13, 1,  "ncgn",  "PD",   "VSS",  "VSS"),
}

# name      w     l     plus    minus
CAPACITORS = [
    ("CREFP", 5.1, 5.1, "refbp", "refap"),
    ("CSENP", 5.1, 5.1, "cmfb",  "OUTP"),
    ("CSENN", 5.1, 5.1, "cmfb",  "OUTN"),
    ("CREFN", 5.1, 5.1, "refbn", "refan"),
]

# ============================================================================
# Floorplan
# ============================================================================
def partner(name):
    """The same device of the other half (MSP and MSN), or the device itself."""
    other = name[:-1] + {"P": "N", "N": "P"}.get(name[-1], name[-1])
    return other if other in DEVICES else name


def mirrored(half, centre=()):
    """A row whose right half is its left half mirrored, with P and N exchanged."""
    return half + list(centre) + [partner(name) for name in reversed(half)]


# Regions from the bottom up, each a well with its tie net and its rows; a row
# gives its fingers per unit and its units from left to right.
SINKS = mirrored(["MFP", "MSP", "MFN", "MFP", "MSN", "MFN", "MFP",
                  "MFN", "MSP", "MFP", "MFN", "MSN", "MFP", "MFN", "MFP"])
SWITCHES_N = mirrored(["MPDCP", "MPDP", "MSHNP", "MRCNP", "MSBP", "MRBP"], ["MPDF"])
REGIONS = [
    ("VDDA", [
        (1,  mirrored(["MSHPP", "MRCPP"])),
    ]),
    ("VSS", [
        (1,  SWITCHES_N),
        (1,  mirrored(["MADP", "MAMP"])),
        (1,  SINKS),
        (2,  mirrored(["MNCP", "MNCN"])),
    ]),
    ("tail", [
        (1,  mirrored(["MICP", "MICN"] * 2 + ["MICP"])),
        # common centroid over two rows, with dummies
        (2,  ["DIN", "MINP", "MINN", "MINP", "MINN", "MINP", "DIN"]),
        (2,  ["DIN", "MINN", "MINP", "MINN", "MINP", "MINN", "DIN"]),
    ]),
    ("VDDA", [
        (1,  mirrored(["MAIP", "MARP"])),
        (2,  mirrored(["MPCP", "MPCN"] * 4)),
        (2,  mirrored(["MTOPP", "MTOPN", "MATP", "MATN"] * 2)),
        (2,  mirrored(["MTOPP", "MTOPN", "MATP", "MATN"] * 2)),
        (4,  ["MTAIL"] * 10),
        (4,  ["MTAIL"] * 10),
    ]),
]

# Nets that cross bands run on Metal3 spines beside the core. P-side nets take
# the left, N-side nets the right, and shared nets both, at mirrored columns.
SLOTS = [("VDDA",), ("VSS",), ("tail",), ("VBP",), ("VBN",), ("VCMO",), ("cmfb",),
         ("topp", "topn"), ("drp", "drn"), ("foldp", "foldn"),
         ("OUTP", "OUTN"), ("refap", "refan"), ("refbp", "refbn"),
         ("ncgp", "ncgn"), ("atp", "atn"), ("amp", "amn"), ("VBNC",), ("INN", "INP")]

PORTS = ["INP", "INN", "OUTP", "OUTN", "VCMO", "VBP", "VBPC", "VBNC", "VBNS", "VBN",
         "P1", "P1B", "P2", "P2B", "PD", "VDDA", "VSS"]
PROBES = ["cmfb"]

# ============================================================================
# Geometry
# ============================================================================
UNIT_GAP = 0.60       # between the diffusions of two units
TRACK_PITCH = 0.72    # Metal2 tracks and Metal3 spines
TRACK_WIDTH = 0.30
RING_MARGIN = 1.20    # from the widest row to the inner edge of a tie ring
SPINE_MARGIN = 1.50   # from the ring to the first spine
WELL_GAP = 2.00       # between wells of different nets
TAP = 1.00            # ntap1 must be 1 um wide for NBL.a
CAP_PITCH = 7.40

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ota")

LAYERS = {name: ly.layer(number, datatype) for name, (number, datatype) in {
    "activ":    (  1,  0),
    "poly":     (  5,  0),
    "cont":     (  6,  0),
    "m1":       (  8,  0),
    "via1":     ( 19,  0),
    "m2":       ( 10,  0),
    "via2":     ( 29,  0),
    "m3":       ( 30,  0),
    "via3":     ( 49,  0),
    "m4":       ( 50,  0),
    "via4":     ( 66,  0),
    "m5":       ( 67,  0),
    "topvia1":  (125,  0),
    "tm1":      (126,  0),
    "nwell":    ( 31,  0),
    "nbulay":   ( 32,  0),
    "psd":      ( 14,  0),
    "m2pin":    ( 10,  2),
    "m2text":   ( 10, 25),
    "m3pin":    ( 30,  2),
    "m3text":   ( 30, 25),
}.items()}


def snap(value, grid=0.005):
    return round(value / grid) * grid


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


def shapes_of(cell, layer, x, y):
    """Merged shapes of one layer of a placed PCell, in top coordinates."""
    region = db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()
    return sorted((db.DBox(b.left * ly.dbu + x, b.bottom * ly.dbu + y, b.right * ly.dbu + x, b.top * ly.dbu + y)
                   for b in (p.bbox() for p in region.each())), key=lambda b: b.left)


def via1(x, y):
    square("m1", x, y, 0.31)
    square("via1", x, y, 0.19)
    square("m2", x, y, 0.31)


def via2(x, y):
    square("m2", x, y, 0.38)
    square("via2", x, y, 0.19)
    square("m3", x, y, 0.38)


def stack(x, y, upper="m5"):
    """Vias from Metal3 up to Metal5 at one point."""
    square("m3", x, y, 0.38)
    square("via3", x, y, 0.19)
    square("m4", x, y, 0.38)
    square("via4", x, y, 0.19)
    square(upper, x, y, 0.38)


# ============================================================================
# Wiring
# ============================================================================
# Each band is a list of pins (net, x, layer of the stub, stub start y); a
# channel of Metal2 tracks collects them, and tracks of nets that cross
# bands reach their spines.
tracks = []           # (net, y, [x, ...])


def channel(y0, pins, up):
    """Tracks above (up) or below a set of pins, from y0 outwards. Returns the far edge."""
    nets = sorted({net for net, *_ in pins}, key=net_order)
    step = TRACK_PITCH if up else -TRACK_PITCH
    for index, net in enumerate(nets):
        y = snap(y0 + step * (index + 0.5))
        xs = []
        for name, x, layer, y_start in pins:
            if name != net:
                continue
            xs.append(x)
            if layer == "m1":
                box("m1", x - 0.08, y_start, x + 0.08, y)
                via1(x, y)
            else:
                box("m3", x - 0.15, y_start, x + 0.15, y)
                via2(x, y)
        tracks.append((net, y, xs))
    return y0 + step * len(nets)


def net_order(net):
    order = [name for slot in SLOTS for name in slot]
    return (order.index(net) if net in order else len(order), net)


def device_row(y_bottom, fingers, units):
    """One row of PCell units centred on x = 0, with its drain/source tracks
    below and its gate tracks above. Returns the top edge and half width."""
    cells, spans = [], []
    for name in units:
        kind, width, length, *_ = DEVICES[name]
        params = {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}
        cell = ly.create_cell(kind, "SG13_dev", params)
        diffusion = shapes_of(cell, (1, 0), 0, 0)
        cells.append(cell)
        spans.append((min(b.left for b in diffusion), max(b.right for b in diffusion)))
    total = sum(right - left for left, right in spans) + UNIT_GAP * (len(units) - 1)
    height = max(DEVICES[name][1] for name in units)
    sd_nets = {DEVICES[name][index] for name in units for index in (4, 6)}
    y0 = snap(y_bottom + len(sd_nets) * TRACK_PITCH + 0.6)

    # units and their drain/source pins
    x = snap(-total / 2)
    sd_pins, gate_pins = [], []
    for name, cell, (left, right) in zip(units, cells, spans):
        x0 = snap(x - left)
        x += right - left + UNIT_GAP
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
        kind, width, length, count, drain, gate, source, bulk = DEVICES[name]
        strips = [s for s in shapes_of(cell, (8, 0), x0, y0) if s.height() >= min(width, 0.3) - 0.001]
        nets = [source if index % 2 == 0 else drain for index in range(len(strips))]
        if fingers % 2 and x0 > 0:
            nets.reverse()
        for strip, net in zip(strips, nets):
            sd_pins.append((net, snap(strip.center().x), "m1", y0))
        gates = [g for g in shapes_of(cell, (5, 0), x0, y0) if g.height() > width]
        gate_pins.append((gate, width, gates))
    channel(y0 - 0.6, sd_pins, up=False)

    # One implant over a pmos row, since the units' own pSD leave notches.
    if DEVICES[units[0]][0] == "pmos":
        box("psd", -total / 2 - 0.3, y0 - 0.3, total / 2 + 0.3, y0 + height + 0.3)

    # gate straps and contacts
    pins = []
    for gate, width, gates in gate_pins:
        base = y0 + width
        left, right = gates[0].left - 0.1, gates[-1].right + 0.1
        middle = snap((left + right) / 2)
        left, right = min(left, middle - 0.18), max(right, middle + 0.18)
        box("poly", left, base + 0.18, right, base + 0.56)
        for finger in gates:
            square("cont", snap(finger.center().x), base + 0.37, 0.16)
        box("m1", snap(gates[0].center().x) - 0.13, base + 0.24, snap(gates[-1].center().x) + 0.13, base + 0.50)
        pins.append((gate, middle, "m1", base + 0.37))
    above = channel(y0 + height + 0.9, pins, up=True)
    half = total / 2
    return above, half


def tap_band(y, net, half):
    """A horizontal tie strip across the core, strapped to a Metal2 track."""
    kind = "ptap1" if net == "VSS" else "ntap1"
    pcell(kind, {"w": f"{2 * half:g}u", "l": f"{TAP:g}u"}, -half, y)
    if kind == "ptap1":
        box("psd", -half - TAP - 0.33, y - 0.03, half + TAP + 0.33, y + TAP + 0.03)
    track_y = snap(y + TAP / 2)
    x = -half + 0.5
    while x < half - 0.4:
        square("via1", snap(x), track_y, 0.19)
        x += 1.0
    tracks.append((net, track_y, [-half + 0.3, half - 0.3]))


def tap_sides(y1, y2, net, half):
    """Vertical tie strips at both ends of a region, joined to its bands in Metal1."""
    kind = "ptap1" if net == "VSS" else "ntap1"
    for x in (-half - TAP - 0.3, half + 0.3):
        pcell(kind, {"w": f"{TAP:g}u", "l": f"{snap(y2 - y1 - 2 * TAP - 0.6):g}u"}, x, y1 + TAP + 0.3)
        box("m1", x + 0.08, y1 + 0.2, x + TAP - 0.08, y2 - 0.2)
        if kind == "ntap1":
            box("nbulay", x - 0.24, y1 - 0.24, x + TAP + 0.24, y2 + 0.24)
        else:
            box("psd", x - 0.03, y1 - 0.03, x + TAP + 0.03, y2 + 0.03)
    box("m1", -half - TAP - 0.22, y1 + 0.2, -half + 0.5, y1 + TAP - 0.2)
    box("m1", -half - TAP - 0.22, y2 - TAP + 0.2, -half + 0.5, y2 - 0.2)
    box("m1", half - 0.5, y1 + 0.2, half + TAP + 0.22, y1 + TAP - 0.2)
    box("m1", half - 0.5, y2 - TAP + 0.2, half + TAP + 0.22, y2 - 0.2)


def capacitor_row(y):
    """The CMFB capacitors in a row, their plates stacked down to Metal3 pins on top."""
    pins = []
    count = len(CAPACITORS)
    for index, (name, width, length, plus, minus) in enumerate(CAPACITORS):
        x_center = (index - (count - 1) / 2) * CAP_PITCH
        x0 = snap(x_center - width / 2)
        pcell("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}, x0, y)
        right_half = x_center > 0
        plate_top = y + length + 0.6

        # bottom plate tab on Metal5
        minus_x = snap(x0 + width - 0.4 if right_half else x0 + 0.4)
        box("m5", minus_x - 0.4, plate_top - 0.1, minus_x + 0.4, plate_top + 1.2)
        stack(minus_x, plate_top + 0.8)
        pins.append((minus, minus_x, "m3", plate_top + 0.8))

        # top plate tab on TopMetal1 down to a Metal5 island
        plus_x = snap(x0 + 1.7 if right_half else x0 + width - 1.7)
        box("tm1", plus_x - 0.82, y + length - 1.0, plus_x + 0.82, plate_top + 1.9)
        box("m5", plus_x - 0.82, plate_top + 0.5, plus_x + 0.82, plate_top + 1.9)
        square("topvia1", plus_x, plate_top + 1.2, 0.42)
        stack(plus_x, plate_top + 0.8)
        pins.append((plus, plus_x, "m3", plate_top + 0.8))
    return pins, plate_top + 2.4


# ============================================================================
# Assembly
# ============================================================================
cap_pins, cursor = capacitor_row(0.0)
cursor = channel(cursor, cap_pins, up=True) + 0.6

# Every finger of the table is placed exactly once, in a well on its bulk.
placed = {name: 0 for name in DEVICES}
for net, rows in REGIONS:
    for fingers, units in rows:
        for name in units:
            placed[name] += fingers
            kind, bulk = DEVICES[name][0], DEVICES[name][7]
            assert bulk == (net if kind == "pmos" else "VSS"), f"{name} has its bulk on {bulk}, not {net}"
wrong = {name: count for name, count in placed.items() if count != DEVICES[name][3]}
assert not wrong, f"fingers placed differ from the table: {wrong}"

half_core = 0.0
regions = []
for net, rows in REGIONS:
    start = cursor
    cursor += TAP + 0.8
    inner = []
    for index, (fingers, units) in enumerate(rows):
        if index:
            inner.append(cursor)
            cursor += TAP + 0.8
        cursor, half = device_row(cursor, fingers, units)
        half_core = max(half_core, half)
        cursor += 0.3
    regions.append((net, start, cursor, inner))
    cursor += TAP + WELL_GAP

half = snap(half_core + RING_MARGIN)
# Ties run between all rows too, since LU.a and LU.b allow 20 um to the nearest.
for net, start, end, inner in regions:
    for y in [start, *inner, end]:
        tap_band(y, net, half)
    tap_sides(start, end + TAP, net, half)
    if net != "VSS":
        box("nwell", -half - TAP - 0.9, start - 0.6, half + TAP + 0.9, end + TAP + 0.6)

# spines
levels = {}
for net, y, xs in tracks:
    levels.setdefault(net, set()).add(y)
unslotted = {net for net, ys in levels.items() if len(ys) > 1} - {net for slot in SLOTS for net in slot}
assert not unslotted, f"nets that cross bands but have no spine: {sorted(unslotted)}"
columns = {}
column = 0
edge = half + 0.3 + TAP + SPINE_MARGIN
for slot in SLOTS:
    if not any(len(levels.get(net, ())) > 1 for net in slot):
        continue
    x = snap(edge + column * TRACK_PITCH)
    if len(slot) == 1:
        columns[slot[0]] = [-x, x]
    else:
        columns[slot[0]] = [-x]
        columns[slot[1]] = [x]
    column += 1

ends = {}
for net, y, xs in tracks:
    reach = list(xs) + columns.get(net, [])
    box("m2", min(reach) - 0.2, y - TRACK_WIDTH / 2, max(reach) + 0.2, y + TRACK_WIDTH / 2)
    for x in columns.get(net, []):
        via2(x, y)
    ends.setdefault(net, (min(reach), y))
for net, xs in columns.items():
    ys = sorted(levels[net])
    for x in xs:
        box("m3", x - 0.15, ys[0] - 0.19, x + 0.15, ys[-1] + 0.19)

# ============================================================================
# Labels
# ============================================================================
# Ports go on the pin purpose, which Magic reads as a port; probed inner nets
# go on the text purpose, which only names the net.
for net in PORTS + PROBES:
    if net in columns:
        x, y, metal = columns[net][0], max(levels[net]), "m3"
    elif net not in ends:
        # A port that no device uses keeps a pin of its own on the top edge.
        unused = [name for name in PORTS[:PORTS.index(net)] if name not in ends]
        x, y, metal = snap(-half + 1.0 + 1.5 * len(unused)), cursor, "m3"
        box("m3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    else:
        (x, y), metal = ends[net], "m2"
        x += 0.2
    if net in PORTS:
        square(metal + "pin", x, y, 0.3)
    top.shapes(LAYERS[metal + ("pin" if net in PORTS else "text")]).insert(db.DText(net, db.DTrans(x, y)))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
ly.write(OUTPUT)
