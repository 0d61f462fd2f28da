# drv_out layout: the segmented class-AB output stage, drawn with the kit's PCells (SG13_dev).
#   klayout -zz -r layout/drv_out.py -rd out=build/gds/drv_out.gds
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout; `make gds` sets it).
#
# Floorplan (um, y up):   [Miller caps 2 x 2] [M4 verticals XA XB PG NG] [PMOS array over NMOS array]
#                         [M4 verticals of the gate nets] [column of 10 switch cells]
# Each array: row 0 (gates up), a routing channel of horizontal Metal3 tracks, row 1 (gates down), in
# a guard ring (NMOS: p+ ring to VSS; PMOS: n+ ring to VDD in one NWell). The rows' sources run to the
# ring; each segment's drain (Metal2 bar) and gate (poly bar, Metal1) rise on Metal2 stubs to their
# track: row 0 to the lower set of tracks, row 1 to the upper set, so that no two stubs meet.
# Units per output and type: base 80 as 8 segments of 10 fingers, groups 16, 8, 4 as 4 segments of
# 4, 2, 1 fingers, groups 2 and 1 as one device each (2 and 1 fingers): 22 segments an output.
# Common centroid in two dimensions: row 1 is row 0 turned about the array's centre, so every group
# (A and B alike) sits in point-symmetric pairs and a linear gradient in x or y moves no group's
# weight and not the A:B ratio; within row 0 each group has one segment left of the centre and its
# A/B twin mirrored right of it. Groups 2 and 1 stand beside the centre, A's and B's point-mirrored.
# A dummy device (2 fingers, gate, drain and source on the rail) ends each row.
# Switch cells (one per output and group k): the 6 gate switches of groups k (PMOS side: TG to PG and
# pull-up; NMOS side: TG to NG and pull-down); their outputs GPxk/GNxk go up to Metal5, left to the
# gate net's Metal4 vertical, which lands on that net's tracks. The four 1 pF Miller capacitors
# (cmim) stand 2 x 2 left of the arrays: PG's pair on top, NG's below, A's left and B's right.
import json
import os
import pya

OUT = globals().get("out", "build/gds/drv_out.gds")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("drv_out")
pya.Library.library_by_name("SG13_dev")  # registers the kit's PCell library

L = {}
for name, (a, b) in dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), pSD=(14, 0),
                         Via1=(19, 0), Metal2=(10, 0), Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0),
                         Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0), TopVia1=(125, 0),
                         TopMetal1=(126, 0), NWell=(31, 0), ThickGateOx=(44, 0),
                         Metal1pin=(8, 2), Metal3pin=(30, 2), Metal4pin=(50, 2)).items():
    L[name] = ly.layer(a, b)


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x1, y1, x2, y2):
    """A port: pin box and its text on the pin layer of that metal."""
    box(layer + "pin", x1, y1, x2, y2)
    top.shapes(L[layer + "pin"]).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def via(name, x, y, below, above, a=0.19, encl=0.1):
    """A via of size a at (x, y) with square metal pads on both sides (pads enclose by encl)."""
    h = a / 2
    box(name, x - h, y - h, x + h, y + h)
    e = h + encl
    for m in (below, above):
        box(m, x - e, y - e, x + e, y + e)


def stack(x, y, lo, hi):
    """Vias from metal lo to metal hi (1..5) at one point."""
    names = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
    for k in range(lo, hi):
        via("Via%d" % k, x, y, names[k], names[k + 1])


CENTROID = {}      # (array, gate or output net) -> [(fingers, x, y)] of its unit segments
SEGMENTS = []      # every drawn MOS: kind, drain, gate, source nets, fingers, finger W and L (written
                   # beside the GDS for kscc/pex.py, which merges Magic's per-finger devices by it)


def pcell(name, x, y, **params):
    c = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))
    return c


# ---- device geometry of the kit's PCells (nmosHV/pmosHV): fingers along x, the active from (x0, y0)
#      to (x0 + 0.3 + nf*p, y0 + W); strip i (source/drain Metal1, 0.16 wide) at x0 + 0.07 + i*p;
#      poly finger j from x0 + 0.34 + j*p, L wide, 0.18 past the active at both ends.
NL, PL, SL = 1.0, 0.5, 0.45     # unit NMOS L (DIBL at L = 0.5 doubled the rest current), unit PMOS, switch
UW, SW = 2.0, 1.0               # unit and switch finger widths
TP = 0.6                        # track pitch (Metal3 0.3 wide, 0.3 apart)
SEG_GAP = 1.0                   # active to active between segments (room for the gate via at the left)


def pitch(l):
    return l + 0.38


def seg_width(nf, l):
    return 0.3 + nf * pitch(l)


def device(kind, x0, y0, nf, l, w, d, tied=False):
    """One multi-finger MOS and its local wiring. d = +1: gate side up, source side down; d = -1: the
    reverse. Returns (gate via x, gate via y, drain stub x, drain bar y, source strip x list).
    tied: a dummy, with every strip and the gate on the source side's rail."""
    pcell("nmosHV" if kind == "n" else "pmosHV", x0, y0, w="%gu" % (w * nf), l="%gu" % l, ng=nf)
    p = pitch(l)
    ge = y0 + w if d > 0 else y0           # gate-side edge of the active
    # poly bar joining the fingers on the gate side, contacts over each finger, Metal1 bar over them
    px1, px2 = x0 + 0.34, x0 + 0.34 + (nf - 1) * p + l
    box("GatPoly", px1, ge + d * 0.15, px2, ge + d * 0.55)
    for j in range(nf):
        cx = x0 + 0.34 + j * p + l / 2
        box("Cont", cx - 0.08, ge + d * 0.27, cx + 0.08, ge + d * 0.43)
    mx2 = x0 + 0.34 + (nf - 1) * p + l / 2 + 0.13
    box("Metal1", x0 - 0.7, ge + d * 0.22, mx2, ge + d * 0.48)
    gx, gy = x0 - 0.45, ge + d * 0.35      # gate via1 on the bar's left extension
    ym = y0 + w / 2
    src = [x0 + 0.15 + i * p for i in range(0, nf + 1, 2)]
    drn = [x0 + 0.15 + i * p for i in range(1, nf + 1, 2)]
    if tied:
        return gx, gy, None, ym, [x0 + 0.15 + i * p for i in range(nf + 1)]
    box("Via1", gx - 0.095, gy - 0.095, gx + 0.095, gy + 0.095)
    box("Metal2", gx - 0.15, gy - 0.15, gx + 0.15, gy + 0.15)
    for cx in drn:                          # drains: via1 on a widened strip, Metal2 bar across
        box("Metal1", cx - 0.125, ym - 0.2, cx + 0.125, ym + 0.2)
        box("Via1", cx - 0.095, ym - 0.095, cx + 0.095, ym + 0.095)
    box("Metal2", drn[0] - 0.2, ym - 0.2, drn[-1] + 0.2, ym + 0.2)
    dx = drn[len(drn) // 2]
    return gx, gy, dx, ym, src


def vstub(layer, x, y1, y2, w=0.3):
    box(layer, x - w / 2, min(y1, y2) - 0.15, x + w / 2, max(y1, y2) + 0.15)


def ring(x1, y1, x2, y2, kind, w=0.5):
    """A tap ring (Activ, contacts at 1 um, Metal1): p+ (pSD) for kind 'n', n+ for kind 'p'."""
    sides = ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2))
    for (a, b, c, e) in sides:
        box("Activ", a, b, c, e)
        box("Metal1", a, b, c, e)
        if kind == "n":
            box("pSD", a - 0.1, b - 0.1, c + 0.1, e + 0.1)
        horiz = (c - a) > (e - b)
        if horiz:       # contacts at 1 um; the vertical sides leave the corners to the horizontal ones
            pts = [(a + 0.5 + i, (b + e) / 2) for i in range(int(c - a - 0.6))]
        else:
            pts = [((a + c) / 2, b + 1.5 + i) for i in range(int(e - b - 2.6))]
        for cx, cy in pts:
            box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


# ---- segment lists: (output, group k, fingers); group "U" is the always-on base ----
def half_row():
    return [("A", "U", 10), ("B", "U", 10), ("A", 4, 4), ("B", 4, 4), ("A", "U", 10), ("B", "U", 10),
            ("A", 3, 2), ("B", 3, 2), ("A", 2, 1), ("B", 2, 1)]


def swap(s):
    return [("B" if o == "A" else "A", k, n) for o, k, n in s]


LH = half_row()
ROW0 = LH + [("A", 1, 2), ("B", 0, 1)] + list(reversed(swap(LH)))
ROW1 = list(reversed(LH + [("B", 1, 2), ("A", 0, 1)] + list(reversed(swap(LH)))))
# row 1 is row 0 turned by 180 degrees about the centre, with the centre pair (groups 2 and 1)
# exchanged between the outputs: A2/B2 and A1/B1 stand point-mirrored.


def gate_net(kind, o, k):
    if k == "U":
        return "PG" if kind == "p" else "NG"
    return ("GP" if kind == "p" else "GN") + o + str(k)


def row_nets(kind, row):
    nets = []
    for o, k, n in row:
        for net in (gate_net(kind, o, k), "X" + o):
            if net not in nets:
                nets.append(net)
    base = "PG" if kind == "p" else "NG"
    order = [base, "XA", "XB"] + sorted(n for n in nets if n not in (base, "XA", "XB"))
    return [n for n in order if n in nets]


def row_width(row, l):
    return sum(seg_width(n, l) for _, _, n in row) + SEG_GAP * (len(row) + 1) + 2 * (seg_width(2, l) + SEG_GAP)


X_ROWS = 72.0          # left end of the arrays' rows (caps and left verticals before it)
RING_M = 1.2           # device active to the ring's active


def draw_array(kind, y_bot):
    """One array (rows 0 and 1 with their channel) in its ring; y_bot: the ring's bottom edge.
    Returns dict: tracks {(net, set): (y, x_min, x_max)}, box (x1, y1, x2, y2)."""
    l = PL if kind == "p" else NL
    rail = "VDD" if kind == "p" else "VSS"
    w0 = row_width(ROW0, l)
    ring_w = 0.5
    y_r0 = y_bot + ring_w + RING_M            # row 0 active bottom
    n0, n1 = row_nets(kind, ROW0), row_nets(kind, ROW1)
    t0_y = y_r0 + UW + 1.3                    # first track of the lower set
    tracks = {}
    for i, net in enumerate(n0):
        tracks[(net, 0)] = [t0_y + i * TP, 1e9, -1e9]
    t1_y = t0_y + len(n0) * TP + 0.6
    for i, net in enumerate(n1):
        tracks[(net, 1)] = [t1_y + i * TP, 1e9, -1e9]
    y_r1 = t1_y + (len(n1) - 1) * TP + 1.3    # row 1 active bottom (gate side down)
    y_top = y_r1 + UW + RING_M + ring_w
    x1, x2 = X_ROWS - RING_M - ring_w, X_ROWS + w0 + RING_M + ring_w
    ring_in = (X_ROWS - RING_M, y_bot + ring_w, X_ROWS + w0 + RING_M, y_top - ring_w)

    for r, (row, y0, d) in enumerate(((ROW0, y_r0, +1), (ROW1, y_r1, -1))):
        x = X_ROWS + SEG_GAP
        outer = ring_in[1] if d > 0 else ring_in[3]     # the ring's inner edge on the source side
        items = [("D", None, 2)] + row + [("D", None, 2)]
        for o, k, nf in items:
            tied = o == "D"
            gx, gy, dx, ym, src = device(kind, x, y0, nf, l, UW, d, tied)
            ys = y0 if d > 0 else y0 + UW
            for sx in src:                                  # sources (dummy: all strips) to the ring
                box("Metal1", sx - 0.08, ys, sx + 0.08, outer - (0.25 if d > 0 else -0.25))
            if tied:                                        # dummy gate: Metal1 down the left side
                box("Metal1", x - 0.7, gy, x - 0.5, outer - (0.25 if d > 0 else -0.25))
                SEGMENTS.append((kind, rail, rail, rail, nf, UW, l))
            else:
                gnet, dnet = gate_net(kind, o, k), "X" + o
                SEGMENTS.append((kind, dnet, gnet, rail, nf, UW, l))
                cx = x + seg_width(nf, l) / 2
                CENTROID.setdefault((kind, gnet), []).append((nf, cx, y0 + UW / 2))
                CENTROID.setdefault((kind, dnet), []).append((nf, cx, y0 + UW / 2))
                for net, sx, sy in ((gnet, gx, gy), (dnet, dx, ym)):
                    t = tracks[(net, r)]
                    vstub("Metal2", sx, sy, t[0])
                    box("Via2", sx - 0.095, t[0] - 0.095, sx + 0.095, t[0] + 0.095)
                    t[1], t[2] = min(t[1], sx), max(t[2], sx)
            x += seg_width(nf, l) + SEG_GAP
    rx1, ry1, rx2, ry2 = x1, y_bot, x2, y_top
    ring(rx1, ry1, rx2, ry2, kind, ring_w)
    if kind == "p":
        box("NWell", rx1 - 1.0, ry1 - 1.0, rx2 + 1.0, ry2 + 1.0)
        box("pSD", X_ROWS - 0.3, y_r0 - 0.4, X_ROWS + w0 + 0.3, y_r0 + UW + 0.4)
        box("pSD", X_ROWS - 0.3, y_r1 - 0.4, X_ROWS + w0 + 0.3, y_r1 + UW + 0.4)
    box("ThickGateOx", rx1 - 0.5, ry1 - 0.5, rx2 + 0.5, ry2 + 0.5)
    # common centroid: every group's finger-weighted centre against the rows' centre
    xc, yc = X_ROWS + w0 / 2, (y_r0 + y_r1 + UW) / 2
    worst = 0.0
    for (kk, net), lst in CENTROID.items():
        if kk != kind:
            continue
        n = sum(f for f, _, _ in lst)
        dx = sum(f * x for f, x, _ in lst) / n - xc
        dy = sum(f * y for f, _, y in lst) / n - yc
        if net not in ("G%sA0" % kind.upper(), "G%sA1" % kind.upper(), "G%sB0" % kind.upper(), "G%sB1" % kind.upper()):
            worst = max(worst, abs(dx), abs(dy))
        print("drv_out: %s array, %-5s %3d fingers, centroid off the centre by dx = %+.3f um, dy = %+.3f um"
              % (kind, net, n, dx, dy))
    print("drv_out: %s array, largest centroid offset of XA, XB, the base and groups 4, 8, 16: %.3f um"
          % (kind, worst))
    return dict(tracks=tracks, box=(rx1, ry1, rx2, ry2), rail=rail)


# ---- the two arrays ----
NA = draw_array("n", 0.0)
PA = draw_array("p", NA["box"][3] + 4.0)
label("Metal1", "VSS", NA["box"][0], NA["box"][1], NA["box"][2], NA["box"][1] + 0.5)
label("Metal1", "VDD", PA["box"][0], PA["box"][3] - 0.5, PA["box"][2], PA["box"][3])
X_ARR_END = max(NA["box"][2], PA["box"][2])

# ---- left verticals (Metal4): XA, XB, PG, NG; the tracks of those nets run left to them ----
XV_LEFT = {"XA": X_ROWS - 9.0, "XB": X_ROWS - 7.8, "PG": X_ROWS - 6.6, "NG": X_ROWS - 5.4}


def land(arr, net, xv, span):
    """Run the net's tracks of one array to xv, via2..3 there onto the Metal4 vertical; grow span."""
    for s in (0, 1):
        t = arr["tracks"].get((net, s))
        if t is None:
            continue
        y, a, b = t
        t[1], t[2] = min(a, xv), max(b, xv)
        via("Via3", xv, y, "Metal3", "Metal4", encl=0.055)
        span[0], span[1] = min(span[0], y), max(span[1], y)


spans = {}
for net, xv in XV_LEFT.items():
    span = [1e9, -1e9]
    for arr in (NA, PA):
        land(arr, net, xv, span)
    spans[net] = span

# ---- switch cells, right of the arrays ----
GROUPS = [(o, k) for o in "AB" for k in range(5)]
X_SW = X_ARR_END + 30.0        # left edge of the switch column (gate-net verticals before it)
CELL_H = 7.0


def switch_cell(o, k, y0):
    """Six switches of output o, group k; returns {net: (pin x, pin y)} for GP/GN (Metal3 levels)."""
    yd = y0 + 1.5                          # switch active bottom (W = 1, gate side up)
    lv = {n: yd + SW + 1.2 + i * TP for i, n in enumerate(
        ["GP", "GN", "SA", "SAB", "PG", "NG"])}
    # NMOS part: N1 XSPN (GP, SA, PG), N2 XSNN (GN, SA, NG), N3 XSND (GN, SAB, VSS)
    # PMOS part: P1 XSPP (GP, SAB, PG), P2 XSPU (GP, SA, VDD), P3 XSNP (GN, SAB, NG)
    devs = [("n", "GP", "SA", "PG"), ("n", "GN", "SA", "NG"), ("n", "GN", "SAB", "VSS"),
            ("p", "GP", "SAB", "PG"), ("p", "GP", "SA", "VDD"), ("p", "GN", "SAB", "NG")]
    xs = {"n": X_SW + 2.5, "p": X_SW + 2.5 + 3 * 3.0 + 6.0}
    ext = {n: [1e9, -1e9] for n in lv}
    for i, (kind, dn, gn, sn) in enumerate(devs):
        j = i % 3
        x0 = xs[kind] + j * 3.0
        gx, gy, dx, ym, src = device(kind, x0, yd, 1, SL, SW, +1)
        sx = src[0]
        fmt = {"GP": "GP%s%d", "GN": "GN%s%d", "SA": "S%s%d", "SAB": "S%sB%d"}
        SEGMENTS.append((kind, fmt[dn] % (o, k), fmt[gn] % (o, k), sn, 1, SW, SL))
        for net, px, py in ((dn, dx, ym), (gn, gx, gy)) + (((sn, sx, ym),) if sn not in ("VDD", "VSS") else ()):
            if net == sn:   # the source strip needs its own via1 pad
                box("Metal1", px - 0.125, py - 0.2, px + 0.125, py + 0.2)
                box("Via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
            vstub("Metal2", px, py, lv[net])
            box("Via2", px - 0.095, lv[net] - 0.095, px + 0.095, lv[net] + 0.095)
            ext[net][0], ext[net][1] = min(ext[net][0], px), max(ext[net][1], px)
        if sn in ("VDD", "VSS"):           # rail sources down to the cell's bottom Metal1 rail
            box("Metal1", sx - 0.08, y0 + 0.3, sx + 0.08, yd)
    # Metal3 levels
    pins = {}
    for net, y in lv.items():
        a, b = ext[net]
        if net in ("GP", "GN", "PG", "NG"):
            a = X_SW + 0.6                 # run left to the cell's pin column
            pins[net] = (a, y)
        box("Metal3", a - 0.15, y - 0.15, b + 0.15, y + 0.15)
    label("Metal3", "S%s%d" % (o, k),
          ext["SA"][1] - 0.15, lv["SA"] - 0.15, ext["SA"][1] + 0.15, lv["SA"] + 0.15)
    label("Metal3", "S%sB%d" % (o, k),
          ext["SAB"][1] - 0.15, lv["SAB"] - 0.15, ext["SAB"][1] + 0.15, lv["SAB"] + 0.15)
    # cell rails: VSS under the NMOS part, VDD under the PMOS part (Metal1, to the column's rings)
    box("Metal1", SWN[0] - 0.25, y0 + 0.3, SWN[1] + 0.25, y0 + 0.6)
    box("Metal1", SWP[0] - 0.25, y0 + 0.3, SWP[1] + 0.25, y0 + 0.6)
    return pins


SWN = (X_SW + 1.0, X_SW + 12.0)           # the column's NMOS part: p+ ring, x extent
SWP = (X_SW + 15.5, X_SW + 26.5)          # PMOS part: n+ ring in an NWell
SW_Y = (-1.0, len(GROUPS) * CELL_H + 0.5)


ring(SWN[0] - 0.5, SW_Y[0] - 0.5, SWN[1] + 0.5, SW_Y[1] + 0.5, "n")
ring(SWP[0] - 0.5, SW_Y[0] - 0.5, SWP[1] + 0.5, SW_Y[1] + 0.5, "p")
box("NWell", SWP[0] - 1.5, SW_Y[0] - 1.5, SWP[1] + 1.5, SW_Y[1] + 1.5)
box("ThickGateOx", SWN[0] - 1.0, SW_Y[0] - 1.0, SWP[1] + 1.0, SW_Y[1] + 1.0)

pins = {}
for i, (o, k) in enumerate(GROUPS):
    pc = switch_cell(o, k, i * CELL_H)
    for n, (x, y) in pc.items():
        key = n + o + str(k) if n in ("GP", "GN") else n + "@" + o + str(k)
        pins[key] = (x, y)

# ---- right verticals (Metal4) of the gate nets: tracks run right to them, the cells' pins reach
#      them on Metal5 ----
xv = X_ARR_END + 3.0
XV_RIGHT = {}
for net in ["PG", "NG"] + ["G%s%s%d" % (t, o, k) for t in "PN" for o, k in GROUPS]:
    XV_RIGHT[net] = xv
    xv += 1.2
for net, xv in XV_RIGHT.items():
    span = [1e9, -1e9]
    land(PA if net.startswith("GP") or net == "PG" else NA, net, xv, span)
    ends = []
    if net in ("PG", "NG"):
        ends = [v for kk, v in pins.items() if kk.startswith(net + "@")]
    else:
        ends = [pins[net]]
    for (px, py) in ends:
        stack(px, py, 3, 5)
        box("Metal5", xv - 0.15, py - 0.15, px + 0.15, py + 0.15)
        via("Via4", xv, py, "Metal4", "Metal5", encl=0.055)
        span[0], span[1] = min(span[0], py), max(span[1], py)
    box("Metal4", xv - 0.15, span[0] - 0.15, xv + 0.15, span[1] + 0.15)

# ---- Miller capacitors, 2 x 2: PG's pair (CPA, CPB) on top, NG's (CNA, CNB) below; A's left, B's
#      right. Bottom plates (Metal5) on the outputs: A's by a Metal5 tab and Metal4 under B's caps to
#      XA's vertical, B's by a Metal5 tab to XB's; top plates (TopMetal1) of a pair joined by a
#      TopMetal1 strap that lands by TopVia1 on a Metal5 island and runs on Metal5 to PG's or NG's
#      vertical.
CAP = 25.82                            # 1 pF at 1.5 fF/um2 (the schematic's size)
CX = {"A": 3.0, "B": 32.0}
CY = {"N": 0.0, "P": 28.0}
for g, gnet in (("N", "NG"), ("P", "PG")):
    cy = CY[g]
    for o in "AB":
        pcell("cmim", CX[o], cy, w="%gu" % CAP, l="%gu" % CAP)
    # top plates of the pair, joined, to an island right of B's plate
    box("TopMetal1", CX["A"] + 20.0, cy + 18.0, CX["B"] + CAP + 3.6, cy + 21.0)
    ix, iy = CX["B"] + CAP + 2.6, cy + 19.5
    box("TopVia1", ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
    box("Metal5", ix - 0.5, iy - 0.5, ix + 0.5, iy + 0.5)
    xv = XV_LEFT[gnet]
    box("Metal5", ix, iy - 0.15, xv + 0.15, iy + 0.15)
    via("Via4", xv, iy, "Metal4", "Metal5", encl=0.055)
    spans[gnet][0], spans[gnet][1] = min(spans[gnet][0], iy), max(spans[gnet][1], iy)
    # bottom plates: B's Metal5 tab to XB; A's tab into the gap, Metal4 to XA
    yb = cy + 5.0
    box("Metal5", CX["B"] + CAP, yb - 0.3, XV_LEFT["XB"] + 0.15, yb + 0.3)
    via("Via4", XV_LEFT["XB"], yb, "Metal4", "Metal5", encl=0.055)
    ya = cy + 10.0
    box("Metal5", CX["A"] + CAP, ya - 0.3, CX["A"] + CAP + 1.2, ya + 0.3)
    via("Via4", CX["A"] + CAP + 0.9, ya, "Metal4", "Metal5", encl=0.055)
    box("Metal4", CX["A"] + CAP + 0.9, ya - 0.3, XV_LEFT["XA"] + 0.15, ya + 0.3)
    for net, y in (("XB", yb), ("XA", ya)):
        spans[net][0], spans[net][1] = min(spans[net][0], y), max(spans[net][1], y)
for net, xv in XV_LEFT.items():
    box("Metal4", xv - 0.15, spans[net][0] - 0.15, xv + 0.15, spans[net][1] + 0.15)
    label("Metal4", net, xv - 0.15, spans[net][1] - 0.45, xv + 0.15, spans[net][1] + 0.15)

# ---- supplies: the PMOS array's ring to the switch column's n+ ring (VDD), the NMOS array's ring to
#      the column's p+ ring (VSS), on Metal2 around the outside
def strap(x1, y1, x2, y2, yr, w=1.0):
    """Metal2 from ring point (x1, y1) to ring point (x2, y2) by way of the level yr."""
    for (x, y) in ((x1, y1), (x2, y2)):
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("Metal2", x - w / 2, min(y, yr) - w / 2, x + w / 2, max(y, yr) + w / 2)
    box("Metal2", min(x1, x2) - w / 2, yr - w / 2, max(x1, x2) + w / 2, yr + w / 2)


strap(PA["box"][2] - 0.25, PA["box"][3] - 0.25, SWP[0] - 0.25, SW_Y[1] + 0.25, SW_Y[1] + 3.0)
strap(NA["box"][2] - 0.25, NA["box"][1] + 0.25, SWN[0] - 0.25, SW_Y[0] - 0.25, SW_Y[0] - 3.0)

# tracks (Metal3) with their final extents
for arr in (NA, PA):
    for (net, s), (y, a, b) in arr["tracks"].items():
        box("Metal3", a - 0.15, y - 0.15, b + 0.15, y + 0.15)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
with open(os.path.splitext(OUT)[0] + ".segments.json", "w") as f:
    json.dump({"generated_by": "layout/drv_out.py", "segments": SEGMENTS}, f, indent=0)
print("drv_out: wrote", OUT, "bbox", top.dbbox())
