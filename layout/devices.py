# Device and contact drawing for sky130
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "rpm": (86, 20), "polyres": (66, 13),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met4.label": (71, 5),
}

METALS = ["li", "met1", "met2", "met3", "met4"]

# Cut layer, cut size, spacing, lower and upper enclosure for each step up
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}

# Smallest pad on each metal, sized for its minimum area
PAD = {"li": 0.33, "met1": 0.32, "met2": 0.4, "met3": 0.5, "met4": 0.5}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(index).insert(box)
    return box


def label(cell, text, metal, x, y):
    layout = cell.layout()
    index = layout.layer(*LAYERS[metal + ".label"])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cut_positions(start, stop, size, space, margin):
    """Centres of a row of cuts between start and stop, each kept margin from the ends."""
    room = stop - start - 2 * margin
    if room < size - 1e-9:
        raise ValueError("no room for a contact between %.3f and %.3f" % (start, stop))
    count = int((room - size + 1e-9) // (size + space)) + 1
    used = count * size + (count - 1) * space
    first = snap(start + margin + (room - used) / 2 + size / 2)
    return [snap(first + k * (size + space)) for k in range(count)]


def via(cell, x, y, bottom, top):
    """Stack of one cut per level from metal bottom up to metal top, centred on x, y."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        half = PAD[metal] / 2
        rect(cell, metal, x - half, y - half, x + half, y + half)
    for metal in levels[:-1]:
        cut, size, _, _, _ = CUTS[metal]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mcon_column(cell, x, y1, y2, width=0.26):
    """Mcons along a li column, covered by a met1 column of the given width."""
    for y in cut_positions(y1, y2, 0.17, 0.19, 0.0):
        rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    ys = cut_positions(y1, y2, 0.17, 0.19, 0.0)
    return rect(cell, "met1", x - width / 2, ys[0] - 0.145, x + width / 2, ys[-1] + 0.145)


FET_KINDS = {
    "nfet_01v8": ("n", None), "nfet_01v8_lvt": ("n", "lvtn"),
    "pfet_01v8": ("p", None), "pfet_01v8_lvt": ("p", "lvtn"), "pfet_01v8_hvt": ("p", "hvtp"),
}

SD = 0.29        # source or drain stripe, licon 0.17 and 0.06 each side
GATE_BAR = 0.155  # poly bar off the diffusion, its licon 0.235 from pdiff
STRAP = 0.34     # met1 strap height, room for a via1


def mosfet(cell, kind, x, y, w, l, nf=1, gate="top", split=False):
    """Transistor of total width w in nf fingers, lower left diffusion corner at x, y.

    Sources are the even stripes, joined by a met1 strap below; drains are the odd ones,
    joined by a strap above. The gate is a poly bar at the top, bottom or both, brought
    out on li to a met1 pad left of the first stripe. With split, each stripe's met1 column
    covers only the half of the finger next to its own strap, so that source and drain
    columns never run side by side. Returns the terminals as met1 boxes and a suggested x
    for a vertical wire on each."""
    polarity, vt = FET_KINDS[kind]
    finger = snap(w / nf)
    if finger < 0.42 - 1e-9:
        raise ValueError("finger width %.3f under 0.42" % finger)
    pitch = l + SD
    length = nf * l + (nf + 1) * SD
    top, bottom = gate in ("top", "both"), gate in ("bottom", "both")

    # diffusion, implant, wells
    rect(cell, "diff", x, y, x + length, y + finger)
    rect(cell, "nsdm" if polarity == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + finger + 0.125)
    if polarity == "p":
        rect(cell, "nwell", x - 0.18, y - 0.18, x + length + 0.18, y + finger + 0.18)
    if vt:
        rect(cell, vt, x - 0.18, y - 0.18, x + length + 0.18, y + finger + 0.18)

    # gate fingers
    gates = [snap(x + SD + k * pitch) for k in range(nf)]
    poly_low = y - (GATE_BAR + 0.33 if bottom else 0.13)
    poly_high = y + finger + (GATE_BAR + 0.33 if top else 0.13)
    for g in gates:
        rect(cell, "poly", g, poly_low, g + l, poly_high)

    # source and drain stripes
    stripes = [snap(x + SD / 2 + k * pitch) for k in range(nf + 1)]
    licons = cut_positions(y, y + finger, 0.17, 0.17, 0.06)
    li_low, li_high = licons[0] - 0.085 - 0.08, licons[-1] + 0.085 + 0.08
    columns = []
    li_mid = snap((li_low + li_high) / 2)
    for k, sx in enumerate(stripes):
        for cy in licons:
            rect(cell, "licon", sx - 0.085, cy - 0.085, sx + 0.085, cy + 0.085)
        rect(cell, "li", sx - 0.085, li_low, sx + 0.085, li_high)
        if not split:
            columns.append(mcon_column(cell, sx, li_low, li_high))
        elif k % 2 == 0:
            columns.append(mcon_column(cell, sx, li_low, li_mid - 0.2))
        else:
            columns.append(mcon_column(cell, sx, li_mid + 0.2, li_high))

    # gate bars, li and pads
    pad_x = stripes[0] - 0.13 - 0.16 - 0.16
    gate_pads = []
    levels = []
    if top:
        levels.append((y + finger + GATE_BAR, 1))
    if bottom:
        levels.append((y - GATE_BAR, -1))
    for edge, sense in levels:
        bar_low, bar_high = sorted((edge, edge + sense * 0.33))
        rect(cell, "poly", gates[0] + l / 2 - 0.135, bar_low, gates[-1] + l / 2 + 0.135, bar_high)
        centre = (bar_low + bar_high) / 2
        for g in gates:
            cx = g + l / 2
            rect(cell, "licon", cx - 0.085, centre - 0.085, cx + 0.085, centre + 0.085)
        rect(cell, "npc", gates[0] + l / 2 - 0.185, centre - 0.185, gates[-1] + l / 2 + 0.185, centre + 0.185)
        rect(cell, "li", pad_x - 0.165, centre - 0.085, gates[-1] + l / 2 + 0.165, centre + 0.085)
        rect(cell, "mcon", pad_x - 0.085, centre - 0.085, pad_x + 0.085, centre + 0.085)
        gate_pads.append(rect(cell, "met1", pad_x - 0.16, centre - 0.17, pad_x + 0.16, centre + 0.17))

    # source and drain straps
    s_low = y - (GATE_BAR + 0.33 + 0.2 if bottom else 0.2)
    d_high = y + finger + (GATE_BAR + 0.33 + 0.2 if top else 0.2)
    sources, drains = stripes[0::2], stripes[1::2]
    for sx, column in zip(sources, columns[0::2]):
        rect(cell, "met1", sx - 0.13, s_low - STRAP, sx + 0.13, column.top)
    for sx, column in zip(drains, columns[1::2]):
        rect(cell, "met1", sx - 0.13, column.bottom, sx + 0.13, d_high + STRAP)
    source = rect(cell, "met1", sources[0] - 0.13, s_low - STRAP, sources[-1] + 0.13, s_low)
    drain = rect(cell, "met1", drains[0] - 0.13, d_high, drains[-1] + 0.13, d_high + STRAP)

    box = db.DBox(pad_x - 0.16, s_low - STRAP, x + length + 0.125, d_high + STRAP)
    return {"g": gate_pads, "s": source, "d": drain, "box": box,
            "x": {"g": pad_x, "s": sources[0], "d": drains[-1]}}


def tap(cell, kind, x1, y1, x2, y2):
    """Substrate (ptap) or well (ntap) tap strip with contacts up to a met1 strip."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "ptap" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "ntap":
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    cy = (y1 + y2) / 2
    xs = cut_positions(x1, x2, 0.17, 0.17, 0.12)
    for cx in xs:
        rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    rect(cell, "li", xs[0] - 0.165, cy - 0.085, xs[-1] + 0.165, cy + 0.085)
    for cx in cut_positions(xs[0] - 0.085, xs[-1] + 0.085, 0.17, 0.19, 0.0):
        rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    return rect(cell, "met1", xs[0] - 0.165, cy - 0.17, xs[-1] + 0.165, cy + 0.17)


def res_high_po(cell, x, y, l):
    """res_high_po_0p35 of body length l, vertical, lower end of the body at x, y.

    The heads carry the kit's 0.19 by 2.0 um contacts. Returns the lower and upper
    met1 terminals."""
    head = 2.08
    half = 0.175
    rect(cell, "poly", x - half, y - head, x + half, y + l + head)
    rect(cell, "polyres", x - half, y, x + half, y + l)
    rect(cell, "psdm", x - 0.285, y - head - 0.11, x + 0.285, y + l + head + 0.11)
    rect(cell, "npc", x - 0.27, y - head - 0.095, x + 0.27, y + l + head + 0.095)
    rect(cell, "rpm", x - 0.635, y - head - 0.2, x + 0.635, y + l + head + 0.2)
    terminals = []
    for low in (y - 2.0, y + l):
        rect(cell, "licon", x - 0.095, low, x + 0.095, low + 2.0)
        rect(cell, "li", x - half, low - 0.08, x + half, low + 2.08)
        for cy in cut_positions(low - 0.08, low + 2.08, 0.17, 0.19, 0.0):
            rect(cell, "mcon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
        terminals.append(rect(cell, "met1", x - 0.125, low - 0.055, x + 0.125, low + 2.055))
    return terminals


def cap_mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w by l, lower left corner of the top plate at x, y.

    The bottom plate is met3 reaching 0.2 um past the top plate; the top plate is
    reached through a via3 array on met4. Returns the met3 and met4 boxes."""
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    for cx in cut_positions(x, x + w, 0.2, 0.2, 0.4):
        for cy in cut_positions(y, y + l, 0.2, 0.2, 0.4):
            rect(cell, "via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    top = rect(cell, "met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    return bottom, top


def ring(cell, kind, x1, y1, x2, y2, width=0.5, crossings=((), ())):
    """Tap ring whose inner edge is the box x1, y1, x2, y2.

    Tap and li run all round. Met1 covers both sides, and the bottom and top except within
    0.45 um of each x in crossings (bottom list, top list), where met1 wires pass over the
    ring's li. Returns the left and right met1 sides."""
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], x1, outer[3]), (x2, outer[1], outer[2], outer[3]),
        (x1, outer[1], x2, y1), (x1, y2, x2, outer[3]),
    ]
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    if kind == "ntap":
        rect(cell, "nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)

    # contacts and li all round
    half = width / 2
    for cx in (x1 - half, x2 + half):
        for cy in cut_positions(outer[1], outer[3], 0.17, 0.17, 0.12):
            rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect(cell, "li", cx - 0.085, outer[1], cx + 0.085, outer[3])
    for cy in (y1 - half, y2 + half):
        for cx in cut_positions(x1, x2, 0.17, 0.17, 0.12):
            rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect(cell, "li", outer[0], cy - 0.085, outer[2], cy + 0.085)

    # met1 on the sides, and on the bottom and top between crossings
    metal = []
    for cx in (x1 - half, x2 + half):
        for cy in cut_positions(outer[1] + 0.1, outer[3] - 0.1, 0.17, 0.19, 0.0):
            rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        metal.append(rect(cell, "met1", cx - 0.15, outer[1] + 0.05, cx + 0.15, outer[3] - 0.05))
    for cy, xs in zip((y1 - half, y2 + half), crossings):
        blocked = sorted((x - 0.45, x + 0.45) for x in xs)
        free = []
        start = x1 - half + 0.15
        for low, high in blocked:
            if low > start:
                free.append((start, low))
            start = max(start, high)
        free.append((start, x2 + half - 0.15))
        for low, high in free:
            if high - low < 0.7:
                continue
            rect(cell, "met1", low, cy - 0.15, high, cy + 0.15)
            for cx in cut_positions(low + 0.2, high - 0.2, 0.17, 0.19, 0.0) if high - low > 0.6 else []:
                rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    return metal
