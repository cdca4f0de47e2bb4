# Zero-offset charge pump layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev
from devices import rect, snap, via, label

CELL = "cp"
GAP = 0.8          # between device boxes in a row
PITCH = 0.8        # met2 track pitch in a channel
TRACK = 0.3        # met2 track width
TRUNK_PITCH = 1.2  # met3 trunks left of the rows
STUB = 0.26        # met1 stub width

layout, top = dev.new_layout(CELL)


# Build row entries: name, kind, d, g, s, w, l, nf of one drawn unit; dummies named "dummy..."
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


# Row 1: output and replica PMOS sources, 2-finger units in ABBA order
upsrc = pmos_lvt("xupsrc", "tailp", "vbpc", "vdd", 20, 2, 2)
rsrc = pmos_lvt("xrsrc", "rtailp", "vbpc", "vdd", 20, 2, 2)
row1 = [pmos_lvt("dummy_p1", "vdd", "vdd", "vdd", 20, 2, 2)]
row1 += interleave(upsrc, rsrc, 16)
row1 += [pmos_lvt("dummy_p2", "vdd", "vdd", "vdd", 20, 2, 2)]

# Row 2: up switches and their replica
row2 = [
    pmos_lvt("dummy_p3", "vdd", "vdd", "vdd", 24, 0.35, 6),
    pmos_lvt("xupoff", "dump", "up", "tailp", 24, 0.35, 6),
    pmos_lvt("xupon", "vctrl", "upb", "tailp", 24, 0.35, 6),
    pmos_lvt("xrup", "rep", "vss", "rtailp", 24, 0.35, 6),
    pmos_lvt("dummy_p4", "vdd", "vdd", "vdd", 24, 0.35, 6),
]

# Row 3: down switches and their replica, under their up partners
row3 = [
    nmos("dummy_n1", "vss", "vss", "vss", 36, 0.15, 6),
    nmos("xdnoff", "dump", "dnb", "tailn", 36, 0.15, 6),
    nmos("xdnon", "vctrl", "dn", "tailn", 36, 0.15, 6),
    nmos("xrdn", "rep", "vdd", "rtailn", 36, 0.15, 6),
    nmos("dummy_n2", "vss", "vss", "vss", 36, 0.15, 6),
]

# Row 4: NMOS tails in 2-finger units, output and replica interleaved
x3 = nmos("xdn3", "tailn", "ib_cp", "vss", 18, 2, 2)
x0 = nmos("xdn0", "tailn", "gate0", "vss", 18, 2, 2)
x1 = nmos("xdn1", "tailn", "gate1", "vss", 18, 2, 2)
r3 = nmos("xr3", "rtailn", "ib_cp", "vss", 18, 2, 2)
r0 = nmos("xr0", "rtailn", "gate0", "vss", 18, 2, 2)
r1 = nmos("xr1", "rtailn", "gate1", "vss", 18, 2, 2)
row4 = [nmos("dummy_n3", "vss", "vss", "vss", 18, 2, 2)]
row4 += [x3, r3, x1, r1, x3, r3, r0, x0, r1, x1, r3, x3]
row4 += [nmos("dummy_n4", "vss", "vss", "vss", 18, 2, 2)]

# Row 5: amplifier NMOS, code gates and reference diode
ran1 = nmos_lvt("xran1", "rmn", "rep", "rtn", 2, 0.5)
ran2 = nmos_lvt("xran2", "vbpc", "vctrl", "rtn", 2, 0.5)
dan1 = nmos_lvt("xdan1", "dmn", "vctrl", "dtn", 4, 2)
dan2 = nmos_lvt("xdan2", "dump", "dump", "dtn", 4, 2)
rapl1 = nmos("xrapl1", "rmp", "rmp", "vss", 2, 1)
rapl2 = nmos("xrapl2", "vbpc", "rmp", "vss", 2, 1)
dapl1 = nmos("xdapl1", "dmp", "dmp", "vss", 2, 4)
dapl2 = nmos("xdapl2", "dump", "dmp", "vss", 2, 4)
row5 = interleave(ran1, ran2, 2) + interleave(dan1, dan2, 2) + [
    nmos("xrantail", "rtn", "ib_cp", "vss", 0.9, 2),
    nmos("xdantail", "dtn", "ib_cp", "vss", 3.6, 2),
    nmos("xabn", "vbpa", "ib_cp", "vss", 3.6, 2),
    nmos("xdio", "ib_cp", "ib_cp", "vss", 7.2, 2),
] + interleave(rapl1, rapl2, 1) + [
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


# Draw every unit in its own cell, placed in a row; mirrored rows face their gates and drains down
terminals = []   # (net, box, side, kind) where kind is "pad" or "strap"
row_boxes = {}
cell_count = [0]


TAP_ROOM = 2.0
row_taps = []    # (row name, x left of the tap room)


def with_taps(row, every):
    """Tap rooms at both ends and after every few units, so each diffusion is within reach of a tap."""
    spaced = ["tap"]
    for k, device in enumerate(row):
        spaced.append(device)
        if (k + 1) % every == 0 and k + 1 < len(row):
            spaced.append("tap")
    return spaced + ["tap"]


def place_row(row, y, mirrored, x_centre, name):
    drawn = []
    for device in row:
        if device == "tap":
            drawn.append((device, None, {"box": db.DBox(0, 0, TAP_ROOM, 1)}))
            continue
        unit_name, kind, d, g, s, w, l, nf = device
        cell_count[0] += 1
        sub = layout.create_cell("%s_%s_%d" % (CELL, unit_name, cell_count[0]))
        parts = dev.mosfet(sub, kind, 0, 0, w, l, nf)
        drawn.append((device, sub, parts))
    total = sum(parts["box"].width() for _, _, parts in drawn) + GAP * (len(drawn) - 1)
    x = snap(x_centre - total / 2)
    placed = []
    for device, sub, parts in drawn:
        box = parts["box"]
        if device == "tap":
            row_taps.append((name, x))
            x += TAP_ROOM + GAP
            continue
        mirror = db.DTrans(db.DTrans.M0) if mirrored else db.DTrans()
        moved = mirror * box
        shift = db.DTrans(db.DVector(snap(x - moved.left), snap(y - moved.bottom)))
        trans = shift * mirror
        top.insert(db.DCellInstArray(sub.cell_index(), trans))
        unit_name, kind, d, g, s = device[:5]
        up_side, down_side = ("down", "up") if mirrored else ("up", "down")
        placed_box = trans * box
        if not unit_name.startswith("dummy"):
            for pad in parts["g"]:
                terminals.append((g, trans * pad, up_side, "pad"))
            terminals.append((d, trans * parts["d"], up_side, "strap"))
            terminals.append((s, trans * parts["s"], down_side, "strap"))
        placed.append((device, placed_box))
        x += box.width() + GAP
    row_boxes[name] = placed
    return placed


def row_height(row):
    height = 0
    for device in row:
        if device == "tap":
            continue
        height = max(height, snap(device[5] / device[7]) + 1.565)
    return height


def facing(row, mirrored, side):
    """Nets of a row's terminals that face one side."""
    nets = set()
    for device in row:
        if device == "tap" or device[0].startswith("dummy"):
            continue
        d, g, s = device[2:5]
        up = {g, d} if not mirrored else {s}
        down = {s} if not mirrored else {g, d}
        nets |= up if side == "up" else down
    return nets


# Stack rows from the top, each with its mirroring and the side its dummies are tied on
stack = [
    ("r1", with_taps(row1, 4), True, "up"),
    ("r2", with_taps(row2, 3), True, "down"),
    ("r3", with_taps(row3, 3), False, "up"),
    ("r4", with_taps(row4, 4), False, "down"),
    ("r5", with_taps(row5, 8), True, "up"),
    ("r6", with_taps(row6, 6), False, "down"),
]
# Add rail and cap tracks; channel k lies above row k, and the last one below the last row
extra = {0: {"vdd"}, 2: {"vdd", "vss"}, 3: {"repz"}, 4: {"vss"}, 6: {"vdd"}}
wide = {"vctrl": 1.0, "vdd": 0.6, "vss": 0.6, "tailp": 0.2, "rtailp": 0.2, "tailn": 0.2, "rtailn": 0.2}

# Keep the switch tails apart from their neighbours, because every femtofarad on tailp shifts
# the pump's net charge by about 0.04 fC at vc_lo (ss_hot).
isolate = {"tailp": 1.2, "rtailp": 1.2, "tailn": 1.2, "rtailn": 1.2}


def slot(net):
    return PITCH + max(0, wide.get(net, TRACK) - TRACK) + isolate.get(net, 0)


# Order each channel's tracks: nets from the row above first, shared nets, then the row below
channels = []
for k in range(len(stack) + 1):
    above = stack[k - 1] if k > 0 else None
    below = stack[k] if k < len(stack) else None
    from_above = facing(above[1], above[2], "down") if above else set()
    from_below = facing(below[1], below[2], "up") if below else set()
    nets = from_above | from_below | extra.get(k, set())
    order = sorted(from_above - from_below) + sorted(from_above & from_below)
    order += sorted(n for n in nets if n not in order and n not in from_below) + sorted(from_below - from_above)
    channels.append(order)

# Size the channels
heights = []
for order in channels:
    heights.append(1.2 + sum(slot(n) for n in order))

# Place rows and channels; rows 2 to 4 sit left of the capacitors, rows 5 and 6 side by side
centres = {"r1": 0, "r2": -70, "r3": -70, "r4": -55, "r5": -55, "r6": 55}
track_y = []
y = 0.0
for k, (name, row, mirrored, dummy_side) in enumerate(stack):
    # track heights of the channel above this row
    ys = {}
    level = y - 0.6
    for net in channels[k]:
        level -= slot(net) / 2
        ys[net] = snap(level)
        level -= slot(net) / 2
    track_y.append((y - heights[k], y, ys))
    y -= heights[k]
    height = row_height(row)
    place_row(row, y - height, mirrored, centres[name], name)
    y -= height
ys = {}
level = y - 0.6
for net in channels[-1]:
    level -= PITCH / 2
    ys[net] = snap(level)
    level -= PITCH / 2
track_y.append((y - heights[-1], y, ys))


# Find a terminal's channel, below its row for "down" and above it for "up"
row_index = {name: k for k, (name, *_) in enumerate(stack)}


def channel_of(row_name, side):
    k = row_index[row_name]
    return k + 1 if side == "down" else k


stubs = {k: [] for k in range(len(channels))}   # (x, y_low, y_high, net)
track_span = {}                                   # (channel, net): [x_low, x_high]


def free(k, x, y_low, y_high, net):
    for ox, oy_low, oy_high, other in stubs[k]:
        if other == net:
            continue
        if abs(ox - x) < 0.5 and y_low < oy_high + 0.15 and oy_low < y_high + 0.15:
            return False
    return True


def connect(k, net, x, edge):
    """Met1 stub from a terminal edge to its track in channel k, with a via1 on the track."""
    y_track = track_y[k][2][net]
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
    span = track_span.setdefault((k, net), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def reach(k, net, box, side, kind):
    edge = box.bottom if side == "down" else box.top
    y_track = track_y[k][2][net]
    y_low, y_high = sorted((edge, y_track))
    if kind == "pad":
        x = snap(box.center().x)
        if not free(k, x, y_low - 0.16, y_high + 0.16, net):
            raise RuntimeError("gate pad of %s at x %.2f meets another net's stub" % (net, x))
        connect(k, net, x, edge)
        return
    candidates = [snap(box.left + STUB / 2 + 0.02 + 0.25 * j) for j in range(int((box.width() - STUB) / 0.25) + 1)]
    middle = box.center().x
    shared = [ox for ox, _, _, other in stubs[k] if other == net and box.left + 0.15 < ox < box.right - 0.15]
    for x in shared + sorted(candidates, key=lambda c: abs(c - middle)):
        if free(k, x, y_low - 0.16, y_high + 0.16, net):
            connect(k, net, x, edge)
            return
    raise RuntimeError("no room for a stub of %s in channel %d" % (net, k))


def row_of(box):
    for name, placed in row_boxes.items():
        for _, placed_box in placed:
            if placed_box.contains(box.center()):
                return name
    raise RuntimeError("terminal outside every row")


# Connect the gate pads first, since they cannot move, then the straps
for net, box, side, kind in sorted(terminals, key=lambda t: t[3] != "pad"):
    reach(channel_of(row_of(box), side), net, box, side, kind)

# Short each dummy with a met1 cover and take it to its rail
for name, row, mirrored, dummy_side in stack:
    for device, placed_box in row_boxes[name]:
        if device[0].startswith("dummy"):
            rect(top, "met1", placed_box.left, placed_box.bottom, placed_box.right, placed_box.top)
for name, row, mirrored, dummy_side in stack:
    for device, placed_box in row_boxes[name]:
        if device[0].startswith("dummy"):
            k = channel_of(name, dummy_side)
            edge = placed_box.bottom if dummy_side == "down" else placed_box.top
            x = snap(placed_box.center().x)
            connect(k, device[2], x, edge)


def track_of(k, net):
    return track_y[k][2][net]


def extend(k, net, x):
    span = track_span.setdefault((k, net), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


# Place the MIM capacitors right of the switch rows, top plate first as in the schematic
def plate_to_track(k, net, x, y_edge, metal):
    """Tab from a plate edge on met3 or met4 to a channel track, with the via stack on the track."""
    y_track = track_of(k, net)
    y_low, y_high = sorted((y_edge, y_track))
    rect(top, metal, x - 0.5, y_low - 0.25, x + 0.5, y_high + 0.25)
    via(top, x, y_track, "met2", metal)
    extend(k, net, x)


# Measure heights from the bottom of the source row's channel
base = track_y[1][0] + 17.46
cbp_bottom, cbp_top = dev.cap_mim(top, -6, base - 49, 30, 30)          # xcbp: vbpc over vdd
plate_to_track(1, "vbpc", 9, cbp_top.top, "met4")
rect(top, "met3", -7.8, track_of(2, "vdd") - 0.4, cbp_bottom.left, track_of(2, "vdd") + 0.4)
via(top, -7.2, track_of(2, "vdd"), "met2", "met3")
extend(2, "vdd", -7.2)

cm_bottom, cm_top = dev.cap_mim(top, 30, base - 40.6, 22.4, 22.4)      # xcm: repz over vbpc
plate_to_track(1, "vbpc", 41, cm_bottom.top, "met3")
plate_to_track(3, "repz", 41, cm_top.bottom, "met4")

dump_bottom, dump_top = dev.cap_mim(top, 58.5, base - 39, 20, 20)      # xcdump: dump over vss
plate_to_track(4, "vss", 68, dump_bottom.bottom, "met3")
y_dump = track_of(2, "dump")
rect(top, "met4", dump_top.right - 1, y_dump - 0.5, 80.6, y_dump + 0.5)
via(top, 80.5, y_dump, "met2", "met4")
extend(2, "dump", 80.5)

# Place the Miller resistor between the switch channel and the tail channel
res_y = base - 37.6
res_x = next(x for x in [snap(-52.0 + 0.25 * j) for j in range(20)]
             if free(2, x, track_of(2, "rep") - 0.2, track_y[2][0], "rep") and free(3, x, track_y[3][1], track_of(3, "repz") + 0.2, "repz"))
lower, upper = dev.res_high_po(top, res_x, res_y, 0.875)
connect(2, "rep", res_x, upper.top)
connect(3, "repz", res_x, lower.bottom)

# Draw the taps in their rooms, tied to the rail's track on the row's rail side
rails = {"r1": "vdd", "r2": "vdd", "r3": "vss", "r4": "vss", "r5": "vss", "r6": "vdd"}
taps = []
for name, x in row_taps:
    row, mirrored, side = next((r, m, d) for n, r, m, d in stack if n == name)
    placed = row_boxes[name]
    low = min(b.bottom for _, b in placed)
    high = max(b.top for _, b in placed)
    kind = "ntap" if rails[name] == "vdd" else "ptap"
    cx = x + TAP_ROOM / 2
    if side == "up":
        strip = dev.tap(top, kind, cx - 0.3, high - 1.6, cx + 0.3, high - 0.6)
        rect(top, "met1", strip.left, strip.bottom, strip.right, high)
        connect(channel_of(name, side), rails[name], snap(cx), high)
    else:
        strip = dev.tap(top, kind, cx - 0.3, low + 0.6, cx + 0.3, low + 1.6)
        rect(top, "met1", strip.left, low, strip.right, strip.top)
        connect(channel_of(name, side), rails[name], snap(cx), low)

# Cover the PMOS rows and their taps with nwell
def cover(names, margin):
    boxes = [b for name in names for _, b in row_boxes[name]]
    return (min(b.left for b in boxes) - margin - TAP_ROOM, min(b.bottom for b in boxes) - margin,
            max(b.right for b in boxes) + margin + TAP_ROOM + GAP, max(b.top for b in boxes) + margin)


rect(top, "nwell", *cover(["r1", "r2"], 0.6))
rect(top, "nwell", *cover(["r6"], 0.6))

# Join the nets of several channels by met3 trunks left of the rows
channels_of = {}
for (k, net) in track_span:
    channels_of.setdefault(net, set()).add(k)
trunk_nets = sorted(n for n, ks in channels_of.items() if len(ks) > 1 or n in ("vdd", "vss"))
left_edge = min(b.left for placed in row_boxes.values() for _, b in placed) - 4.0
trunk_x = {net: snap(left_edge - TRUNK_PITCH * k) for k, net in enumerate(trunk_nets)}
trunk_ys = {net: [] for net in trunk_nets}
for (k, net), span in track_span.items():
    if net in trunk_x:
        extend(k, net, trunk_x[net])
        via(top, trunk_x[net], track_of(k, net), "met2", "met3")
        trunk_ys[net].append(track_of(k, net))
for net, x in trunk_x.items():
    rect(top, "met3", x - 0.25, min(trunk_ys[net]) - 0.25, x + 0.25, max(trunk_ys[net]) + 0.25)

# Draw the tracks
for (k, net), (x_low, x_high) in track_span.items():
    half = wide.get(net, TRACK) / 2
    y = track_of(k, net)
    rect(top, "met2", x_low - 0.16, y - half, x_high + 0.16, y + half)

# Label the ports on the trunks and the switch channel's tracks
for net in ("vdd", "vss", "ib_cp"):
    label(top, net, "met3", trunk_x[net], max(trunk_ys[net]))
for net in ("up", "upb", "dn", "dnb", "vctrl"):
    label(top, net, "met2", track_span[(2, net)][0], track_of(2, net))
for net in ("icp0", "icp1"):
    label(top, net, "met2", track_span[(5, net)][0], track_of(5, net))

# Write the cell
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/%s.gds" % CELL)
box = top.dbbox()
print("cp: %d trunks, %.1f by %.1f um, written to build/gds/%s.gds" % (len(trunk_x), box.width(), box.height(), CELL))
