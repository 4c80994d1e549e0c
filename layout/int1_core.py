# int1_core layout: klayout -zz -r layout/int1_core.py (KLAYOUT_PATH on the kit's klayout folder)
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "int1_core.gds")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("int1_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0),
    "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]


def snap(v):
    return round(v / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(ly.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    top.shapes(ly.layer(number, 2)).insert(pya.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    top.shapes(ly.layer(number, 2)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def place(device, x, y, **params):
    cell = ly.create_cell(device, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    return cell


def shapes_of(cell, name, x, y):
    found = []
    it = cell.begin_shapes_rec(ly.layer(*LAYERS[name]))
    while not it.at_end():
        if not it.shape().is_text():
            found.append(it.shape().dbbox().transformed(it.dtrans()).moved(snap(x), snap(y)))
        it.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


def via(x, y, lo, hi, pad=0.4):
    a, b = METALS.index(lo), METALS.index(hi)
    for k in range(a, b + 1):
        rect(METALS[k], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for k in range(a, b):
        rect(VIAS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(metal, x1, y1, x2, y2, width=0.4):
    h = width / 2
    rect(metal, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


# MOS with joined gates (poly bar above the fingers, M1 over it), sources combed on Metal2 at
# the bottom of the fingers and drains at the top
def mos(device, x, y, w, l, ng=1):
    cell = place(device, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    wf = w / ng
    stripes = shapes_of(cell, "m1", x, y)
    gates = shapes_of(cell, "poly", x, y)
    gx1, gx2 = gates[0].left, gates[-1].right
    ytop = snap(y + wf)
    for g in gates:
        rect("poly", g.left, ytop, g.right, ytop + 0.7)
    rect("poly", gx1, ytop + 0.3, gx2, ytop + 0.7)
    n = max(1, int((gx2 - gx1 - 0.14 + 0.2) / 0.36))
    x0 = snap((gx1 + gx2) / 2 - (n * 0.36 - 0.2) / 2)
    for k in range(n):
        rect("cont", x0 + k * 0.36, ytop + 0.42, x0 + k * 0.36 + 0.16, ytop + 0.58)
    rect("m1", gx1, ytop + 0.37, gx2, ytop + 0.63)
    src, drn = stripes[0::2], stripes[1::2]
    for s in src:
        cx = s.center().x
        rect("m1", cx - 0.145, y, cx + 0.145, y + 0.4)
        rect("via1", cx - 0.095, y + 0.105, cx + 0.095, y + 0.295)
    for d in drn:
        cx = d.center().x
        rect("m1", cx - 0.145, ytop - 0.4, cx + 0.145, ytop)
        rect("via1", cx - 0.095, ytop - 0.295, cx + 0.095, ytop - 0.105)
    sx = [s.center().x for s in src]
    dx = [d.center().x for d in drn]
    rect("m2", sx[0] - 0.2, y, sx[-1] + 0.2, y + 0.4)
    rect("m2", dx[0] - 0.2, ytop - 0.4, dx[-1] + 0.2, ytop)
    return {"sx": sx, "dx": dx, "sy": snap(y + 0.2), "dy": snap(ytop - 0.2), "gy": snap(ytop + 0.5),
            "gx": snap((gx1 + gx2) / 2), "fingers": [snap(g.center().x) for g in gates], "top": ytop + 0.7,
            "left": stripes[0].left - 0.07, "right": stripes[-1].right + 0.07, "bottom": y, "ytop": ytop}


# well tie beside a device, joined to its source comb (bulk = source)
def tie(kind, m, x):
    cell = place(kind, x, m["bottom"], w="1u", l="2u")
    rect("m2", min(m["sx"][0], x + 0.3), m["sy"] - 0.2, max(m["sx"][-1], x + 0.7), m["sy"] + 0.4)
    via(x + 0.5, m["sy"] + 0.2, "m1", "m2")
    return cell


def well(x1, y1, x2, y2, thick=True, nwell=True):
    if nwell:
        rect("nwell", x1, y1, x2, y2)
    if thick:
        rect("tgo", x1, y1, x2, y2)


# ---------------------------------------------------------------------------------------------
# Channel: every net of the upper row and every feed from the array has one horizontal Metal4
# track; pins drop to it on Metal3 at their own x.
CHANNEL_TOP = -3.0
PITCH = 0.8
tracks = {}
stubs = []


def track(net):
    if net not in tracks:
        tracks[net] = snap(CHANNEL_TOP - PITCH * len(tracks))
    return tracks[net]


def pin(net, x, y, metal):
    track(net)
    stubs.append((net, snap(x), snap(y), metal))


def draw_channel():
    spans = {}
    for net, x, y, metal in stubs:
        ty = tracks[net]
        if metal == "m5":
            via(x, ty, "m4", "m5")
        else:
            via(x, y, metal, "m3")
            wire("m3", x, y, x, ty)
            via(x, ty, "m3", "m4")
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        wire("m4", min(xs), tracks[net], max(xs), tracks[net])
        if net in PORTS:
            label("m4", net, min(xs), tracks[net])


def free_x(x, y1, y2):
    """First x near the one given whose Metal3 drop clears every drop so far."""
    for d in (0.0, 0.8, -0.8, 1.6, -1.6):
        if all(abs(x + d - sx) >= 0.61 or min(sy, tracks[n]) - 0.2 > y2 + 0.21 or max(sy, tracks[n]) + 0.2 < y1 - 0.21
               for n, sx, sy, metal in stubs if metal != "m5"):
            return snap(x + d)
    raise RuntimeError(f"no free drop near x = {x}")


def check_stubs():
    segs = []
    for net, x, y, metal in stubs:
        if metal != "m5":
            ty = tracks[net]
            segs.append((net, x, min(y, ty) - 0.2, max(y, ty) + 0.2))
    for i, a in enumerate(segs):
        for b in segs[i + 1:]:
            if a[0] != b[0] and abs(a[1] - b[1]) < 0.61 and a[2] < b[3] + 0.21 and b[2] < a[3] + 0.21:
                raise RuntimeError(f"Metal3 drops of {a[0]} and {b[0]} touch at x = {a[1]}")


PORTS = ["VDDA", "VSSA", "INP", "INN", "OUTP", "OUTN", "REPT", "REPB", "VCMI", "VCM1", "IBN", "SENP", "SENN"]


def mos_pins(m, d, g, s, alt=False):
    k = 1 if alt and len(m["sx"]) > 2 else 0
    pin(s, m["sx"][k], m["sy"], "m2")
    pin(d, m["dx"][-1 - k], m["dy"], "m2")
    f = m["fingers"]
    pin(g, f[len(f) // 2 - (2 if alt else 0)], m["gy"], "m1")


# ---------------------------------------------------------------------------------------------
# Upper row: VCMI replica, quad, CMFB1, loads, compensation. Device bottoms at y = 0.
x = 0.0

# VCMI replica, each in its own well tied to its source
for name, d, g, s in (("P3R", "AR", "AR", "CR"), ("P1R", "VCMI", "VCMI", "AR")):
    m = mos("pmosHV", x + 1.0, 0.0, 60, 1, 4)
    tie("ntap1", m, m["right"] + 0.6)
    well(x, -1.0, m["right"] + 2.6, m["top"] + 1.0)
    mos_pins(m, d, g, s)
    x = m["right"] + 2.6 + 3.0

# Caprio quad, common centroid: P1 and P2 on one diagonal, P3 and P4 on the other
QUAD = {"P1": ("OUTP", "INP", "A"), "P2": ("OUTN", "INN", "B"), "P3": ("B", "A", "C"), "P4": ("A", "B", "D")}
QUAD_PLACE = {"P4": (0, 0), "P2": (1, 0), "P1": (0, 1), "P3": (1, 1)}
column = 30.0
rowh = 20.0
for name, (cx, cy) in QUAD_PLACE.items():
    d, g, s = QUAD[name]
    x0, y0 = x + cx * column + 2.6, cy * rowh
    m = mos("pmosHV", x0, y0, 240, 1, 16)
    tie("ntap1", m, m["right"] + 0.6)
    tie("ntap1", m, x0 - 1.6)
    well(x0 - 2.6, y0 - 1.0, m["right"] + 2.6, m["top"] + 1.0)
    mos_pins(m, d, g, s, alt=(cy == 1))
x += 2 * column + 3.0

# CMFB1 current sources in one VDDA well, tied at both ends
well_x = x
first = None
place("ntap1", x + 1.0, 0.0, w="1u", l="2u")
pin("VDDA", x + 1.5, 1.0, "m1")
x += 3.0
for name, d, g, s in (("MPD", "VPB", "VPB", "VDDA"), ("MTA1", "TA", "VPB", "VDDA"), ("MTA2", "TA", "VPB", "VDDA"),
                      ("MTB1", "TB", "VPB", "VDDA"), ("MTB2", "TB", "VPB", "VDDA")):
    m = mos("pmosHV", x + 1.0, 0.0, 4, 4)
    mos_pins(m, d, g, s)
    first = first or m
    x = m["right"] + 2.0
tie("ntap1", m, x)
well(well_x, -1.0, x + 2.0, first["top"] + 1.0)
x += 2.0 + 3.0

# CMFB1 sense pairs, one well per tail
for tail, pairs in (("TA", (("Y", "SENP", "SA1"), ("X", "VCM1", "SA2"))), ("TB", (("Y", "SENN", "SB1"), ("X", "VCM1", "SB2")))):
    well_x = x
    for d, g, s in pairs:
        m = mos("pmosHV", x + 1.0, 0.0, 4, 1)
        mos_pins(m, d, g, s)
        x = m["right"] + 2.0
    place("ntap1", x, 0.0, w="1u", l="2u")
    pin(tail, x + 0.5, 1.0, "m1")
    well(well_x, -1.0, x + 2.0, m["top"] + 1.0)
    x += 2.0 + 3.0

# NMOS: loads, bias unit, mirror; substrate ties at both ends
well_x = x
place("ptap1", x + 1.0, 0.0, w="1u", l="2u")
pin("VSSA", x + 1.5, 1.0, "m1")
x += 3.0
for name, w, l, ng, d, g, s in (("ML1", 16, 2, 2, "OUTP", "X", "SP"), ("ML2", 16, 2, 2, "OUTN", "X", "SN"),
                                ("MB0", 2, 4, 1, "VPB", "IBN", "VSSA"), ("MNY", 4, 2, 1, "Y", "Y", "VSSA"),
                                ("MNX", 4, 2, 1, "X", "Y", "VSSA")):
    m = mos("nmosHV", x + 1.0, 0.0, w, l, ng)
    mos_pins(m, d, g, s)
    x = m["right"] + 2.0
tie("ptap1", m, x)
well(well_x, -1.0, x + 2.0, 9.5, nwell=False)
x += 4.0


# poly resistors, one PCell each, bottom heads reached through a Metal1 tab on the left
def resistor(x, w, l, bottom, upper):
    cell = place("rppd", x + 1.2, 0.8, w=f"{w}u", l=f"{l}u", b="0")
    heads = shapes_of(cell, "m1", x + 1.2, 0.8)
    low, high = heads[0], heads[-1]
    rect("m1", x, low.bottom, low.right, low.top)
    rect("m1", x, low.bottom - 0.05, x + 0.4, low.top + 0.05)
    pin(bottom, x + 0.2, low.center().y, "m1")
    pin(upper, high.center().x, high.center().y, "m1")
    return x + 1.2 + w + 1.0


for w, l, bottom, upper in ((4, 70, "SP", "VSSA"), (4, 70, "SN", "VSSA"), (1, 230, "SA1", "TA"), (1, 230, "SA2", "TA"),
                            (1, 230, "SB1", "TB"), (1, 230, "SB2", "TB"), (2, 65, "ZP", "OUTP"), (2, 65, "ZN", "OUTN")):
    x = resistor(x, w, l, bottom, upper)
x += 1.0


# MIM caps: top plate (X) on TopMetal1, reached through TopVia1 right of the cap
def mim(x, plate, bottom):
    place("cmim", x + 2.6, 0.6, w="13u", l="13u")
    x0, y0 = x + 2.6, 0.6
    rect("m5", x0 - 2.6, y0 - 0.6, x0 - 0.6, y0 + 1.4)
    pin(bottom, x0 - 1.6, y0 + 0.4, "m3")
    via(x0 - 1.6, y0 + 0.4, "m3", "m5")
    rect("topmetal1", x0 + 11.0, y0 + 0.2, x0 + 17.2, y0 + 2.2)
    rect("topvia1", x0 + 15.99, y0 + 0.99, x0 + 16.41, y0 + 1.41)
    rect("m5", x0 + 15.5, y0 + 0.5, x0 + 16.9, y0 + 1.9)
    via(x0 + 16.2, y0 + 1.2, "m3", "m5")
    pin(plate, x0 + 16.2, y0 + 1.2, "m3")
    return x0 + 17.2 + 2.0


x = mim(x, "X", "ZP")
x = mim(x, "X", "ZN")
upper_right = x

# ---------------------------------------------------------------------------------------------
# Resistor array: R1 C side (A), R1 D side (B), Rrep (C, four strips a segment), VCMI replica
# (D, four strips a segment). Each row holds one segment of every ladder, so the four ladders
# share every row's centroid; the outer columns are dummies.
R1 = [56.08, 1.99, 2.08, 2.18, 2.27, 2.38, 2.48, 2.59, 2.71, 2.82, 2.95, 3.08, 3.21, 3.35, 3.5, 3.65]
COLUMNS = "XCCDDABDDCCX"
COL = 5.0
BAND = 19.0
X0 = 60.0
yb0 = CHANNEL_TOP - PITCH * 40 - 4.0 - 56.08
yb = [yb0 - BAND * k for k in range(16)]


def colx(c):
    return X0 + COL * c


def heads(c, k):
    cell = place("rppd", colx(c), yb[k], w="4u", l=f"{R1[k]}u", b="0")
    h = shapes_of(cell, "m1", colx(c), yb[k])
    return h[0], h[-1]


rows = []
for k in range(16):
    rows.append([heads(c, k) for c in range(12)])

VSS_LEFT, VSS_RIGHT = X0 - 2.5, colx(11) + 4.0 + 1.5
for k in range(16):
    row = rows[k]
    lowy = row[0][0].center().y
    topy = row[0][1].center().y
    # dummies shorted onto the VSSA rails
    for c, rail in ((0, VSS_LEFT), (11, VSS_RIGHT)):
        lo, hi = row[c]
        rect("m1", min(lo.left, rail), lo.bottom, max(lo.right, rail), hi.top)
    # bottom links of the four-strip segments
    for a, b in ((1, 2), (9, 10), (3, 4), (7, 8)):
        rect("m1", row[a][0].left, row[a][0].bottom, row[b][0].right, row[b][0].top)
    # top links: Rrep on Metal3, VCMI replica on Metal2
    via(colx(2) + 2.0, topy, "m1", "m3")
    via(colx(9) + 2.0, topy, "m1", "m3")
    wire("m3", colx(2) + 2.0, topy, colx(9) + 2.0, topy)
    via(colx(4) + 2.0, topy, "m1", "m2")
    via(colx(7) + 2.0, topy, "m1", "m2")
    wire("m2", colx(4) + 2.0, topy, colx(7) + 2.0, topy)

# ptap strips beside the dummies, joined by the Metal1 rails
for k in range(16):
    for rail in (VSS_LEFT, VSS_RIGHT):
        place("ptap1", rail - 0.5, yb[k] - 6.0, w="1u", l="6u")
for rail in (VSS_LEFT, VSS_RIGHT):
    rect("m1", rail - 0.4, yb[15] - 8.0, rail + 0.4, CHANNEL_TOP - PITCH * 41)

# switch banks: PMOS tap switches of the R1 ladders and of the VCMI replica, NMOS switches of
# Rrep; taps of even rows leave to the right, odd rows to the left
A_W = 28.5
D_W = 7.5
C_W = 3.7
LEFT_A = VSS_LEFT - 5.0 - A_W
LEFT_D = LEFT_A - 3.0 - D_W
LEFT_C = LEFT_D - 4.5 - C_W
RIGHT_B = VSS_RIGHT + 5.0
RIGHT_D = RIGHT_B + A_W + 3.0
RIGHT_C = RIGHT_D + D_W + 4.5
rails = {VSS_LEFT, VSS_RIGHT}
bus = {"VDDA_L": LEFT_A + 2.0, "VDDA_R": RIGHT_B + A_W - 2.0, "REPB_L": LEFT_C + 0.5, "REPB_R": RIGHT_C + C_W - 0.5}

for k in range(16):
    row = rows[k]
    ytop = yb[k] - 1.1
    t0, t1, t2 = ytop - 0.2, ytop - 1.2, ytop - 2.2
    nxt = rows[k + 1] if k < 15 else None
    # R1 taps: Metal1 jumper from this row's bottom head to the next row's top head
    for c in (5, 6):
        lo = row[c][0]
        end = nxt[c][1].top if nxt else t0 - 0.5
        rect("m1", lo.left + 1.0, end, lo.right - 1.0, lo.top)
        via(colx(c) + 2.0, t0, "m1", "m3")
    # four-strip taps: Metal2 from this row's exit head down to the next row's entry head
    right = k % 2 == 0
    cc, dc = (10, 8) if right else (1, 3)
    for c, t in ((cc, t2), (dc, t1)):
        hy = row[c][1].center().y
        end = nxt[c][1].center().y if nxt else t - 0.5
        via(colx(c) + 2.0, hy, "m1", "m2")
        if nxt:
            via(colx(c) + 2.0, end, "m1", "m2")
        wire("m2", colx(c) + 2.0, hy, colx(c) + 2.0, end)
        via(colx(c) + 2.0, t, "m2", "m3")

    gates = []
    for side, ax, c in (("L", LEFT_A, 5), ("R", RIGHT_B, 6)):
        outer = (side == "R") == right
        m = mos("pmosHV", ax, ytop - 15.0, 480, 0.5, 32)
        near = m["dx"][-1] if side == "L" else m["dx"][0]
        wire("m3", near, t0, colx(c) + 2.0, t0)
        via(near, t0, "m2", "m3")
        # n-well ties on both sides of the switch (latch-up reach)
        for tap_x in (m["right"] + 0.8, m["left"] - 1.8):
            place("ntap1", tap_x, m["bottom"], w="1u", l="6u")
            rect("m2", min(m["sx"][-1], tap_x), m["sy"] - 0.2, max(m["sx"][0], tap_x + 1.0), m["sy"] + 0.4)
            via(tap_x + 0.5, m["sy"] + 0.2, "m1", "m2")
        via(bus["VDDA_" + side], m["sy"], "m2", "m5")
        gate_x = [m["gx"]]
        if outer:
            dx = LEFT_D if side == "L" else RIGHT_D
            md = mos("pmosHV", dx, ytop - 15.0, 120, 0.5, 8)
            rect("m2", min(md["sx"][0], m["sx"][0]), md["sy"] - 0.2, max(md["sx"][-1], m["sx"][-1]), md["sy"] + 0.2)
            jx = md["dx"][-1] if side == "L" else md["dx"][0]
            wire("m3", jx, t1, colx(dc) + 2.0, t1)
            wire("m3", jx, t1, jx, md["dy"])
            via(jx, md["dy"], "m2", "m3")
            gate_x.append(md["gx"])
            cx = LEFT_C if side == "L" else RIGHT_C
            mc = mos("nmosHV", cx, ytop - 10.0, 40, 0.5, 4)
            well(cx - 1.0, mc["bottom"] - 1.0, mc["right"] + 1.0, mc["top"] + 0.6, nwell=False)
            jx = mc["dx"][-1] if side == "L" else mc["dx"][0]
            wire("m3", jx, t2, colx(cc) + 2.0, t2)
            wire("m3", jx, t2, jx, mc["dy"])
            via(jx, mc["dy"], "m2", "m3")
            rect("m2", mc["sx"][0], mc["sy"] - 0.2, bus["REPB_" + side], mc["sy"] + 0.2)
            via(bus["REPB_" + side], mc["sy"], "m2", "m5")
            via(mc["gx"], mc["gy"], "m1", "m2")
            label("m2", f"SEL{k}", mc["gx"], mc["gy"])
            sub_x = mc["left"] - 2.6 if side == "L" else mc["right"] + 1.6
            place("ptap1", sub_x, mc["bottom"], w="1u", l="4u")
            rail = sub_x + 0.5
            rails.add(rail)
            rect("m1", rail - 0.4, mc["bottom"], rail + 0.4, mc["bottom"] + 4.0)
            rect("m1", rail - 0.4, yb[15] - 18.0, rail + 0.4, CHANNEL_TOP - PITCH * 41)
        for gx in gate_x:
            via(gx, m["gy"], "m1", "m4")
        gates.extend(gate_x)
    wire("m4", min(gates), ytop + 0.5, max(gates), ytop + 0.5)
    label("m4", f"SELB{k}", min(gates), ytop + 0.5)

# bank wells (all switches and ties on VDDA) and thick-oxide covers
for x1, x2 in ((LEFT_D - 1.0, LEFT_A + A_W + 2.8), (RIGHT_B - 2.8, RIGHT_D + D_W + 1.0)):
    well(x1, yb[15] - 18.0, x2, yb[0] - 0.0)

# buses up to the channel
for name, bx in bus.items():
    wire("m5", bx, yb[15] - 17.0, bx, track(name[:4]))
    pin(name[:4], bx, 0.0, "m5")
rail_top = CHANNEL_TOP - PITCH * 41
for rail in sorted(rails):
    px = free_x(rail, rail_top, track("VSSA"))
    wire("m1", rail, rail_top, px, rail_top)
    pin("VSSA", px, rail_top, "m1")

# ladder heads up to the channel: R1 sides from the quad's C and D, Rrep from REPT, VCMI replica from CR
for net, c in (("REPT", 1), ("CR", 3), ("C", 5), ("D", 6)):
    hi = rows[0][c][1]
    px = free_x(hi.center().x, hi.top, track(net))
    rect("m1", px - 0.5, hi.center().y, px + 0.5, hi.top + 2.0)
    pin(net, px, hi.top + 1.8, "m1")

check_stubs()
draw_channel()

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
