"""vco: the oscillator core of circuits/vco.spice drawn in klayout.db shapes (the coil stays outside).

Usage: python3 layout/vco.py [OUT.gds]   (default build/layout/vco.gds)
Floor plan and its reasons: docs/layout.md. Rules used here are the kit's periphery rules; sizes in um.
"""
import sys
import os
import klayout.db as db

G = 0.005  # manufacturing grid


def g(v):
    return round(round(v / G) * G, 3)


LAY = {  # (layer, datatype)
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "urpm": (79, 20), "polyres": (66, 13), "prbnd": (235, 4),
    "m1lbl": (68, 5), "m2lbl": (69, 5), "m3lbl": (70, 5), "m4lbl": (71, 5),
    "m1pin": (68, 16), "m2pin": (69, 16), "m3pin": (70, 16), "m4pin": (71, 16),
}


class Draw:
    """Shapes into one cell; every rectangle in um, snapped to the grid."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.li = {k: self.ly.layer(*v) for k, v in LAY.items()}
        self.wires = []  # (layer, box, net) of the routing, for the self-check before LVS


    def box(self, lay, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((g(x0), g(x1)))
        y0, y1 = sorted((g(y0), g(y1)))
        self.top.shapes(self.li[lay]).insert(db.DBox(x0, y0, x1, y1))
        if net is not None:
            self.wires.append((lay, (x0, y0, x1, y1), net))
        return (x0, y0, x1, y1)

    def label(self, metal, text, x, y, r):
        """A port: the text on the metal's label layer and its pin shape over the wire r."""
        self.top.shapes(self.li[metal + "lbl"]).insert(db.DText(text, db.DTrans(db.DVector(g(x), g(y)))))
        self.box(metal + "pin", *r)

    def write(self, path):
        self.ly.write(path)


class Dry:
    """A Draw that draws nothing: where a primitive's pieces would go, to try a place first."""

    def box(self, lay, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((g(x0), g(x1)))
        y0, y1 = sorted((g(y0), g(y1)))
        return (x0, y0, x1, y1)


# ---- cuts and stacks ------------------------------------------------------------------------------
CUT = {  # cut layer: (size, space, margin inside the box, lower metal, upper metal)
    "mcon": (0.17, 0.19, 0.06, "li", "m1"),
    "via1": (0.15, 0.17, 0.085, "m1", "m2"),
    "via2": (0.20, 0.20, 0.085, "m2", "m3"),
    "via3": (0.20, 0.20, 0.09, "m3", "m4"),
}
UP = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}
ORDER = ["li", "m1", "m2", "m3", "m4"]


def cuts(d, cut, x0, y0, x1, y1, net=None):
    """Fill the box with cuts (as many as fit, centred) and cover it with both metals."""
    s, sp, m, lo, hi = CUT[cut]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - 2 * m - s) / (s + sp) + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * m - s) / (s + sp) + 1e-6) + 1)
    wx = nx * s + (nx - 1) * sp
    wy = ny * s + (ny - 1) * sp
    cx0 = g((x0 + x1) / 2 - wx / 2)
    cy0 = g((y0 + y1) / 2 - wy / 2)
    for i in range(nx):
        for j in range(ny):
            d.box(cut, cx0 + i * (s + sp), cy0 + j * (s + sp), cx0 + i * (s + sp) + s, cy0 + j * (s + sp) + s)
    d.box(lo, x0, y0, x1, y1, None if lo == "li" else net)
    d.box(hi, x0, y0, x1, y1, net)


def stack(d, lo, hi, x0, y0, x1, y1, net=None):
    """Vias from metal lo up to metal hi over one box (at least 0.52 um a side for via2/via3)."""
    for k in range(ORDER.index(lo), ORDER.index(hi)):
        cuts(d, UP[ORDER[k]], x0, y0, x1, y1, net)


# ---- transistors ----------------------------------------------------------------------------------
SD = 0.33  # source/drain strip: licon 0.17 + 0.08 to each gate (licon to gate >= 0.055)
TYPES = {  # implant, well, threshold layer
    "n": ("nsdm", None, None), "nlvt": ("nsdm", None, "lvtn"),
    "p": ("psdm", "nwell", None), "plvt": ("psdm", "nwell", "lvtn"),
}


def gate_bar(d, x0, x1, yb, up):
    """Poly bar joining gates, contacted along its length to li and m1. yb is the bar's edge
    nearest the diffusion; up = the bar lies above the device. Returns the m1 bar."""
    s = 1 if up else -1
    p0, p1 = yb, yb + s * 0.35                  # poly 0.35: licon 0.17 + 0.09 each side (>= 0.08)
    d.box("poly", x0, p0, x1, p1)
    n = max(1, int((x1 - x0 - 0.12 - 0.17) / 0.34) + 1)
    cx = g((x0 + x1) / 2 - (n * 0.34 - 0.17) / 2)
    lc0, lc1 = yb + s * 0.09, yb + s * 0.26
    for i in range(n):
        d.box("licon", cx + i * 0.34, lc0, cx + i * 0.34 + 0.17, lc1)
    d.box("npc", cx - 0.1, lc0 - s * 0.1, cx + (n - 1) * 0.34 + 0.27, lc1 + s * 0.1)
    d.box("li", min(cx - 0.08, x0), yb + s * 0.01, max(cx + (n - 1) * 0.34 + 0.25, x1), yb + s * 0.34)
    m = max(1, int((x1 - x0 - 0.12 - 0.17) / 0.36) + 1)
    mx = g((x0 + x1) / 2 - (m * 0.36 - 0.19) / 2)
    for i in range(m):
        d.box("mcon", mx + i * 0.36, lc0, mx + i * 0.36 + 0.17, lc1)
    return d.box("m1", x0, yb + s * 0.03, x1, yb + s * 0.32)


def mos(d, x, y, typ, wf, l, gates, sd, rails, ext=0.0):
    """A row of len(gates) fingers (width wf, length l) on one diffusion from (x, y).
    gates: a net a finger (at most two nets: the first is contacted below, the other above);
    sd: a net a strip (len(gates)+1); rails: the m2 rails laid over the diffusion, bottom up.
    Returns the device's width, gate bars (net: m1 box) and rails (net: m2 box)."""
    nf = len(gates)
    imp, well, vt = TYPES[typ]
    W = g(nf * l + (nf + 1) * SD)
    d.box("diff", x, y, x + W, y + wf)
    d.box(imp, x - 0.125, y - 0.125, x + W + 0.125, y + wf + 0.125)
    if vt:
        d.box(vt, x + SD - 0.18, y - 0.18, x + W - SD + 0.18, y + wf + 0.18)
    gnets = list(dict.fromkeys(gates))
    rails = rails + [n for n in dict.fromkeys(sd) if n not in rails]
    two = len(gnets) == 2
    off = 0.35 if two else 0.25                 # a bar 0.35 from the diffusion clears the other net's 0.13 endcaps by 0.22
    bars = {}
    for k, gn in enumerate(gnets):
        fx = [x + SD + i * (l + SD) for i in range(nf) if gates[i] == gn]
        if k == 0:
            for f in fx:
                d.box("poly", f, y - off, f + l, y + wf + 0.13)
            bars[gn] = gate_bar(d, fx[0] - 0.1, fx[-1] + l + 0.1, y - off, False)
        else:
            for f in fx:
                d.box("poly", f, y - 0.13, f + l, y + wf + off)
            bars[gn] = gate_bar(d, fx[0] - 0.1, fx[-1] + l + 0.1, y + wf + off, True)
    # rails over the diffusion, or (a narrow device) stacked above it
    nr = len(rails)
    rh = g((wf - 0.2 - 0.3 * (nr - 1)) / nr)
    above = rh < 0.32
    if above:
        assert len(gnets) == 1
        rh = 0.5
    rb = {}
    if not above:
        rh = min(rh, 0.8)              # a narrow rail over the other nets' strips: less coupling
    for j, rn in enumerate(rails):
        r0 = (y + wf + 0.35 + j * 0.8) if above else g(y + wf * (j + 0.5) / nr - rh / 2)
        rb[rn] = d.box("m2", x - ext, r0, x + W + ext, r0 + rh, rn)
    # strips
    nl = max(1, int((wf - 0.24 - 0.17) / 0.34) + 1)
    ly0 = g(y + wf / 2 - (nl * 0.34 - 0.17) / 2)
    for k in range(nf + 1):
        xc = x + SD / 2 + k * (l + SD)
        for i in range(nl):
            d.box("licon", xc - 0.085, ly0 + i * 0.34, xc + 0.085, ly0 + i * 0.34 + 0.17)
        l0, l1 = ly0 - 0.08, ly0 + (nl - 1) * 0.34 + 0.25
        d.box("li", xc - 0.085, l0, xc + 0.085, l1)
        nm = max(1, int((l1 - l0 - 0.17) / 0.36) + 1)
        my0 = g((l0 + l1) / 2 - (nm * 0.36 - 0.19) / 2)
        for i in range(nm):
            d.box("mcon", xc - 0.085, my0 + i * 0.36, xc + 0.085, my0 + i * 0.36 + 0.17)
        r = rb[sd[k]]
        s0 = min(my0 - 0.06, r[1])
        s1 = max(my0 + (nm - 1) * 0.36 + 0.23, r[3])
        d.box("m1", xc - 0.13, s0, xc + 0.13, s1)
        nv = max(1, int((r[3] - r[1] - 0.17 - 0.15) / 0.32) + 1)
        vy = g((r[1] + r[3]) / 2 - (nv * 0.32 - 0.17) / 2)
        for i in range(nv):
            d.box("via1", xc - 0.075, vy + i * 0.32, xc + 0.075, vy + i * 0.32 + 0.15)
    hi = max(r[3] for r in rb.values()) if above else y + wf
    return {"w": W, "bars": bars, "rails": rb, "x": x, "y": y, "h": wf, "top": hi}


def tap_row(d, x0, x1, y, typ):
    """A substrate (p) or well (n) tap strip along a row, y its top edge; returns its m1."""
    imp = "psdm" if typ == "p" else "nsdm"
    d.box("tap", x0, y - 0.41, x1, y)
    d.box(imp, x0 - 0.125, y - 0.535, x1 + 0.125, y + 0.125)
    n = max(1, int((x1 - x0 - 0.24 - 0.17) / 0.34) + 1)
    cx = g((x0 + x1) / 2 - (n * 0.34 - 0.17) / 2)
    for i in range(n):
        d.box("licon", cx + i * 0.34, y - 0.29, cx + i * 0.34 + 0.17, y - 0.12)
    d.box("li", x0, y - 0.37, x1, y - 0.04)
    m = max(1, int((x1 - x0 - 0.12 - 0.17) / 0.36) + 1)
    mx = g((x0 + x1) / 2 - (m * 0.36 - 0.19) / 2)
    for i in range(m):
        d.box("mcon", mx + i * 0.36, y - 0.29, mx + i * 0.36 + 0.17, y - 0.12)
    return d.box("m1", x0, y - 0.38, x1, y - 0.03)


# ---- precision poly resistors ---------------------------------------------------------------------
def res(d, x, y, w, lb, xhigh=False):
    """One straight poly resistor, body lb long, from (x, y) upwards; heads of 2 um slot contacts.
    Returns its two m1 heads (bottom, top)."""
    L = g(lb + 4.16)
    cx = x + w / 2
    d.box("poly", x, y, x + w, y + L)
    d.box("polyres", x, y + 2.08, x + w, y + 2.08 + lb)
    d.box("psdm", x - 0.11, y - 0.11, x + w + 0.11, y + L + 0.11)
    d.box("npc", x - 0.095, y - 0.095, x + w + 0.095, y + L + 0.095)
    d.box("urpm" if xhigh else "rpm", cx - 0.635, y - 0.2, cx + 0.635, y + L + 0.2)
    heads = []
    for h0 in (y + 0.08, y + L - 2.08):
        d.box("licon", cx - 0.095, h0, cx + 0.095, h0 + 2.0)
        d.box("li", x, h0 - 0.08, x + w, h0 + 2.08)
        for i in range(6):
            d.box("mcon", cx - 0.085, h0 + 0.01 + i * 0.36, cx + 0.085, h0 + 0.18 + i * 0.36)
        heads.append(d.box("m1", cx - 0.145, h0 - 0.055, cx + 0.145, h0 + 2.05))  # 0.29: room for via1
    return heads


def res_string(d, x, y, w, parts, pitch, xhigh=False):
    """Resistors in series as one serpentine of straight segments: parts = [(total, n)], each
    part n equal segments; heads joined alternately top and bottom, so a part with an even n
    ends at the bottom (where the next part may be shorter). Returns the heads at the string's
    ends and between parts, each as (m1 head, at_top)."""
    segs = []
    for total, n in parts:
        ls = [g(total / n)] * (n - 1)
        segs += ls + [g(total - sum(ls))]
    hs = [res(d, x + i * pitch, y, w, segs[i], xhigh) for i in range(len(segs))]
    for i in range(len(segs) - 1):
        k = 1 if i % 2 == 0 else 0
        a, b = hs[i][k], hs[i + 1][k]
        yy = min(a[3], b[3]) - 0.4 if k == 1 else a[1]
        d.box("m1", a[0], yy, b[2], yy + 0.4)
    nodes = [(hs[0][0], False)]
    i = 0
    for total, n in parts:
        i += n
        last = i - 1                      # the part's last segment; its free end is the join's head
        at_top = (last % 2 == 0)          # join i-1 is at the top when i-1 is even
        nodes.append((hs[last][1] if at_top else hs[last][0], at_top))
    return nodes


# ---- MIM capacitors -------------------------------------------------------------------------------
def mim(d, x, y, w, l, top=None, bot=None):
    """cap_mim_m3_1 w x l from (x, y): capm, its met3 bottom plate (0.2 around), and the met4 top
    plate on a via3 field. Returns (top m4 box, bottom m3 box)."""
    d.box("capm", x, y, x + w, y + l)
    tn, bn = top, bot
    bot = d.box("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2, bn)
    top = d.box("m4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195, tn)
    nx = int((w - 0.8 - 0.2) / 0.4 + 1e-6) + 1
    ny = int((l - 0.8 - 0.2) / 0.4 + 1e-6) + 1
    ox = g(x + w / 2 - (nx * 0.4 - 0.2) / 2)
    oy = g(y + l / 2 - (ny * 0.4 - 0.2) / 2)
    for i in range(nx):
        for j in range(ny):
            d.box("via3", ox + i * 0.4, oy + j * 0.4, ox + i * 0.4 + 0.2, oy + j * 0.4 + 0.2)
    return top, bot


UGAP = 0.9         # between the unit MIMs of a bank bit (capm spacing 0.84)
U = 4.6            # the bank's unit MIM, a side (as the schematic's xc0p)


def span(n, w):
    """The extent of n unit MIMs of side w in a row, UGAP apart."""
    return n * w + (n - 1) * UGAP


def mim_units(d, x, y, w, l, nx, ny, top, bot):
    """A bank bit: nx by ny unit MIMs w x l on one met3 bottom plate, each unit's met4 top plate
    joined across the gap to the unit beside it (the column's spine lies over the inner units). Each
    unit is the same shape, so the bits' ratios hold with the plates' perimeter and fringe (one
    plate of 2^k units' area has less of both). Returns the grid's outer box."""
    W, L = span(nx, w), span(ny, l)
    d.box("m3", x - 0.2, y - 0.2, x + W + 0.2, y + L + 0.2, bot)
    for i in range(nx):
        for j in range(ny):
            ux, uy = x + i * (w + UGAP), y + j * (l + UGAP)
            mim(d, ux, uy, w, l, top, bot)
            if i:                        # met4 bridge across the gap to the unit beside it
                d.box("m4", ux - UGAP - 0.195, uy + l / 2 - 1.0, ux + 0.195, uy + l / 2 + 1.0, top)
    return x, y, x + W, y + L


# ---- the block ------------------------------------------------------------------------------------
XD = 17.0          # devices lie within |x| <= XD
SP = (17.6, 0.8)   # spines (vertical met3 0.5 wide, one net each over a span of y) from |x| = 17.6, 0.8 um apart
NSP = 21           # spine places a side (the last ends 1.4 um inside the MIM columns)
XC = 36.0          # inner edge of the tank's MIM columns
WIDE = {"VDD": 2, "VSS": 2, "tail": 2}   # spine places taken by the supply and tail spines


class Block:
    """The cell's rows, bottom up, and the terminals they leave for the spines: a terminal is a
    net, the side whose spine it goes to (L or R), its box and its layer."""

    def __init__(self, d):
        self.d = d
        self.terms = []        # (net, side, box, layer)
        self.y = 0.0           # the next row's base
        self.bridges = []      # (net, y) met4 bridges between the two sides' spines

    def term(self, net, side, box, layer="m2"):
        self.terms.append((net, side, box, layer))

    def row(self, devs):
        """One or two transistors side by side on a tap strip; each a dict of mos()'s arguments,
        its side and, in sides, the side of a net that goes the other way. TP and TN go up to
        met4 at the terminal's outer end; the rest reach their spines in met2."""
        d = self.d
        typ = devs[0]["typ"]
        base = self.y + 1.0            # tap strip below
        ws = [g(len(v["gates"]) * v["l"] + (len(v["gates"]) + 1) * SD) for v in devs]
        if len(devs) == 1:
            xs = [g(-ws[0] / 2)]
        else:
            assert ws[0] + ws[1] + 1.0 <= 2 * XD, ws
            xs = [g(-0.5 - ws[0]), 0.5]
        nets2 = any(len(set(v["gates"])) == 2 for v in devs)
        off = 0.35 if nets2 else 0.25
        y0 = base + off + 1.06         # diffusion bottom: tap 0.41, 0.3, bar 0.35 and its offset
        top = y0
        for v, x in zip(devs, xs):
            m = mos(d, x, y0, v["typ"], v["wf"], v["l"], v["gates"], v["sd"], v["rails"])
            side_of = lambda n: {"TP": "L", "TN": "R"}.get(n) or v.get("sides", {}).get(n, v["side"])
            for rn, r in m["rails"].items():
                self.term(rn, side_of(rn), r)
            for gn, b in m["bars"].items():
                # via1 pad at the bar's end toward the net's side
                bx = (b[0], b[0] + 0.6) if side_of(gn) == "L" else (b[2] - 0.6, b[2])
                cuts(d, "via1", bx[0], b[1], bx[1], b[3], gn)
                r = m["rails"].get(gn)
                if r is not None and len(m["bars"]) == 2:
                    # the bar's own net is the nearest rail: a met2 strap at the device's end
                    d.box("m2", bx[0], min(b[1], r[3]), bx[1], max(b[3], r[1]), gn)
                    continue
                self.term(gn, side_of(gn), (bx[0], b[1], bx[1], b[3]))
            top = max(top, m["top"] + (off + 0.4 if len(m["bars"]) == 2 else 0.2))
        x0, x1 = xs[0] - 0.3, xs[-1] + ws[-1] + 0.3
        tr = tap_row(d, x0, x1, base + 0.41, "p" if typ[0] == "n" else "n")
        sup = "VSS" if typ[0] == "n" else "VDD"
        side = "L" if sup == "VSS" else "R"
        px = (tr[0], tr[0] + 0.6) if side == "L" else (tr[2] - 0.6, tr[2])
        cuts(d, "via1", px[0], tr[1], px[1], tr[3], sup)
        self.term(sup, side, (px[0], tr[1], px[1], tr[3]))
        if typ[0] == "p":
            d.box("nwell", x0 - 0.5, base - 0.3, x1 + 0.5, top + 0.3)
        self.y = top + (1.6 if typ[0] == "p" else 0.8)
        return self.y

    def resrow(self, items):
        """Straight resistors side by side: dict(x, w, total, ends=(bottom net, top net), sides,
        levels). A pad sits low, mid or high on its 2.1 um head, so that pads that cross the
        other resistors' heads on their way to a spine meet no pad of another net."""
        d = self.d
        y0 = self.y + 0.6
        top = y0
        at = {"low": (0.0, 0.5), "mid": (0.8, 1.3), "high": (1.605, 2.105)}
        for c in items:
            n = c.get("n", 1)
            (h0, _), (h1, _) = res_string(d, c["x"], y0, c["w"], [(c["total"], n)], 1.0)
            for h, net, side, lev in zip((h0, h1), c["ends"], c["sides"], c["levels"]):
                yy = (h[1] + at[lev][0], h[1] + at[lev][1])
                cuts(d, "via1", h[0], yy[0], h[2], yy[1], net)
                self.term(net, side, (h[0], yy[0], h[2], yy[1]))
            top = max(top, y0 + g(c["total"] / n) + 4.16 + 0.2)
        # neighbours closer than rpm's 0.84 um spacing share one rpm region
        ex = sorted((c["x"] + c["w"] / 2 + (c.get("n", 1) - 1) * k, c["total"] / c.get("n", 1))
                    for c in items for k in range(c.get("n", 1)))
        for (xa, la), (xb, lb) in zip(ex, ex[1:]):
            if xb - xa - 1.27 < 0.84:
                d.box("rpm", xa, y0 - 0.2, xb, y0 + min(la, lb) + 4.36)
        self.y = top + 1.0
        return self.y

    def stringrow(self, w, parts, nets, sides, levels, xhigh=False, x=None, y=None):
        """One resistor string: nets / sides / levels for its end and tap nodes in order; a pad
        sits at the low or high part of its head so that pads going the same way at one head
        height do not cross."""
        d = self.d
        pitch = 1.0
        nseg = sum(n for t, n in parts)
        wid = (nseg - 1) * pitch + w
        x0 = -wid / 2 if x is None else x
        y0 = self.y + 0.6 if y is None else y
        at = {"low": (0.0, 0.5), "mid": (0.8, 1.3), "high": (1.605, 2.105)}

        def pads(y0):
            nodes = res_string(Dry(), x0, y0, w, parts, pitch, xhigh)
            return [(h[1] + at[lev][0], h[1] + at[lev][1]) for (h, t), lev in zip(nodes, levels)]
        # a string off the device band moves up until its pads' met2 clears the band's terminals
        while any(s_ == side and n != net and b[1] < p[1] + 0.3 and b[3] > p[0] - 0.3
                  for p, net, side in zip(pads(y0), nets, sides) for n, s_, b, lay in self.terms) and x is not None:
            y0 += 0.25
        nodes = res_string(d, x0, y0, w, parts, pitch, xhigh)
        for (h, at_top), net, side, lev in zip(nodes, nets, sides, levels):
            yy = (h[1] + at[lev][0], h[1] + at[lev][1])
            cuts(d, "via1", h[0], yy[0], h[2], yy[1], net)
            self.term(net, side, (h[0], yy[0], h[2], yy[1]))
        top = y0 + max(g(t / n) for t, n in parts) + 4.16 + 0.2
        return top

    def route(self, ytop, ports):
        """Spines: each (net, side) gets a met3 spine at a free place over the span of its
        terminals; each terminal reaches it in its own layer (met2, or met4 for a top plate)."""
        d = self.d
        spans = {}
        for net, side, b, lay in self.terms:
            if net in ("TP", "TN"):
                continue
            lo, hi = spans.get((net, side), (1e9, -1e9))
            spans[(net, side)] = (min(lo, b[1]), max(hi, b[3]))
        for net in ports:
            for side in ("L", "R"):
                if (net, side) in spans:
                    lo, hi = spans[(net, side)]
                    spans[(net, side)] = (lo, ytop)
                    break
            else:
                spans[(net, "L")] = (ytop - 3, ytop)
        # both sides of a net: a met4 bridge at the top of the lower of the two spans (which is
        # first stretched to overlap the other by 2 um if the two do not meet)
        for net in sorted({n for n, s in spans}):
            if (net, "L") in spans and (net, "R") in spans:
                a, b = sorted((spans[(net, "L")], spans[(net, "R")]))
                if a[1] < b[0] + 2.0:
                    key = (net, "L") if spans[(net, "L")] == a else (net, "R")
                    spans[key] = (a[0], b[0] + 2.0)
                yb = min(spans[(net, "L")][1], spans[(net, "R")][1])
                self.bridges.append((net, yb))
        used = {"L": [[] for _ in range(NSP)], "R": [[] for _ in range(NSP)]}
        place = {}
        order = sorted(spans, key=lambda k: -(spans[k][1] - spans[k][0]))
        for key in order:
            net, side = key
            lo, hi = spans[key]
            lo, hi = lo - 0.7, hi + 0.7
            n = WIDE.get(net, 1)
            for p in range(NSP - n + 1):
                if all(all(hi < a or lo > b for a, b in used[side][p + q]) for q in range(n)):
                    for q in range(n):
                        used[side][p + q].append((lo, hi))
                    place[key] = p
                    break
            else:
                raise SystemExit("no spine place for %s %s" % key)
        sx = {}
        for key, p in place.items():
            net, side = key
            n = WIDE.get(net, 1)
            a = SP[0] + p * SP[1]
            b = a + (n - 1) * SP[1] + 0.5
            x0, x1 = (-b, -a) if side == "L" else (a, b)
            sx[key] = (x0, x1)
            lo, hi = spans[key]
            d.box("m3", x0, lo - 0.35, x1, hi + 0.35, net)
        # terminals to their spines
        done = []
        for net, side, b, lay in self.terms:
            if net in ("TP", "TN"):
                # up to met4 at the terminal's outer end, then met4 to the column's spine
                h = max(b[3] - b[1], 0.7)
                yb0 = b[1] if b[3] - b[1] >= 0.7 else g((b[1] + b[3]) / 2 - 0.35)
                xs0 = b[0] if net == "TP" else b[2] - 0.7
                stack(d, lay, "m4", xs0, yb0, xs0 + 0.7, yb0 + h, net)
                xc = -XC - 0.4 if net == "TP" else XC + 0.4
                d.box("m4", min(xs0, xc), yb0, max(xs0 + 0.7, xc), yb0 + h, net)
                continue
            x0, x1 = sx[(net, side)]
            if lay == "m4":
                xa, xb = (x0, b[0]) if side == "L" else (b[2], x1)
                yc = (b[1] + b[3]) / 2
                d.box("m4", xa, yc - 0.5, xb + (0.5 if side == "L" else -0.5), yc + 0.5, net)
                stack(d, "m3", "m4", x0, yc - 0.5, x1, yc + 0.5, net)
                continue
            xa, xb = min(b[0], x0), max(b[2], x1)
            h = b[3] - b[1]
            if h < 0.32:
                yc = (b[1] + b[3]) / 2
                b = (b[0], yc - 0.16, b[2], yc + 0.16)
            d.box("m2", xa, b[1], xb, b[3], net)
            # one via2 field where terminals of a net overlap at its spine (their met2 joins there)
            near = [v for k, v in done if k == (net, side) and v[1] < b[3] + 0.3 and v[3] > b[1] - 0.3]
            if near:
                v = near[0]
                d.box("m2", x0, min(v[1], b[1]), x1, max(v[3], b[3]), net)
            else:
                cuts(d, "via2", x0, b[1], x1, b[3], net)
                done.append(((net, side), b))
        for net, yb in self.bridges:
            l0, l1 = sx[(net, "L")]
            r0, r1 = sx[(net, "R")]
            lo = max(spans[(net, "L")][0], spans[(net, "R")][0])
            y = yb
            while y >= lo - 1e-6:
                clash = [w for w in d.wires if w[0] == "m4" and w[2] != net and w[1][0] < r1 + 0.3 and w[1][2] > l0 - 0.3
                         and w[1][1] < y + 0.2 + 0.3 and w[1][3] > y - 0.6 - 0.3]
                if not clash:
                    break
                y -= 0.5
            else:
                raise SystemExit("no room for the met4 bridge of %s" % net)
            stack(d, "m3", "m4", l0, y - 0.6, l1, y + 0.2, net)
            stack(d, "m3", "m4", r0, y - 0.6, r1, y + 0.2, net)
            d.box("m4", l0, y - 0.6, r1, y + 0.2, net)
        return sx


def stacked_mim(d, blk, side, tside, y, w, l, top, bot, units=None):
    """One MIM (or a bank bit's grid of units = (nx, ny) unit MIMs w x l) at the inner edge XC from
    height y up, moved up until its bottom plate's tab (below the cap) and that tab's met2 clear the
    terminals on side tside; the tab is a terminal of the bottom net. Returns the cap's base height
    and its top plate (the grid's outer box for units)."""
    while any(s == tside and b[1] < y - 0.4 and b[3] > y - 1.5 for n, s, b, lay in blk.terms):
        y += 0.25
    if units:
        x = -XC - span(units[0], w) if side == "L" else XC
        t = mim_units(d, x, y, w, l, units[0], units[1], top, bot)
    else:
        x = -XC - w if side == "L" else XC
        t, b = mim(d, x, y, w, l, top, bot)
    tx = (-XC - 2.4, -XC - 0.2) if side == "L" else (XC + 0.2, XC + 2.4)
    tab = (tx[0], y - 1.3, tx[1], y - 0.2)
    d.box("m3", *tab, bot)
    stack(d, "m2", "m3", tab[0], tab[1], tab[2], tab[1] + 0.7, bot)
    blk.term(bot, tside, (tab[0], tab[1], tab[2], tab[1] + 0.7))
    return y, t


def column(d, blk, side, caps, y0):
    """A tank column: MIMs stacked at the inner edge XC, the tank net's met4 spine over the inner
    4 um of their top plates (every tank MIM has the tank net on top)."""
    tank = "TP" if side == "L" else "TN"
    y = y0
    for w, l, bot, *units in caps:
        y, t = stacked_mim(d, blk, side, "L" if bot == "VSS" else side, y, w, l, tank, bot, units or None)
        y += (t[3] - t[1] if units else l) + 2.9
    ytop = y - 2.9
    xsp = (-XC - 4.0, -XC - 0.195) if side == "L" else (XC + 0.195, XC + 4.0)
    d.box("m4", xsp[0], y0 + 0.195, xsp[1], ytop - 0.195, tank)
    return ytop


def capcol(d, blk, side, caps, y0):
    """Bias MIMs stacked at the inner edge XC above the tank, each top plate to its spine in met4."""
    y = y0
    for w, l, top, bot in caps:
        y, t = stacked_mim(d, blk, side, side, y, w, l, top, bot)
        blk.term(top, side, t, "m4")
        y += l + 2.9
    return y - 2.9


def selfcheck(d):
    """Boxes of different nets on met2 - met4 that touch or come closer than the layer's spacing:
    a short or a rule break that LVS or DRC would find later, named here by its nets."""
    space = {"m2": 0.14, "m3": 0.3, "m4": 0.3}
    bad = []
    for lay, sp in space.items():
        bs = sorted((b, n) for l, b, n in d.wires if l == lay)
        for i, (a, na) in enumerate(bs):
            for b, nb in bs[i + 1:]:
                if b[0] > a[2] + sp:
                    break
                e = sp - 1e-6
                if na != nb and b[1] < a[3] + e and a[1] < b[3] + e and b[0] < a[2] + e:
                    bad.append((lay, na, a, nb, b))
    for item in bad[:30]:
        print("selfcheck:", *item)
    return len(bad)


def finger(pattern, n):
    return (pattern * (n // len(pattern) + 1))[:n]


def build(path):
    d = Draw("vco")
    blk = Block(d)
    A, B = "TN", "TP"      # gate nets of the pair's halves A (drain TP) and B (drain TN)
    # --- tank columns: the large MIMs nearest the pair, the bank's above
    capsP = [(15.8, 15.8, "VSS"), (22.5, 22.5, "g1p"), (22.5, 22.5, "g3p"), (6.7, 6.7, "g2p"),
             (U, U, "a3", 2, 4), (U, U, "a2", 2, 2), (U, U, "a1", 2, 1), (U, U, "a0", 1, 1)]
    capsN = [(w, l, n.replace("p", "n").replace("a", "c") if n != "VSS" else n, *u) for w, l, n, *u in capsP]
    # --- channel rows, bottom up
    blk.y = 0.0
    # cross-coupled nfets: A halves gate TN / drain TP, interdigitated in pairs of fingers
    g_n = finger(["TN", "TN", "TP", "TP"], 32)
    sd_n = ["VSS" if k % 2 == 0 else ("TP" if (k // 2) % 2 == 0 else "TN") for k in range(33)]
    S = {3: "L", 1: "R", 2: "L", 0: "R"}   # the side of each bit's nets Bk, gk, bkb
    blk.row([dict(typ="nlvt", wf=5, l=0.15, gates=g_n, sd=sd_n, rails=["TN", "VSS", "TP"], side="L")])
    for first in ("TN", "TP"):   # the pfet pair in two rows, the second mirrored: common centroid
        other = "TP" if first == "TN" else "TN"
        gp = finger([first, first, other, other], 40)
        dp = {"TN": "TP", "TP": "TN"}   # gate TN -> drain TP
        sdp = ["tail" if k % 2 == 0 else dp[gp[k - 1]] for k in range(41)]
        blk.row([dict(typ="plvt", wf=5, l=0.35, gates=gp, sd=sdp, rails=[first, "tail", other], side="L")])
    # varactor slices beside their coupling MIMs: gates from the MIMs, sources and drains at their level
    for lev, typ, wf, nf, tag in (("vs1x", "nlvt", 4.16, 7, "1"), ("vs3x", "n", 3.27, 7, "3"), ("VS2", "n", 1.75, 1, "2")):
        blk.row([dict(typ=typ, wf=wf, l=1, gates=["g%sp" % tag] * nf, sd=[lev] * (nf + 1), rails=[lev], side="L"),
                 dict(typ=typ, wf=wf, l=1, gates=["g%sn" % tag] * nf, sd=[lev] * (nf + 1), rails=[lev], side="R", sides={lev: "L"})])
    # R_b: VT to each slice's gate
    blk.resrow([dict(x=-4.19, w=0.69, total=3.8, ends=("g1p", "VT"), sides=("L", "L"), levels=("low", "low")),
                dict(x=-2.19, w=0.69, total=3.8, ends=("g3p", "VT"), sides=("L", "L"), levels=("high", "low")),
                dict(x=1.5, w=0.69, total=3.8, ends=("g3n", "VT"), sides=("R", "L"), levels=("high", "low")),
                dict(x=3.5, w=0.69, total=3.8, ends=("g1n", "VT"), sides=("R", "L"), levels=("low", "low"))])
    blk.resrow([dict(x=-2.35, w=0.35, total=26, n=2, ends=("g2p", "VT"), sides=("L", "L"), levels=("low", "high")),
                dict(x=1.0, w=0.35, total=26, n=2, ends=("g2n", "VT"), sides=("R", "L"), levels=("low", "high"))])
    # the bank: switches and their inner nodes' bias resistors, beside the bank's MIMs
    for pair in ((3, 2), (1, 0)):
        for k in pair:
            nf = 4 << k
            a, c = "a%d" % k, "c%d" % k
            blk.row([dict(typ="n", wf=4, l=0.15, gates=["B%d" % k] * nf, sd=[a if i % 2 == 0 else c for i in range(nf + 1)],
                          rails=[a, c], side="L", sides={c: "R", "B%d" % k: S[k]})])
        o, n = pair                        # outer and inner resistor of each side
        sb = S[o]
        blk.resrow([dict(x=-4.35, w=0.35, total=20, ends=("a%d" % o, "b%db" % o), sides=("L", sb), levels=("low", "low")),
                    dict(x=-2.85, w=0.35, total=20, ends=("a%d" % n, "b%db" % n), sides=("L", sb), levels=("high", "high")),
                    dict(x=2.5, w=0.35, total=20, ends=("c%d" % n, "b%db" % n), sides=("R", sb), levels=("high", "high")),
                    dict(x=4.0, w=0.35, total=20, ends=("c%d" % o, "b%db" % o), sides=("R", sb), levels=("low", "low"))])
    for a, b in ((3, 1), (2, 0)):
        blk.row([dict(typ="n", wf=0.42, l=0.15, gates=["B%d" % k], sd=["b%db" % k, "VSS"], rails=["b%db" % k],
                      side=S[k], sides={"VSS": "L"}) for k in (a, b)])
    for a, b in ((3, 1), (2, 0)):
        blk.row([dict(typ="plvt", wf=0.42, l=0.35, gates=["B%d" % k], sd=["b%db" % k, "vm"], rails=["b%db" % k],
                      side=S[k], sides={"vm": "L"}) for k in (a, b)])
    # the tail: 2 x 37 fingers of 5 / 0.5, the code-scaled segments, their switches, the tail's MIM
    for _ in range(2):
        blk.row([dict(typ="plvt", wf=5, l=0.5, gates=["pf"] * 37, sd=["VDD" if k % 2 == 0 else "tail" for k in range(38)],
                      rails=["VDD", "tail"], side="L", sides={"VDD": "R", "pf": "R"})])
    seg = lambda n, wf, k: dict(typ="plvt", wf=wf, l=0.5, gates=["g%d" % k] * n, side=S[k], sides={"VDD": "R", "tail": "L"},
                                sd=["VDD" if i % 2 == 0 else "tail" for i in range(n + 1)], rails=["VDD", "tail"])
    blk.row([seg(24, 2.5, 3), seg(6, 2.5, 1)])     # 60 and 15 um in 2.5 um fingers: rows of one height
    blk.row([seg(16, 2.5, 2), seg(3, 2.5, 0)])     # 40 and 7.5 um
    # segment switches: Bk high ties gk to pf (xp), low ties it to VDD (xu)
    for a, b in ((3, 1), (2, 0)):
        blk.row([dict(typ="nlvt", wf=1, l=0.15, gates=["B%d" % k], sd=["pf", "g%d" % k], rails=["g%d" % k, "pf"],
                      side=S[k], sides={"pf": "R"}) for k in (a, b)])
    for a, b in ((3, 1), (2, 0)):
        blk.row([dict(typ="p", wf=0.42, l=1.0, gates=["B%d" % k], sd=["g%d" % k, "VDD"], rails=["g%d" % k, "VDD"],
                      side=S[k], sides={"VDD": "R"}) for k in (a, b)])
    # --- bias: V_GS / R reference and the tail's diode, the filter's bypass, the level followers
    one = lambda typ, wf, l, nf, gate, s_, d_, sides, side="L": dict(
        typ=typ, wf=wf, l=l, gates=[gate] * nf, sd=[s_ if i % 2 == 0 else d_ for i in range(nf + 1)],
        rails=[s_, d_] if s_ != d_ else [s_], side=side, sides=sides)
    blk.y += 1.0
    blk.row([one("n", 3, 1, 1, "IB", "VSS", "IB", {})])                                  # xmi
    blk.row([one("n", 2, 1, 1, "IB", "VSS", "pb", {"pb": "R"})])                         # xmm
    blk.row([one("n", 4, 1, 1, "ng", "VSS", "nd", {})])                                  # xmx1
    blk.row([one("n", 4, 0.5, 1, "nd", "ng", "pb", {"pb": "R"})])                        # xmx2
    blk.row([one("nlvt", 2, 0.15, 1, "FAST", "pf", "pb", {"pf": "R", "pb": "R"})])  # xbn: FAST leaves left, away from pf and pb
    blk.row([one("n", 0.42, 0.15, 1, "FAST", "VSS", "fastb", {})])                          # xfn
    blk.row([one("n", 0.42, 1.7, 2, "IB", "VSS", "vs3x", {})])                           # xf3s
    for _ in range(3):
        blk.row([one("n", 0.42, 6.9, 4, "IB", "VSS", "vs1x", {})])                       # xf1s
    blk.row([one("n", 4.5, 1, 4, "vc3", "vs3x", "VDD", {"VDD": "R"})])                   # xf3
    for _ in range(4):
        blk.row([one("nlvt", 4.5, 1, 24, "vc1", "vs1x", "VDD", {"VDD": "R"})])           # xf1
    blk.row([one("plvt", 2.5, 0.5, 1, "pb", "VDD", "pb", {"VDD": "R", "pb": "R"})])     # xmd
    blk.row([one("plvt", 0.63, 0.5, 1, "pb", "VDD", "nd", {"VDD": "R", "pb": "R"})])    # xmc
    blk.row([one("plvt", 1.5, 0.35, 1, "fastb", "pf", "pb", {"pf": "R", "pb": "R"})])    # xbp
    blk.row([one("p", 0.42, 0.15, 1, "FAST", "VDD", "fastb", {"VDD": "R"})])  # xfp
    ctop = max(column(d, blk, "L", capsP, 0.0), column(d, blk, "R", capsN, 0.0))
    # resistor strings above the tank's columns, their pads toward the spines: VC (VSS - vc1 - vc3 - VDD)
    # on the left; VM (VSS - vm - VDD), R_x and R_f on the right
    ys = ctop + 4.0
    t1 = blk.stringrow(0.35, [(100.6, 8), (229.4, 16), (70, 5)], ["VSS", "vc1", "vc3", "VDD"],
                       ["L", "L", "L", "L"], ["low", "high", "mid", "low"], x=-XC - 29.35, y=ys)
    t2 = blk.stringrow(0.35, [(82, 5), (82, 5)], ["VSS", "vm", "VDD"], ["R", "R", "R"], ["low", "low", "high"],
                       xhigh=True, x=XC + 1.0, y=ys)
    t3 = blk.stringrow(0.35, [(65, 5)], ["VSS", "ng"], ["R", "R"], ["low", "high"], x=XC + 12.3, y=ys)
    t4 = blk.stringrow(0.35, [(213, 15)], ["pf", "pb"], ["R", "R"], ["mid", "mid"], x=XC + 18.6, y=ys)
    btop = max(capcol(d, blk, "L", [(15, 15, "tail", "VSS"), (31.47, 31.47, "VS2", "VSS"), (31.62, 31.62, "vc1", "VSS"),
                                    (22.36, 22.36, "vs1x", "VSS"), (22.36, 22.36, "vs3x", "VSS"), (10, 10, "vm", "VSS"),
                                    (31.62, 31.62, "vc3", "VSS")], t1 + 3.0),
               capcol(d, blk, "R", [(44.72, 44.72, "pf", "VDD"), (20, 20, "pb", "VDD")], max(t2, t3, t4) + 3.0))
    ytop = max(blk.y, btop) + 3.0
    ports = ["VDD", "VSS", "VT", "B3", "B2", "B1", "B0", "IB", "VS2", "FAST"]
    sx = blk.route(ytop, ports)
    for p in ports:
        x0, x1 = sx.get((p, "L")) or sx[(p, "R")]
        d.label("m3", p, (x0 + x1) / 2, ytop - 0.5, (x0, ytop - 1.0, x1, ytop))
    for p, x in (("VS1", -10.0), ("VS3", 10.0)):   # ports of the schematic that the core does not use
        r = d.box("m3", x, ytop - 1.0, x + 0.6, ytop, p)
        d.label("m3", p, x + 0.3, ytop - 0.5, r)
    for p, s in (("TP", -1), ("TN", 1)):           # the coil's ports at the tank's lower edge
        x0, x1 = sorted((s * (XC + 0.195), s * (XC + 4.0)))
        r = (x0, 0.195, x1, 1.2)
        d.label("m4", p, (x0 + x1) / 2, 0.7, r)
    bb = d.top.dbbox()
    d.box("prbnd", bb.left - 1.0, bb.bottom - 1.0, bb.right + 1.0, bb.top)
    n = selfcheck(d)
    d.write(path)
    if n:
        raise SystemExit("%d spacing or short findings between nets" % n)
    return blk

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    build(out)
