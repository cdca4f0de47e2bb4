# Zero-offset charge pump layout
import json
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev  # noqa: E402
from devices import rect, snap, via, label  # noqa: E402

CELL = "cp"
GAP = 0.8           # between device boxes in a row
STUB = 0.26         # met1 stub width
RING = 0.5          # tap ring width
RING_SPACE = 0.6    # row boxes to the ring's inner edge
RING_CLEAR = 0.9    # ring's outer edge to the first track's slot
TRUNK_PITCH = 1.2   # met3 trunks left of the rows
CENTROID_TOLERANCE = 0.01

layout, top = dev.new_layout(CELL)


# Build units: name, kind, d, g, s, w, l, nf of one drawn unit; shorted dummies are named "dummy"
def pmos_lvt(name, d, g, s, w, l, nf=1):
    return (name, "pfet_01v8_lvt", d, g, s, w, l, nf)


def nmos(name, d, g, s, w, l, nf=1):
    return (name, "nfet_01v8", d, g, s, w, l, nf)


def nmos_lvt(name, d, g, s, w, l, nf=1):
    return (name, "nfet_01v8_lvt", d, g, s, w, l, nf)


def interleave(first, second, units):
    """ABBA order of two devices split in equal units."""
    order = []
    for k in range(units):
        order += [first, second] if k % 2 == 0 else [second, first]
    return order


# Row 1: PMOS tails, the output's two halves between the replica's, 16 fingers of 10 um a unit
upsrc = pmos_lvt("xupsrc", "tailp", "vbpc", "vdd", 160, 2, 16)
rsrc = pmos_lvt("xrsrc", "rtailp", "vbpc", "vdd", 160, 2, 16)
dummy_p1 = pmos_lvt("dummy", "vdd", "vdd", "vdd", 20, 2, 2)
row1 = [dummy_p1, rsrc, upsrc, upsrc, rsrc, dummy_p1]

# Row 2: up switches under the output tail, the replica switch beside them. Each switch is one
# unit with one gate pad, because every femtofarad on the switch gates shifts the net charge.
dummy_p2 = pmos_lvt("dummy", "vdd", "vdd", "vdd", 12, 0.35, 3)
row2 = [dummy_p2, pmos_lvt("xupoff", "dump", "up", "tailp", 24, 0.35, 6),
        pmos_lvt("xupon", "vctrl", "upb", "tailp", 24, 0.35, 6),
        pmos_lvt("xrup", "rep", "vss", "rtailp", 24, 0.35, 6), dummy_p2]

# Row 3: down switches, low threshold, over the output tail
dummy_n3 = nmos_lvt("dummy", "vss", "vss", "vss", 18, 0.15, 3)
row3 = [dummy_n3, nmos_lvt("xdnoff", "dump", "dnb", "tailn", 36, 0.15, 6),
        nmos_lvt("xdnon", "vctrl", "dn", "tailn", 36, 0.15, 6),
        nmos_lvt("xrdn", "rep", "vdd", "rtailn", 36, 0.15, 6), dummy_n3]

# Row 4: NMOS tails, each device in two mirrored units, the output's in the middle
tails = {
    "3": ("ib_cp", 27, 3),
    "1": ("gate1", 18, 2),
    "0": ("gate0", 9, 1),
}
out_tail = {k: nmos("xdn" + k, "tailn", g, "vss", w, 2, nf) for k, (g, w, nf) in tails.items()}
rep_tail = {k: nmos("xr" + k, "rtailn", g, "vss", w, 2, nf) for k, (g, w, nf) in tails.items()}
half = [rep_tail["3"], rep_tail["1"], rep_tail["0"], out_tail["3"], out_tail["1"], out_tail["0"]]
dummy_n4 = nmos("dummy", "vss", "vss", "vss", 9, 2, 1)
row4 = [dummy_n4] + half + half[::-1] + [dummy_n4]

# Row 5: amplifier NMOS, code gates and reference diode
ran1 = nmos_lvt("xran1", "rmn", "rep", "rtn", 2, 0.5)
ran2 = nmos_lvt("xran2", "vbpc", "vctrl", "rtn", 2, 0.5)
dan1 = nmos_lvt("xdan1", "dmn", "vctrl", "dtn", 4, 2)
dan2 = nmos_lvt("xdan2", "dump", "dump", "dtn", 4, 2)
rapl1 = nmos("xrapl1", "rmp", "rmp", "vss", 1, 1)
rapl2 = nmos("xrapl2", "vbpc", "rmp", "vss", 1, 1)
dapl1 = nmos("xdapl1", "dmp", "dmp", "vss", 2, 4)
dapl2 = nmos("xdapl2", "dump", "dmp", "vss", 2, 4)
row5 = interleave(ran1, ran2, 2) + interleave(dan1, dan2, 2) + [
    nmos("xrantail", "rtn", "ib_cp", "vss", 0.9, 2),
    nmos("xdantail", "dtn", "ib_cp", "vss", 3.6, 2),
    nmos("xabn", "vbpa", "ib_cp", "vss", 3.6, 2),
    nmos("xdio", "ib_cp", "ib_cp", "vss", 7.2, 2),
] + interleave(rapl1, rapl2, 2) + [
    nmos("xrapl3", "rmq", "rmq", "vss", 2, 1),
    nmos("xrapf", "rmn", "rmq", "vss", 2, 1),
] + interleave(dapl1, dapl2, 2) + [
    nmos("xinv0n", "icp0b", "icp0", "vss", 0.42, 0.15),
    nmos("xpass0", "ib_cp", "icp0", "gate0", 0.42, 0.15),
    nmos("xoff0", "gate0", "icp0b", "vss", 0.42, 0.15),
    nmos("xinv1n", "icp1b", "icp1", "vss", 0.42, 0.15),
    nmos("xpass1", "ib_cp", "icp1", "gate1", 0.42, 0.15),
    nmos("xoff1", "gate1", "icp1b", "vss", 0.42, 0.15),
]

# Row 6: amplifier PMOS, code inverters and the power-down clamp
ranl1 = pmos_lvt("xranl1", "rmn", "rmn", "vdd", 2, 1)
ranl2 = pmos_lvt("xranl2", "vbpc", "rmn", "vdd", 2, 1)
rap1 = pmos_lvt("xrap1", "rmp", "rep", "rtp", 4, 0.5)
rap2 = pmos_lvt("xrap2", "rmq", "vctrl", "rtp", 4, 0.5)
danl1 = pmos_lvt("xdanl1", "dmn", "dmn", "vdd", 4, 4)
danl2 = pmos_lvt("xdanl2", "dump", "dmn", "vdd", 4, 4)
dap1 = pmos_lvt("xdap1", "dmp", "vctrl", "dtp", 8, 2)
dap2 = pmos_lvt("xdap2", "dump", "dump", "dtp", 8, 2)
row6 = interleave(ranl1, ranl2, 2) + interleave(rap1, rap2, 2) + [
    pmos_lvt("xraptail", "rtp", "vbpa", "vdd", 2, 1),
    pmos_lvt("xabp", "vbpa", "vbpa", "vdd", 8, 1),
    pmos_lvt("xdaptail", "dtp", "vbpa", "vdd", 8, 1),
] + interleave(danl1, danl2, 2) + interleave(dap1, dap2, 2) + [
    ("xinv0p", "pfet_01v8", "icp0b", "icp0", "vdd", 0.84, 0.15, 1),
    ("xinv1p", "pfet_01v8", "icp1b", "icp1", "vdd", 0.84, 0.15, 1),
    ("xclamp", "pfet_01v8_hvt", "vbpc", "ib_cp", "vdd", 0.42, 4, 1),
]

# Rows from the top: units, mirrored, gate side, split columns, dummy rail side, the units
# centred on x_centre, and the tap ring each row sits in
ROWS = [
    ("r1", row1, True, "bottom", True, "up", None, 0.0, "p"),
    ("r2", row2, True, "top", True, "ring", {"xupon", "xupoff"}, 0.0, "p"),
    ("r3", row3, False, "top", True, "ring", {"xdnon", "xdnoff"}, 0.0, "n"),
    ("r4", row4, False, "bottom", True, "down", None, 0.0, "n"),
    ("r5", row5, True, "top", False, "up", None, -55.0, "a5"),
    ("r6", row6, False, "top", False, "down", None, 55.0, "a6"),
]


# Tracks of each channel from the top, by hand: net, width, clearance to its neighbours.
# Channel k lies above row k, and the last one below the last row. Supply tracks shield
# vctrl from vbpc and dump from ib_cp and rep, and the replica tail tracks keep 1.2 um more
# clearance than the rest.
TAIL_CLEAR = 1.7
CHANNELS = [
    [("vbpc", 0.3, 0.5), ("vdd", 0.6, 0.5)],
    [("rtailp", 0.3, TAIL_CLEAR)],
    [("vss", 0.6, 0.5), ("dump", 0.6, 0.5), ("vctrl", 0.6, 0.5), ("rep", 0.3, 0.5), ("vdd", 0.6, 0.5)],
    [("rtailn", 0.3, TAIL_CLEAR)],
    [("ib_cp", 0.3, 0.5), ("gate1", 0.3, 0.5), ("gate0", 0.3, 0.5), ("vss", 0.6, 0.5),
     ("dtn", 0.3, 0.5), ("rtn", 0.3, 0.5)],
    [("rtn", 0.3, 0.5), ("dtn", 0.3, 0.5), ("gate0", 0.3, 0.5), ("gate1", 0.3, 0.5),
     ("icp0", 0.3, 0.5), ("icp0b", 0.3, 0.5), ("icp1", 0.3, 0.5), ("icp1b", 0.3, 0.5),
     ("dmn", 0.3, 0.5), ("dmp", 0.3, 0.5), ("dump", 0.6, 0.5), ("vss", 0.6, 0.5), ("ib_cp", 0.3, 0.5),
     ("vbpa", 0.3, 0.5), ("rmn", 0.3, 0.5), ("rmp", 0.3, 0.5), ("rmq", 0.3, 0.5), ("rep", 0.3, 0.5),
     ("vctrl", 0.6, 0.5), ("vdd", 0.6, 0.5), ("vbpc", 0.3, 0.5), ("rtp", 0.3, 0.5), ("dtp", 0.3, 0.5)],
    [("rtp", 0.3, 0.5), ("dtp", 0.3, 0.5), ("vdd", 0.6, 0.5)],
]

# The output tails' drain straps lie on one line, so each tail net is one met1 strap joining
# them, and the switch sources drop onto it with no track and no via.
STRAPS = {"tailp": "r1", "tailn": "r4"}

# The switch gates are ports on their own gate pads, with no wire inside the cell.
PAD_PORTS = ("up", "upb", "dn", "dnb")

# Trunks left of the rows, from the rows outwards, with supply shields between dump and ib_cp
# and between dump and rep, and vctrl kept four trunks from vbpc
TRUNKS = ["rtn", "dtn", "gate0", "gate1", "ib_cp", "vss", "dump", "vdd", "vbpc", "rtp", "dtp", "rep", "vctrl"]

# Matched pairs whose centroids must coincide
PAIRS = [
    ("xupsrc", "xrsrc"), ("xdn3", "xr3"), ("xdn1", "xr1"), ("xdn0", "xr0"),
    ("xran1", "xran2"), ("xdan1", "xdan2"), ("xrapl1", "xrapl2"), ("xdapl1", "xdapl2"),
    ("xranl1", "xranl2"), ("xrap1", "xrap2"), ("xdanl1", "xdanl2"), ("xdap1", "xdap2"),
]


def sides(mirrored, gate):
    """Side that the drain, gate and source straps face."""
    drain = "down" if mirrored else "up"
    source = "up" if mirrored else "down"
    return {"d": drain, "s": source, "g": drain if gate == "top" else source}


def facing(row, mirrored, gate, side):
    """Nets of a row's terminals that face one side."""
    faces = sides(mirrored, gate)
    nets = set()
    for name, kind, d, g, s, *_ in row:
        if name == "dummy":
            continue
        nets |= {net for net, term in ((d, "d"), (g, "g"), (s, "s")) if faces[term] == side}
    return nets


# Check the track table against the nets that each channel's rows bring
for k, tracks in enumerate(CHANNELS):
    above = ROWS[k - 1] if k > 0 else None
    below = ROWS[k] if k < len(ROWS) else None
    needed = set()
    if above:
        needed |= facing(above[1], above[2], above[3], "down")
    if below:
        needed |= facing(below[1], below[2], below[3], "up")
    listed = [net for net, _, _ in tracks]
    needed -= set(STRAPS) | set(PAD_PORTS)
    if len(set(listed)) != len(listed) or not needed <= set(listed):
        raise RuntimeError("channel %d lists %s but its rows need %s" % (k, listed, sorted(needed)))

print("cp: drawing %d rows and %d channels" % (len(ROWS), len(CHANNELS)))


# Draw every unit in its own cell and place each row's units left to right
terminals = []   # (row, net, box, side, kind) where kind is "pad" or "strap"
placed = {}      # row name: [(unit, box)]
centres = {}     # device name: [(x, y, w)] of each unit's diffusion centre
cell_count = [0]


def place_row(name, row, y, mirrored, gate, split, anchor, x_centre):
    drawn = []
    for unit in row:
        unit_name, kind, d, g, s, w, l, nf = unit
        cell_count[0] += 1
        sub = layout.create_cell("%s_%s_%d" % (CELL, unit_name, cell_count[0]))
        parts = dev.mosfet(sub, kind, 0, 0, w, l, nf, gate=gate, split=split and unit_name != "dummy")
        length = nf * l + (nf + 1) * dev.SD
        drawn.append((unit, sub, parts, db.DPoint(length / 2, snap(w / nf) / 2)))

    # place from x = 0, then shift the anchored units' centroid onto x_centre
    mirror = db.DTrans(db.DTrans.M0) if mirrored else db.DTrans()
    x = 0.0
    spots = []
    for unit, sub, parts, centre in drawn:
        moved = mirror * parts["box"]
        spots.append(db.DTrans(db.DVector(snap(x - moved.left), snap(y - moved.bottom))) * mirror)
        x += parts["box"].width() + GAP
    members = [k for k, (unit, *_) in enumerate(drawn) if anchor is None or unit[0] in anchor]
    middle = sum((spots[k] * drawn[k][3]).x for k in members) / len(members)
    shift = db.DTrans(db.DVector(snap(x_centre - middle), 0))

    faces = sides(mirrored, gate)
    row_placed = []
    for (unit, sub, parts, centre), spot in zip(drawn, spots):
        trans = shift * spot
        top.insert(db.DCellInstArray(sub.cell_index(), trans))
        unit_name, kind, d, g, s, w = unit[:6]
        box = trans * parts["box"]
        row_placed.append((unit, box))
        if unit_name == "dummy":
            continue
        point = trans * centre
        centres.setdefault(unit_name, []).append((point.x, point.y, w))
        pads = [trans * pad for pad in parts["g"]]
        for pad in pads:
            terminals.append((name, g, pad, faces["g"], "pad"))
        for net, term in ((d, "d"), (s, "s")):
            strap = trans * parts[term]
            # Lengthen a one-stripe strap beside the gate pad to the unit's right edge, so its
            # stub clears the pad's.
            if faces[term] == faces["g"] and any(abs(strap.center().x - pad.center().x) < 0.6 for pad in pads):
                strap = rect(top, "met1", strap.left, strap.bottom, box.right - 0.05, strap.top)
            terminals.append((name, net, strap, faces[term], "strap"))
    placed[name] = row_placed


def unit_height(unit):
    return snap(unit[5] / unit[7]) + 1.565


def slot(track):
    net, width, clear = track
    return width + clear


def ring_margin(k):
    """Room a channel keeps on each side for the tap ring of the row beyond it."""
    above = ROWS[k - 1][8] if k > 0 else None
    below = ROWS[k][8] if k < len(ROWS) else None
    upper = RING_SPACE + RING + RING_CLEAR if above and (k == len(ROWS) or above != below) else 0.6
    lower = RING_SPACE + RING + RING_CLEAR if below and (k == 0 or above != below) else 0.6
    return upper, lower


# Stack the channels and rows from the top
track_y = []     # per channel: (bottom, top, {net: y})
y = 0.0
for k, tracks in enumerate(CHANNELS):
    upper, lower = ring_margin(k)
    ys = {}
    level = y - upper
    for track in tracks:
        clear_above = track[2] / 2
        level -= clear_above + track[1] / 2
        ys[track[0]] = snap(level)
        level -= track[1] / 2 + track[2] / 2
    bottom = snap(level - lower)
    track_y.append((bottom, y, ys))
    y = bottom
    if k < len(ROWS):
        name, row, mirrored, gate, split, dummy_side, anchor, x_centre, ring_name = ROWS[k]
        height = max(unit_height(unit) for unit in row)
        place_row(name, row, y - height, mirrored, gate, split, anchor, x_centre)
        y -= height


# Check each matched pair's centroids
for first, second in PAIRS:
    points = []
    for device in (first, second):
        units = centres[device]
        total = sum(w for _, _, w in units)
        points.append((sum(x * w for x, _, w in units) / total, sum(y * w for _, y, w in units) / total))
    dx, dy = points[0][0] - points[1][0], points[0][1] - points[1][1]
    if abs(dx) > CENTROID_TOLERANCE or abs(dy) > CENTROID_TOLERANCE:
        raise RuntimeError("centroids of %s and %s differ by %.3f, %.3f um" % (first, second, dx, dy))
print("cp: %d matched pairs share their centroids within %.2f um" % (len(PAIRS), CENTROID_TOLERANCE))


# Drop a met1 stub from each terminal onto its track, with no search: a pad at its centre,
# a strap at one point for each 8 um of its length
row_index = {row[0]: k for k, row in enumerate(ROWS)}
stubs = {k: [] for k in range(len(CHANNELS))}   # (x, y_low, y_high, net)
track_span = {}                                   # (channel, net): [x_low, x_high]


def channel_of(row_name, side):
    k = row_index[row_name]
    return k + 1 if side == "down" else k


def track_of(k, net):
    return track_y[k][2][net]


def extend(k, net, x):
    span = track_span.setdefault((k, net), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def connect(k, net, x, edge):
    """Met1 stub from a terminal edge to its track in channel k, with a via1 on the track."""
    y_track = track_of(k, net)
    y_low, y_high = sorted((edge, y_track))
    y_low, y_high = min(y_low, y_track - 0.16), max(y_high, y_track + 0.16)
    rect(top, "met1", x - STUB / 2, y_low, x + STUB / 2, y_high)

    # Join a stub of the same net that lands too close for its own via on the other's via.
    near = [ox for ox, _, _, other in stubs[k] if other == net and 1e-6 < abs(ox - x) < 0.5]
    if near:
        rect(top, "met1", min(x, near[0]) - STUB / 2, y_track - 0.16, max(x, near[0]) + STUB / 2, y_track + 0.16)
    else:
        via(top, x, y_track, "met1", "met2")
    stubs[k].append((x, y_low, y_high, net))
    extend(k, net, x)


def stub_points(box, kind):
    if kind == "pad":
        return [snap(box.center().x)]
    count = max(1, int(round(box.width() / 8.0)))
    return [snap(box.left + (j + 0.5) * box.width() / count) for j in range(count)]


# Join each tail net's straps along their row's edge
strap_boxes = {}
for net, row_name in STRAPS.items():
    boxes = [box for name, other, box, _, _ in terminals if name == row_name and other == net]
    if len({(round(b.bottom, 3), round(b.top, 3)) for b in boxes}) != 1:
        raise RuntimeError("straps of %s in %s do not lie on one line" % (net, row_name))
    strap_boxes[net] = rect(top, "met1", min(b.left for b in boxes), boxes[0].bottom,
                            max(b.right for b in boxes), boxes[0].top)


def land(k, net, x, edge):
    """Met1 stub from a terminal edge onto its net's strap in channel k."""
    strap = strap_boxes[net]
    if not strap.left + STUB / 2 <= x <= strap.right - STUB / 2:
        raise RuntimeError("stub of %s at x %.2f misses its strap" % (net, x))
    target = strap.top if edge < strap.bottom else strap.bottom
    y_low, y_high = sorted((edge, target))
    rect(top, "met1", x - STUB / 2, y_low, x + STUB / 2, y_high)
    stubs[k].append((x, y_low, y_high, net))


for row_name, net, box, side, kind in terminals:
    k = channel_of(row_name, side)
    if net in PAD_PORTS:
        label(top, net, "met1", box.center().x, box.center().y)
        continue
    if net in STRAPS:
        if STRAPS[net] != row_name:
            for x in stub_points(box, kind):
                land(k, net, x, box.bottom if side == "down" else box.top)
        continue
    edge = box.bottom if side == "down" else box.top
    for x in stub_points(box, kind):
        connect(k, net, x, edge)

# Short each dummy with a met1 cover and take it to its rail, or to the ring where the row
# is the ring's outer one, so that no supply track runs beside the switch tails
ring_ties = []   # (row, x, edge) of dummies tied straight to their ring
for name, row, mirrored, gate, split, dummy_side, *_ in ROWS:
    rail = "vdd" if row[0][1].startswith("p") else "vss"
    for unit, box in placed[name]:
        if unit[0] != "dummy":
            continue
        rect(top, "met1", box.left, box.bottom, box.right, box.top)
        if dummy_side == "ring":
            ring_ties.append((name, snap(box.center().x), box))
            continue
        edge = box.bottom if dummy_side == "down" else box.top
        connect(channel_of(name, dummy_side), rail, snap(box.center().x), edge)


def check_stubs():
    """Fail on two nets' stubs or vias closer than the met1 rules allow."""
    for k, items in stubs.items():
        for a in range(len(items)):
            for b in range(a + 1, len(items)):
                xa, la, ha, na = items[a]
                xb, lb, hb, nb = items[b]
                if na != nb and abs(xa - xb) < 0.5 and la < hb + 0.15 and lb < ha + 0.15:
                    raise RuntimeError("stubs of %s and %s meet in channel %d at x %.2f" % (na, nb, k, xa))




# Ring each row group with taps, leaving the ring's met1 open where stubs cross it
RINGS = [("p", "ntap", "vdd", "top", "left"), ("n", "ptap", "vss", "bottom", "right"),
         ("a5", "ptap", "vss", "top", "left"), ("a6", "ntap", "vdd", "bottom", "left")]
ring_boxes = {}
for ring_name, kind, rail, tie_side, tie_corner in RINGS:
    names = [row[0] for row in ROWS if row[8] == ring_name]
    boxes = [box for name in names for _, box in placed[name]]
    inner = (min(b.left for b in boxes) - RING_SPACE, min(b.bottom for b in boxes) - RING_SPACE,
             max(b.right for b in boxes) + RING_SPACE, max(b.top for b in boxes) + RING_SPACE)
    crossings = []
    for band_low, band_high in ((inner[1] - RING, inner[1]), (inner[3], inner[3] + RING)):
        crossings.append([x for items in stubs.values() for x, low, high, _ in items
                          if inner[0] < x < inner[2] and low < band_high and high > band_low])
    dev.ring(top, kind, *inner, width=RING, crossings=crossings)
    ring_boxes[ring_name] = inner

    # join the dummies of the ring's outer rows to the ring
    for row_name, x, box in ring_ties:
        if row_name not in names:
            continue
        down = row_name == names[-1]
        if min([abs(x - other) for other in crossings[0 if down else 1]] + [9.0]) < 0.8:
            raise RuntimeError("dummy tie of %s at x %.2f falls in a gap of the ring" % (row_name, x))
        if down:
            rect(top, "met1", x - STUB / 2, inner[1] - RING / 2, x + STUB / 2, box.bottom)
        else:
            rect(top, "met1", x - STUB / 2, box.top, x + STUB / 2, inner[3] + RING / 2)

    # tie the ring at one corner to the rail's track beyond it
    first, last = row_index[names[0]], row_index[names[-1]]
    k = first if tie_side == "top" else last + 1
    x = inner[0] - RING / 2 if tie_corner == "left" else inner[2] + RING / 2
    edge = inner[3] if tie_side == "top" else inner[1]
    connect(k, rail, snap(x), edge)
print("cp: %d tap rings drawn" % len(RINGS))


# Place the MIM capacitors, top plate first as in the schematic
def plate_to_track(k, net, x, y_edge, metal):
    """Tab from a plate edge on met3 or met4 to a channel track, with the via stack on the track."""
    y_track = track_of(k, net)
    y_low, y_high = sorted((y_edge, y_track))
    rect(top, metal, x - 0.5, y_low - 0.25, x + 0.5, y_high + 0.25)
    via(top, x, y_track, "met2", metal)
    extend(k, net, x)


# xcbp (vbpc over vdd) and xcm (repz over vbpc) above the top channel
cap_base = track_y[0][1] + 1.5
cbp_bottom, cbp_top = dev.cap_mim(top, 8.0, cap_base, 30, 30)
plate_to_track(0, "vbpc", 20.0, cbp_top.bottom, "met4")
plate_to_track(0, "vdd", 12.0, cbp_bottom.bottom, "met3")
cm_bottom, cm_top = dev.cap_mim(top, 44.0, cap_base, 22.4, 22.4)
plate_to_track(0, "vbpc", 52.0, cm_bottom.bottom, "met3")

# xcdump (dump over vss) right of the lower ring, under the switch channel
ring_n = ring_boxes["n"]
dump_x = snap(ring_n[2] + RING + 4.0)
dump_bottom, dump_top = dev.cap_mim(top, dump_x, track_y[2][0] - 21.0, 20, 20)
plate_to_track(2, "dump", dump_x + 6.0, dump_top.top, "met4")
plate_to_track(2, "vss", dump_x + 12.0, dump_bottom.top, "met3")

# Miller resistor right of xcdump: rep from the switch channel, repz up to xcm on met4
res_x = snap(dump_x + 24.0)
res_top = track_y[2][0] - 1.5
lower, upper = dev.res_high_po(top, res_x, res_top - 3.2, 0.875)
connect(2, "rep", res_x, upper.top)
low_y = snap(lower.center().y)
via(top, res_x, low_y, "met1", "met4")
repz_y = snap(cm_top.center().y)
rect(top, "met4", res_x - 0.5, low_y - 0.25, res_x + 0.5, repz_y + 0.5)
rect(top, "met4", cm_top.right - 1.0, repz_y - 0.5, res_x + 0.5, repz_y + 0.5)

check_stubs()
print("cp: %d stubs placed, none closer than the rules" % sum(len(items) for items in stubs.values()))

# Join the nets of several channels by met3 trunks left of the rows, in the table's order
channels_of = {}
for (k, net) in track_span:
    channels_of.setdefault(net, set()).add(k)
needing = {net for net, ks in channels_of.items() if len(ks) > 1 or net in ("vdd", "vss", "ib_cp")}
if set(TRUNKS) != needing:
    raise RuntimeError("trunk table %s differs from the nets in several channels %s" % (TRUNKS, sorted(needing)))
left_edge = min(box[0] for box in ring_boxes.values()) - RING - 3.0
trunk_x = {net: snap(left_edge - TRUNK_PITCH * k) for k, net in enumerate(TRUNKS)}
trunk_ys = {net: [] for net in TRUNKS}
for (k, net), span in track_span.items():
    if net in trunk_x:
        extend(k, net, trunk_x[net])
        via(top, trunk_x[net], track_of(k, net), "met2", "met3")
        trunk_ys[net].append(track_of(k, net))
for net, x in trunk_x.items():
    rect(top, "met3", x - 0.25, min(trunk_ys[net]) - 0.25, x + 0.25, max(trunk_ys[net]) + 0.25)

# Run each supply track at least as far right as the tracks it lies between
for k, tracks in enumerate(CHANNELS):
    for j, (net, _, _) in enumerate(tracks):
        if net in ("vdd", "vss") and 0 < j < len(tracks) - 1:
            for other in (tracks[j - 1][0], tracks[j + 1][0]):
                extend(k, net, track_span[(k, other)][1])

# Draw the tracks
widths = {(k, net): width for k, tracks in enumerate(CHANNELS) for net, width, _ in tracks}
for (k, net), (x_low, x_high) in track_span.items():
    half_width = widths[(k, net)] / 2
    y_track = track_of(k, net)
    rect(top, "met2", x_low - 0.2, y_track - half_width, x_high + 0.2, y_track + half_width)
unused = [(k, net) for k, net in widths if (k, net) not in track_span]
if unused:
    raise RuntimeError("tracks with nothing on them: %s" % unused)

# Label the ports on the trunks and the switch channel's tracks
for net in ("vdd", "vss", "ib_cp"):
    label(top, net, "met3", trunk_x[net], max(trunk_ys[net]))
label(top, "vctrl", "met2", track_span[(2, "vctrl")][0], track_of(2, "vctrl"))
for net in ("icp0", "icp1"):
    label(top, net, "met2", track_span[(5, net)][0], track_of(5, net))

# Write the cell, and beside it the rows and critical tracks that the layout pictures label
ROW_TEXT = {"r1": "PMOS tails", "r2": "up switches", "r3": "down switches", "r4": "NMOS tails",
            "r5": "amplifier NMOS", "r6": "amplifier PMOS"}
CRITICAL = ("tailp", "tailn", "vctrl", "dump")
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/%s.gds" % CELL)
rows_out = []
for name, *_ in ROWS:
    boxes = [b for _, b in placed[name]]
    rows_out.append({"name": name, "text": ROW_TEXT[name],
                     "box": [min(b.left for b in boxes), min(b.bottom for b in boxes),
                             max(b.right for b in boxes), max(b.top for b in boxes)]})
nets_out = {net: [] for net in CRITICAL}
for (k, net), (x_low, x_high) in track_span.items():
    if net in nets_out:
        nets_out[net].append([x_low - 0.2, track_of(k, net), x_high + 0.2, track_of(k, net)])
for net, strap in strap_boxes.items():
    nets_out[net].append([strap.left, strap.center().y, strap.right, strap.center().y])
for k, items in stubs.items():
    for x, y_low, y_high, net in items:
        if net in nets_out:
            nets_out[net].append([x, y_low, x, y_high])
with open("build/gds/%s.json" % CELL, "w") as handle:
    json.dump({"generated_by": "layout/cp.py", "rows": rows_out, "nets": nets_out}, handle, indent=1)
box = top.dbbox()
print("cp: %d trunks, %.1f by %.1f um, written to build/gds/%s.gds and %s.json" % (len(trunk_x), box.width(), box.height(), CELL, CELL))
