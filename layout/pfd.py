# Phase-frequency detector layout
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev  # noqa: E402

# Rows and rails
PTAP = (0.0, 0.41)
NTAP = (18.9, 19.31)
N_DIFF = 1.3
P_DIFF = 14.9
TRACK0 = 5.0
PITCH = 0.7
LINE = 0.6
LINE_WIDTH = 0.2

# Rows alternate between met3 and met1, so that no two neighbouring tracks share a layer.
# Side by side on met3 at 0.3 um, the long reset nets coupled about 0.1 fF per um to each other.
TRACK_METAL = ("met3", "met1")
TRACK_WIDTH = {"met3": 0.4, "met1": 0.32}

# Track rows, counted up from the NMOS side. The dn half is the mirror of the up half, so each row
# carries up nets on the left and their dn twins on the right, and the centre uses the rows left
# free between them. Short nets share rows, and those of the NMOS stacks take the rows nearest the
# NMOS to keep their risers short.
# Where a PMOS and the NMOS below it put different nets on one riser column, the NMOS net's row
# must lie below the PMOS net's row so that the two risers stay apart.
HALF_ROWS = {
    "up": 0, "upb": 0, "ref": 0, "asn": 0, "csn": 0, "esn": 0, "usn2": 0,
    "upi": 1, "refb": 1, "usn1": 1,
    "upnt": 2, "e": 2, "c": 5, "upn": 7, "a": 9, "rstd": 11,
}
CENTRE_ROWS = {
    "rsn1": 0, "rsn4": 0, "rsn2": 1, "rsn5": 1, "rsn3": 2, "rsn6": 2, "f": 4,
    "hold": 5, "c": 6, "rreq": 7, "b": 8, "rst": 9, "a": 10, "rstd": 11, "qsp": 12,
}
TWIN = {
    "ref": "fb", "refb": "fbb", "up": "dn", "upb": "dnb", "upnt": "dnnt", "upi": "dni",
    "asn": "bsn", "a": "b", "esn": "gsn", "csn": "fsn", "c": "f", "e": "g", "upn": "dnn",
    "usn1": "dsn1", "usn2": "dsn2",
}


def half_columns(side):
    """Columns of one half, outside in, each a PMOS over an NMOS: (kind, w, l, s, g, d[, nf]).

    The output buffers differ in width between the halves but keep equal finger counts, so the
    two halves have the same footprint."""
    out = 6.5 if side == "up" else 8.0
    out_n = 2.75 if side == "up" else 2.0
    return [
        # output buffers
        (("p", out, 0.15, "vdd", "upnt", "up", 3), ("n", out_n, 0.15, "vss", "upnt", "up", 2)),
        (("p", out, 0.15, "vdd", "upi", "upb", 3), ("n", out_n, 0.15, "vss", "upi", "upb", 2)),
        (("p", 3, 0.15, "vdd", "upn", "upi"), ("n", 1.5, 0.15, "vss", "upn", "upi")),
        (("p", 3, 0.15, "upn", "vss", "upnt"), None),
        (None, ("n", 1, 0.15, "upn", "vdd", "upnt")),
        # input inverter
        (("p", 3, 0.15, "vdd", "ref", "refb"), ("n", 1.5, 0.15, "vss", "ref", "refb")),
        # edge gate
        (("p", 3, 0.15, "vdd", "refb", "a"), ("n", 2, 0.15, "asn", "refb", "a")),
        (("p", 1, 0.15, "vdd", "upn", "a"), ("n", 2, 0.15, "vss", "upn", "asn")),
        # latch
        (("p", 1, 0.15, "vdd", "a", "c"), ("n", 2, 0.15, "csn", "a", "c")),
        (("p", 1, 0.15, "vdd", "e", "c"), ("n", 2, 0.15, "vss", "e", "csn")),
        (("p", 1, 0.15, "vdd", "c", "e"), ("n", 1, 0.15, "esn", "c", "e")),
        (("p", 1, 0.15, "vdd", "rstd", "e"), ("n", 1, 0.15, "vss", "rstd", "esn")),
        # output gate
        (("p", 1, 0.15, "vdd", "a", "upn"), ("n", 4, 0.15, "usn1", "a", "upn")),
        (("p", 1, 0.15, "vdd", "c", "upn"), ("n", 4, 0.15, "usn2", "c", "usn1")),
        (("p", 4, 0.15, "vdd", "rstd", "upn"), ("n", 4, 0.15, "vss", "rstd", "usn2")),
    ]


# Reset gate, reset inverter and hold gate, left to right about the axis. The reset PMOS and the
# output ends of the two NMOS stacks sit innermost, around the inverter, to keep rst short.
CENTRE_COLUMNS = [
    ("jog", "a", 9, 10),
    ("jog", "c", 5, 6),
    (None, ("n", 2, 0.15, "rsn3", "b", "rsn2")),
    (None, ("n", 2, 0.15, "vss", "f", "rsn3")),
    (("p", 1, 0.15, "vdd", "c", "rst"), ("n", 2, 0.15, "rsn1", "c", "rst")),
    (("p", 1, 0.15, "vdd", "a", "rst"), ("n", 2, 0.15, "rsn2", "a", "rsn1")),
    (("p", 2, 0.15, "vdd", "rst", "rreq"), ("n", 1, 0.15, "vss", "rst", "rreq")),
    (("p", 4, 0.15, "qsp", "rreq", "rstd"), ("n", 4, 0.15, "vss", "rreq", "rstd")),
    (("p", 4, 0.15, "vdd", "hold", "qsp"), ("n", 1, 0.15, "vss", "hold", "rstd")),
    (("p", 1, 0.15, "vdd", "b", "rst"), ("n", 2, 0.15, "rsn5", "b", "rsn4")),
    (("p", 1, 0.15, "vdd", "f", "rst"), ("n", 2, 0.15, "rsn4", "f", "rst")),
    (None, ("n", 2, 0.15, "vss", "c", "rsn6")),
    (None, ("n", 2, 0.15, "rsn6", "a", "rsn5")),
    ("jog", "f", 5, 4),
    ("jog", "b", 9, 8),
]


def fingers(kind, w):
    return max(1, math.ceil(w / (2.0 if kind == "n" else 3.0) - 1e-9))


def row_y(row):
    return TRACK0 + row * PITCH


def row_metal(row):
    return TRACK_METAL[row % 2]


def rail_y(net):
    return (PTAP[0] + PTAP[1]) / 2 if net == "vss" else (NTAP[0] + NTAP[1]) / 2


def pad(cell, metal, x, y, half=0.2):
    dev.rect(cell, metal, x - half, y - half, x + half, y + half)


def land(cell, x, y, metal):
    """Via from a met2 riser down to met1 or up to met3."""
    if metal == "met3":
        pad(cell, "met2", x, y)
        dev.rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    else:
        dev.via(cell, x, y, "met1", "met2")


def line(cell, x, y_from, y_to, metal):
    """Met2 riser from a met1 terminal to a met1 rail or a track on the given metal."""
    dev.rect(cell, "met2", x - LINE_WIDTH / 2, min(y_from, y_to), x + LINE_WIDTH / 2, max(y_from, y_to))
    dev.via(cell, x, y_from, "met1", "met2")
    land(cell, x, y_to, metal)


def place_column(cell, x0, column):
    """Draw a PMOS over an NMOS from x0, both with their gate and one strap towards the channel.

    The risers run over the devices: the gate's at x0, the near strap's over the first stripe
    and the far strap's over the last drain stripe of the longer device, kept one riser pitch
    from the first. For the NMOS the near strap is the source, for the PMOS the drain. Returns
    the column end and the terminal risers."""
    fets = []
    x_device = x0 + 0.305
    near_x = x_device + dev.SD / 2
    for spec in column:
        if spec is None:
            continue
        kind, w, l, s_net, g_net, d_net = spec[:6]
        nf = spec[6] if len(spec) > 6 else fingers(kind, w)
        if kind == "n":
            fet = dev.mosfet(cell, "nfet_01v8", x_device, N_DIFF, w, l, nf=nf, gate="top")
            near, far = s_net, d_net
        else:
            fet = dev.mosfet(cell, "pfet_01v8", x_device, P_DIFF, w, l, nf=nf, gate="bottom")
            near, far = d_net, s_net
        fets.append((fet, near, g_net, far))
    far_x = dev.snap(max([near_x + 0.54] + [fet["d"].right - 0.13 for fet, _, _, _ in fets]))

    # extend the far straps to their riser
    risers = []
    for fet, near, g_net, far in fets:
        low, high = fet["s"], fet["d"]
        dev.rect(cell, "met1", high.left, high.bottom, far_x + 0.16, high.top)
        risers += [(g_net, x0, fet["g"][0].center().y), (near, near_x, low.center().y),
                   (far, far_x, high.center().y)]
    end = max(fet["box"].right for fet, _, _, _ in fets)
    return dev.snap(max(far_x + LINE, end + 0.5)), risers


def riser_span(net, y, rows):
    end = rail_y(net) if net in ("vdd", "vss") else row_y(rows[net])
    return min(y, end), max(y, end)


def draw_risers(cell, risers, rows):
    """Draw each riser, after checking that risers of different nets sharing a column stay apart."""
    columns = {}
    for net, x, y in risers:
        columns.setdefault(round(x, 3), []).append((net,) + riser_span(net, y, rows))
    for x, spans in columns.items():
        for k, (net_a, low_a, high_a) in enumerate(spans):
            for net_b, low_b, high_b in spans[k + 1:]:
                if net_a != net_b and low_b < high_a + 0.54 and low_a < high_b + 0.54:
                    raise RuntimeError("risers of %s and %s meet at x = %.3f" % (net_a, net_b, x))
    for net, x, y in risers:
        if net in ("vdd", "vss"):
            line(cell, x, y, rail_y(net), "met1")
        else:
            line(cell, x, y, row_y(rows[net]), row_metal(rows[net]))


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
    for column in half_columns(side):
        x, more = place_column(cell, x, column)
        risers += more
    draw_risers(cell, risers, HALF_ROWS)
    return cell, risers, x


def check_rows(spans_by_row):
    """Raise if two nets meet on one track row."""
    for row, spans in spans_by_row.items():
        spans = sorted(spans, key=lambda item: item[1])
        for (net_a, _, high_a), (net_b, low_b, _) in zip(spans, spans[1:]):
            if low_b - high_a < 2 * 0.3 + 0.3 - 1e-9:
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
    for spec in CENTRE_COLUMNS:
        if spec[0] == "jog":
            _, net, row_from, row_to = spec
            jogs.append((net, x, row_from, row_to))
            x += LINE
        else:
            x, more = place_column(top, x, spec)
            centre += more
    # leave one riser pitch between the centre and the dn half, as on the up side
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
            land(top, jx, row_y(row), row_metal(row))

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
            reach = max(0.2, (0.6 - (high - low)) / 2)
            metal = row_metal(row)
            dev.rect(top, metal, low - reach, y - TRACK_WIDTH[metal] / 2, high + reach, y + TRACK_WIDTH[metal] / 2)

    # rails, taps and well
    vss = dev.tap(top, "ptap", 0.3, PTAP[0], width - 0.3, PTAP[1])
    vdd = dev.tap(top, "ntap", 0.3, NTAP[0], width - 0.3, NTAP[1])
    dev.rect(top, "nwell", 0.0, P_DIFF - 1.0, width, NTAP[1] + 0.3)

    # ports
    dev.label(top, "vss", "met1", vss.center().x, vss.center().y)
    dev.label(top, "vdd", "met1", vdd.center().x, vdd.center().y)
    for net in ("ref", "up", "upb"):
        low, high = up_spans[net]
        row = HALF_ROWS[net]
        dev.label(top, net, row_metal(row), low, row_y(row))
        dev.label(top, TWIN[net], row_metal(row), width - low, row_y(row))
    low, high = centre_spans["hold"]
    dev.label(top, "hold", row_metal(CENTRE_ROWS["hold"]), low, row_y(CENTRE_ROWS["hold"]))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("pfd: %.2f x %.2f um written to %s" % (box.width(), box.height(), path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pfd.gds")
