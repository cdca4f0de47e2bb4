# Phase-frequency detector layout
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev  # noqa: E402

# Rows and rails
PTAP = (0.0, 0.41)
NTAP = (21.0, 21.41)
N_DIFF = 1.3
P_DIFF = 16.8
TRACK0 = 5.0
PITCH = 0.7
TRACK_WIDTH = 0.4
LINE = 0.6
LINE_WIDTH = 0.2
RES_BASE = 7.5

# Track rows. The dn half is the mirror of the up half, so each row carries an up net on the
# left and its dn twin on the right, and the centre uses the rows left free between them.
HALF_ROWS = {
    "ref": 0, "refb": 1, "up": 2, "upb": 3, "upnt": 4, "upi": 5, "asn": 6, "a": 7,
    "esn": 8, "csn": 9, "c": 10, "e": 11, "upn": 12, "usn1": 13, "usn2": 14, "rstd": 15,
}
CENTRE_ROWS = {
    "rst": 0, "rsn1": 1, "rsn2": 2, "rsn3": 3, "rsn4": 4, "rsn5": 5, "b": 6, "rsn6": 7,
    "a": 8, "f": 9, "qsp": 10, "c": 11, "rdel": 12, "rreq": 13, "hold": 14, "rstd": 15,
}
TWIN = {
    "ref": "fb", "refb": "fbb", "up": "dn", "upb": "dnb", "upnt": "dnnt", "upi": "dni",
    "asn": "bsn", "a": "b", "esn": "gsn", "csn": "fsn", "c": "f", "e": "g", "upn": "dnn",
    "usn1": "dsn1", "usn2": "dsn2",
}


def half_devices(side):
    """Transistors of one half in placement order, outside in: (kind, w, l, s, g, d).

    The output buffers differ in width between the halves but keep equal finger counts, so the
    two halves have the same footprint."""
    out = 6.5 if side == "up" else 8.0
    out_n = 2.75 if side == "up" else 2.0
    return [
        # output buffers
        ("p", out, 0.15, "vdd", "upnt", "up"),
        ("n", out_n, 0.15, "vss", "upnt", "up", 2),
        ("p", out, 0.15, "vdd", "upi", "upb"),
        ("n", out_n, 0.15, "vss", "upi", "upb", 2),
        ("p", 3, 0.15, "vdd", "upn", "upi"),
        ("n", 1.5, 0.15, "vss", "upn", "upi"),
        ("p", 3, 0.15, "upn", "vss", "upnt"),
        ("n", 1, 0.15, "upn", "vdd", "upnt"),
        # input inverter
        ("p", 3, 0.15, "vdd", "ref", "refb"),
        ("n", 1.5, 0.15, "vss", "ref", "refb"),
        # edge gate
        ("p", 3, 0.15, "vdd", "refb", "a"),
        ("p", 1, 0.15, "vdd", "upn", "a"),
        ("n", 2, 0.15, "asn", "refb", "a"),
        ("n", 2, 0.15, "vss", "upn", "asn"),
        # latch
        ("p", 1, 0.15, "vdd", "a", "c"),
        ("p", 1, 0.15, "vdd", "e", "c"),
        ("n", 2, 0.15, "csn", "a", "c"),
        ("n", 2, 0.15, "vss", "e", "csn"),
        ("p", 1, 0.15, "vdd", "c", "e"),
        ("p", 1, 0.15, "vdd", "rstd", "e"),
        ("n", 1, 0.15, "esn", "c", "e"),
        ("n", 1, 0.15, "vss", "rstd", "esn"),
        # output gate
        ("p", 1, 0.15, "vdd", "a", "upn"),
        ("p", 1, 0.15, "vdd", "c", "upn"),
        ("p", 4, 0.15, "vdd", "rstd", "upn"),
        ("n", 4, 0.15, "usn1", "a", "upn"),
        ("n", 4, 0.15, "usn2", "c", "usn1"),
        ("n", 4, 0.15, "vss", "rstd", "usn2"),
    ]


# Reset gate, delay and hold gate, left to right about the axis
CENTRE_DEVICES = [
    ("jog", "a", 7, 8),
    ("jog", "c", 10, 11),
    ("p", 1, 0.15, "vdd", "a", "rst"),
    ("p", 1, 0.15, "vdd", "c", "rst"),
    ("n", 2, 0.15, "rsn1", "c", "rst"),
    ("n", 2, 0.15, "rsn2", "a", "rsn1"),
    ("n", 2, 0.15, "rsn3", "b", "rsn2"),
    ("n", 2, 0.15, "vss", "f", "rsn3"),
    ("p", 2, 0.15, "vdd", "rdel", "rreq"),
    ("n", 1, 0.15, "vss", "rdel", "rreq"),
    ("p", 4, 0.15, "vdd", "hold", "qsp"),
    ("p", 4, 0.15, "qsp", "rreq", "rstd"),
    ("n", 4, 0.15, "vss", "rreq", "rstd"),
    ("n", 1, 0.15, "vss", "hold", "rstd"),
    ("n", 0.75, 0.5, "vss", "rdel", "vss"),
    ("res", 2.5, "rst", "rdel"),
    ("n", 2, 0.15, "vss", "c", "rsn6"),
    ("n", 2, 0.15, "rsn6", "a", "rsn5"),
    ("n", 2, 0.15, "rsn5", "b", "rsn4"),
    ("n", 2, 0.15, "rsn4", "f", "rst"),
    ("p", 1, 0.15, "vdd", "f", "rst"),
    ("p", 1, 0.15, "vdd", "b", "rst"),
    ("jog", "f", 10, 9),
    ("jog", "b", 7, 6),
]


def fingers(kind, w):
    return max(1, math.ceil(w / (2.0 if kind == "n" else 3.0) - 1e-9))


def row_y(row):
    return TRACK0 + row * PITCH


def rail_y(net):
    return (PTAP[0] + PTAP[1]) / 2 if net == "vss" else (NTAP[0] + NTAP[1]) / 2


def pad(cell, metal, x, y, half=0.2):
    dev.rect(cell, metal, x - half, y - half, x + half, y + half)


def line(cell, x, y_from, y_to, to_track):
    """Met2 riser from a met1 terminal to a rail (via1) or a met3 track (via2)."""
    dev.rect(cell, "met2", x - LINE_WIDTH / 2, min(y_from, y_to), x + LINE_WIDTH / 2, max(y_from, y_to))
    dev.via(cell, x, y_from, "met1", "met2")
    if to_track:
        pad(cell, "met2", x, y_to)
        dev.rect(cell, "via2", x - 0.1, y_to - 0.1, x + 0.1, y_to + 0.1)
    else:
        dev.via(cell, x, y_to, "met1", "met2")


def place_transistor(cell, x0, spec):
    """Draw one transistor in its slot from x0; return the slot end and its terminal risers."""
    kind, w, l, s_net, g_net, d_net = spec[:6]
    nf = spec[6] if len(spec) > 6 else fingers(kind, w)
    y = N_DIFF if kind == "n" else P_DIFF
    s_x, g_x = x0, x0 + LINE
    fet = dev.mosfet(cell, "nfet_01v8" if kind == "n" else "pfet_01v8", g_x + 0.45, y, w, l, nf=nf, gate="top")
    d_x = dev.snap(fet["box"].right + 0.35)

    # extend the straps to their risers
    s_box, d_box = fet["s"], fet["d"]
    dev.rect(cell, "met1", s_x - 0.16, s_box.bottom, s_box.right, s_box.top)
    dev.rect(cell, "met1", d_box.left, d_box.bottom, d_x + 0.16, d_box.top)

    risers = [(s_net, s_x, s_box.center().y), (g_net, g_x, fet["g"][0].center().y), (d_net, d_x, d_box.center().y)]
    return d_x + LINE, risers


def place_resistor(cell, x0, l, low_net, high_net):
    """Draw the delay resistor upright in the track channel between its own two risers."""
    x = x0 + LINE
    low, high = dev.res_high_po(cell, x, RES_BASE, l)
    dev.rect(cell, "met1", x0 - 0.16, low.center().y - 0.17, x + 0.125, low.center().y + 0.17)
    dev.rect(cell, "met1", x - 0.125, high.center().y - 0.17, x + LINE + 0.16, high.center().y + 0.17)
    risers = [(low_net, x0, low.center().y), (high_net, x + LINE, high.center().y)]
    return x + 2 * LINE, risers


def draw_risers(cell, risers, rows):
    for net, x, y in risers:
        if net in ("vdd", "vss"):
            line(cell, x, y, rail_y(net), False)
        else:
            line(cell, x, y, row_y(rows[net]), True)


def track_spans(risers, rows):
    spans = {}
    for net, x, _ in risers:
        if net in ("vdd", "vss"):
            continue
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def draw_half(layout, name, side, x_start):
    cell = layout.create_cell(name)
    x = x_start
    risers = []
    for spec in half_devices(side):
        x, more = place_transistor(cell, x, spec)
        risers += more
    draw_risers(cell, risers, HALF_ROWS)
    return cell, risers, x


def check_rows(spans_by_row):
    """Raise if two nets meet on one track row."""
    for row, spans in spans_by_row.items():
        spans = sorted(spans, key=lambda item: item[1])
        for (net_a, _, high_a), (net_b, low_b, _) in zip(spans, spans[1:]):
            if low_b - high_a < 2 * 0.2 + 0.3 - 1e-9:
                raise RuntimeError("row %d: %s and %s overlap" % (row, net_a, net_b))


def build(path):
    layout, top = dev.new_layout("pfd")

    # up half
    up_cell, up_risers, half_end = draw_half(layout, "pfd_up", "up", 1.0)
    up_spans = track_spans(up_risers, HALF_ROWS)

    # centre, laid out from the end of the up half
    x = half_end
    centre = []
    jogs = []
    for spec in CENTRE_DEVICES:
        if spec[0] == "jog":
            _, net, row_from, row_to = spec
            jogs.append((net, x, row_from, row_to))
            x += LINE
        elif spec[0] == "res":
            x, more = place_resistor(top, x, spec[1], spec[2], spec[3])
            centre += more
        else:
            x, more = place_transistor(top, x, spec)
            centre += more
    # the dn half's first riser sits one pitch after the last centre one, as the up half's last does before the first
    width = dev.snap(x + half_end - LINE)

    # dn half, drawn with its own sizes and mirrored about the axis
    dn_cell, dn_risers, _ = draw_half(layout, "pfd_dn", "dn", 1.0)
    top.insert(db.DCellInstArray(up_cell.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(dn_cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(width, 0))))

    # centre risers and jogs
    draw_risers(top, centre, CENTRE_ROWS)
    for net, jx, row_from, row_to in jogs:
        dev.rect(top, "met2", jx - LINE_WIDTH / 2, min(row_y(row_from), row_y(row_to)), jx + LINE_WIDTH / 2,
                 max(row_y(row_from), row_y(row_to)))
        for row in (row_from, row_to):
            pad(top, "met2", jx, row_y(row))
            dev.rect(top, "via2", jx - 0.1, row_y(row) - 0.1, jx + 0.1, row_y(row) + 0.1)

    # tracks: up half nets end at the jogs, their twins mirror them, rstd runs across
    jog_x = {net: jx for net, jx, _, _ in jogs}
    for net, twin in (("a", "b"), ("c", "f")):
        if abs(width - jog_x[net] - jog_x[twin]) > 1e-6:
            raise RuntimeError("jogs of %s and %s are not mirrored" % (net, twin))
    rows = {}
    centre_spans = track_spans(centre + [(net, jx, 0) for net, jx, _, _ in jogs], CENTRE_ROWS)
    for net, (low, high) in up_spans.items():
        if net == "rstd":
            continue
        if net in jog_x:
            high = jog_x[net]
        twin = TWIN[net]
        rows.setdefault(HALF_ROWS[net], []).append((net, low, high))
        rows.setdefault(HALF_ROWS[net], []).append((twin, width - high, width - low))
    for net, (low, high) in centre_spans.items():
        if net == "rstd":
            continue
        rows.setdefault(CENTRE_ROWS[net], []).append((net, low, high))
    rstd_low = up_spans["rstd"][0]
    rows.setdefault(HALF_ROWS["rstd"], []).append(("rstd", rstd_low, width - rstd_low))
    check_rows(rows)
    for row, spans in rows.items():
        for net, low, high in spans:
            y = row_y(row)
            dev.rect(top, "met3", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)

    # rails, taps and well
    vss = dev.tap(top, "ptap", 0.3, PTAP[0], width - 0.3, PTAP[1])
    vdd = dev.tap(top, "ntap", 0.3, NTAP[0], width - 0.3, NTAP[1])
    dev.rect(top, "nwell", 0.0, P_DIFF - 1.0, width, NTAP[1] + 0.3)

    # ports
    dev.label(top, "vss", "met1", vss.center().x, vss.center().y)
    dev.label(top, "vdd", "met1", vdd.center().x, vdd.center().y)
    for net in ("ref", "up", "upb"):
        low, high = up_spans[net]
        dev.label(top, net, "met3", low, row_y(HALF_ROWS[net]))
        dev.label(top, TWIN[net], "met3", width - low, row_y(HALF_ROWS[net]))
    low, high = centre_spans["hold"]
    dev.label(top, "hold", "met3", low, row_y(CENTRE_ROWS["hold"]))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("pfd: %.2f x %.2f um written to %s" % (box.width(), box.height(), path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pfd.gds")
