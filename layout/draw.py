# ==================================================================================================
# draw.py: the drawing primitives of the sapdrive core, on klayout.db
# ==================================================================================================
# A device array is N strips of diffusion under shared vertical poly gates: each crossing is one
# device of the strip's width, so an array of 0.42 um strips is N x M units of the schematic's
# m=N mult=N. Every source/drain column, and every gate (or one poly bar for an island whose gates
# are one net), has its own via1 and metal2 pad, from which a stub reaches the net's metal3 track
# (layout/floorplan.py). Each group of arrays is closed by a tap ring (its guard ring). All sizes
# in um.

import klayout.db as db

# ---- layers (GDS layer, datatype) ----------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20),  "diff":  (65, 20),  "tap":   (65, 44),  "poly":  (66, 20),
    "licon": (66, 44),  "npc":   (95, 20),  "li":    (67, 20),  "mcon":  (67, 44),
    "m1":    (68, 20),  "via1":  (68, 44),  "m2":    (69, 20),  "via2":  (69, 44),
    "m3":    (70, 20),  "via3":  (70, 44),  "m4":    (71, 20),  "nsdm":  (93, 44),
    "psdm":  (94, 20),  "hvi":   (75, 20),  "m3lbl": (70, 5),   "m4lbl": (71, 5),
    "m3pin": (70, 16),  "m4pin": (71, 16),  "capm":  (89, 44),
}

# ---- rules used (5 V devices; the kit's deck and Magic's rules) ----------------------------------
GRID    = 0.005   # manufacturing grid
CON     = 0.17    # licon, mcon
CE      = 0.09    # licon to gate (0.055 rule; 0.09 keeps the stub pads apart at L 0.5)
DENC    = 0.06    # diff around licon, the long way
SGAP    = 0.32    # diffusion strip to strip (0.30)
ENDCAP  = 0.20    # poly past diffusion (0.13)
PCS     = 0.30    # poly contact to diffusion (0.235)
PENC    = 0.08    # poly around its licon
NPCE    = 0.10    # npc around a poly licon
LIE     = 0.09    # li past licon, the long way (li area 0.0561)
M1X     = 0.26    # metal1 pad for mcon and via1
M1Y     = 0.32
V1      = 0.15    # via1
M2W     = 0.14    # metal2 stub
M2PX    = 0.28    # metal2 pad for via2
M2PY    = 0.37
V2      = 0.20    # via2
V3      = 0.20    # via3
M4W     = 0.40    # metal4 column
M4P     = 0.90    # metal4 column pitch
TAPW    = 0.41    # tap strip of a ring
RGAP    = 0.55    # ring tap to device diffusion, gate contact or poly
SDE     = 0.15    # implant around diffusion (0.125)
HVE     = 0.20    # hvi around diffusion or tap (diff/tap.22, 0.18)
NWE     = 0.40    # nwell around p diffusion or n tap (0.33)
CAPE    = 0.20    # metal3 bottom plate around capm (capm.3, 0.14)
CAPG    = 2.00    # capm to capm (0.84); capm to unrelated metal3 (Magic's capm.11, 1.34)
CAPT    = 0.50    # metal4 top plate inside capm
CAPV    = 1.00    # via3 pitch on the top plate (mimcc 0.32, 0.08 apart)


def snap(v):
    return round(v / GRID) * GRID


class Layout:
    """One flat cell; boxes in um."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.idx[layer]).insert(db.DBox(x1, y1, x2, y2))

    def cbox(self, layer, xc, yc, w, h):
        self.box(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)

    def label(self, layer, x, y, text):
        self.top.shapes(self.idx[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def bbox(self):
        return self.top.dbbox()

    def hvi(self):
        """hvi over the whole cell: its outline, grown to HVE around every diffusion and tap."""
        b = self.top.dbbox()
        for k in ("diff", "tap"):
            d = self.top.dbbox(self.idx[k])
            if not d.empty():
                b += d.enlarged(HVE, HVE)
        self.box("hvi", b.left, b.bottom, b.right, b.top)

    def write(self, path):
        self.ly.write(path)


# ---- device arrays -------------------------------------------------------------------------------
class Array:
    """nstrip strips of width w under poly gates of length l, in one or more diffusion islands.

    islands: (cols, gates) or (cols, gates, (j0, n)) each; cols the source/drain net of each
    column (len(gates) + 1), gates each gate's net; finger i lies between column i and column
    i + 1; (j0, n): the island has only strips j0 to j0 + n - 1 of the array (a small replica at
    the array's centre). dummy: the rail that the end dummies are tied to (all terminals, so
    that LVS drops them).
    """

    def __init__(self, kind, w, l, nstrip, islands, tag="", dummy=None):
        for cols, gates, *_ in islands:
            assert len(cols) == len(gates) + 1, tag
        self.kind, self.w, self.l, self.nstrip = kind, w, l, nstrip
        self.parts, self.tag, self.dummy = islands, tag, dummy

    def nets(self):
        out = [self.dummy] if self.dummy else []
        for cols, gates, *_ in self.parts:
            out += cols + gates
        return out

    # x of column i's centre and of gate i's centre, from the array's left diffusion edge
    # x of column i's centre and of gate i's centre, from an island's left diffusion edge
    def col_x(self, i):
        return DENC + CON / 2 + i * (CON + 2 * CE + self.l)

    def gate_x(self, i):
        return self.col_x(i) + CON / 2 + CE + self.l / 2

    def island_w(self, ncols):
        return self.col_x(ncols - 1) + CON / 2 + DENC

    def islands(self):
        """(x offset, cols, gates, strips) of each diffusion island: dummies at both ends."""
        out, x = [], 0.0
        parts = list(self.parts)
        if self.dummy:
            d = self.dummy
            parts = [([d, d], [d])] + parts + [([d, d], [d])]
        for cols, gates, *strips in parts:
            out.append((x, cols, gates, strips[0] if strips else (0, self.nstrip)))
            x += self.island_w(len(cols)) + SGAP
        return out

    def width(self):
        x, cols, _, _ = self.islands()[-1]
        return x + self.island_w(len(cols))

    def strips_h(self):
        return self.nstrip * self.w + (self.nstrip - 1) * SGAP

    def contact_h(self):
        return CON + 2 * PENC + PCS  # poly pad, then its space to diffusion

    def height(self):
        return self.contact_h() + self.strips_h() + ENDCAP

    def draw(self, L, x0, y0, stubs):
        """Draw with the gate-contact zone's bottom at y0; append (net, x, y_pad) to stubs."""
        for dx, cols, gates, strips in self.islands():
            self._island(L, x0 + dx, y0, cols, gates, strips, stubs)
        ys = y0 + self.contact_h()
        L.box("nsdm" if self.kind == "n" else "psdm", x0 - SDE, ys - SDE,
              x0 + self.width() + SDE, ys + self.strips_h() + SDE)

    def _island(self, L, x0, y0, cols, gates, strips, stubs):
        w, l = self.w, self.l
        j0, ns = strips
        ys = y0 + self.contact_h() + j0 * (w + SGAP)     # bottom of the island's first strip
        wid = self.island_w(len(cols))
        top = ys + ns * w + (ns - 1) * SGAP
        n = max(1, int((w - 2 * DENC - CON) / (2 * CON)) + 1)   # licons a column a strip
        span = (n - 1) * 2 * CON
        for j in range(ns):
            yb = ys + j * (w + SGAP)
            L.box("diff", x0, yb, x0 + wid, yb + w)
            for i in range(len(cols)):
                xc = x0 + self.col_x(i)
                for k in range(n):
                    L.cbox("licon", xc, yb + w / 2 - span / 2 + k * 2 * CON, CON, CON)
        # column li from the first strip to the top strip; mcon, metal1 and via1 on the first
        for i, net in enumerate(cols):
            xc = x0 + self.col_x(i)
            ylo = ys + w / 2 - span / 2 - CON / 2 - LIE
            yhi = top - w / 2 + span / 2 + CON / 2 + LIE
            L.box("li", xc - CON / 2, ylo, xc + CON / 2, yhi)
            yp = ys + w / 2
            L.cbox("mcon", xc, yp, CON, CON)
            L.cbox("m1", xc, yp, M1X, M1Y)
            L.cbox("via1", xc, yp, V1, V1)
            L.cbox("m2", xc, yp, M1X, M1Y)
            stubs.append((net, xc, yp))
        # gates: poly from the contact zone to the end cap. An island whose gates are all one net
        # joins them with a poly bar in the contact zone and has one contact and stub; otherwise
        # each gate has its own contact, li, metal1, via1 and stub.
        yc = y0 + PENC + CON / 2                # gate contact centre
        for i, net in enumerate(gates):
            xc = x0 + self.gate_x(i)
            L.box("poly", xc - l / 2, y0, xc + l / 2, top + ENDCAP)
        one = len(set(gates)) == 1 and len(gates) > 1
        if one:
            L.box("poly", x0 + self.gate_x(0) - l / 2, y0, x0 + self.gate_x(len(gates) - 1) + l / 2,
                  y0 + CON + 2 * PENC)
        contacts = [len(gates) // 2] if one else range(len(gates))
        for i in contacts:
            net, xc = gates[i], x0 + self.gate_x(i)
            L.cbox("licon", xc, yc, CON, CON)
            L.cbox("li", xc, yc, CON, CON + 2 * LIE)
            L.cbox("mcon", xc, yc, CON, CON)
            L.cbox("m1", xc, yc, M1X, M1Y)
            L.cbox("via1", xc, yc, V1, V1)
            L.cbox("m2", xc, yc, M1X, M1Y)
            stubs.append((net, xc, yc))
            L.box("npc", xc - CON / 2 - NPCE, yc - CON / 2 - NPCE, xc + CON / 2 + NPCE, yc + CON / 2 + NPCE)
        if not one:
            L.box("npc", x0 + self.gate_x(0) - CON / 2 - NPCE, yc - CON / 2 - NPCE,
                  x0 + self.gate_x(len(gates) - 1) + CON / 2 + NPCE, yc + CON / 2 + NPCE)


# ---- a stub from a device's metal2 pad to its net's metal3 track -----------------------------------
def stub(L, x, y, yt):
    """Metal2 from the pad at (x, y) to the track at yt, a pad and a via2 there; a short stub is
    one pad wide from pad to track (no notch between the two pads)."""
    w = M2PX if abs(yt - y) < 1.0 else M2W
    L.box("m2", x - w / 2, min(y, yt), x + w / 2, max(y, yt))
    L.cbox("m2", x, yt, M2PX, M2PY)
    L.cbox("via2", x, yt, V2, V2)


# ---- rows, rings and channels --------------------------------------------------------------------
class Group:
    """Arrays side by side in one tap ring (their guard ring): kind 'n' is a ptap ring on
    ring_net (vss), kind 'p' an ntap ring in an nwell on ring_net."""

    def __init__(self, kind, arrays, ring_net, name="", gap=0.7):
        self.kind, self.arrays, self.ring_net, self.name, self.gap = kind, arrays, ring_net, name, gap

    def inner_w(self):
        return sum(a.width() for a in self.arrays) + self.gap * (len(self.arrays) - 1)

    def inner_h(self):
        return max(a.height() for a in self.arrays)

    def margin(self):
        return NWE if self.kind == "p" else 0.0


def draw_ring(L, kind, x1, y1, x2, y2):
    """A closed tap ring, outer box (x1, y1, x2, y2), TAPW wide, with li and metal1 frames."""
    t = TAPW
    sides = [(x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)]
    for b in sides:
        L.box("tap", *b)
    imp = "psdm" if kind == "n" else "nsdm"
    L.box(imp, x1 - SDE, y1 - SDE, x2 + SDE, y1 + t + SDE)
    L.box(imp, x1 - SDE, y2 - t - SDE, x2 + SDE, y2 + SDE)
    L.box(imp, x1 - SDE, y1 - SDE, x1 + t + SDE, y2 + SDE)
    L.box(imp, x2 - t - SDE, y1 - SDE, x2 + SDE, y2 + SDE)
    c = t / 2
    for (a1, a2, fixed, horiz) in [(x1, x2, y1 + c, True), (x1, x2, y2 - c, True),
                                   (y1 + t, y2 - t, x1 + c, False), (y1 + t, y2 - t, x2 - c, False)]:
        lo, hi = (a1 + t, a2 - t) if horiz else (a1, a2)
        n = int((hi - lo - 0.2 - CON) / 0.38) + 1
        span = (n - 1) * 0.38
        s0 = (lo + hi) / 2 - span / 2
        for k in range(n):
            s = s0 + k * 0.38
            if horiz:
                L.cbox("licon", s, fixed, CON, CON)
                L.cbox("mcon", s, fixed, CON, CON)
            else:
                L.cbox("licon", fixed, s, CON, CON)
                L.cbox("mcon", fixed, s, CON, CON)
    for lay, w in (("li", CON), ("m1", 0.33)):
        L.box(lay, x1 + c - w / 2, y1 + c - w / 2, x2 - c + w / 2, y1 + c + w / 2)
        L.box(lay, x1 + c - w / 2, y2 - c - w / 2, x2 - c + w / 2, y2 - c + w / 2)
        L.box(lay, x1 + c - w / 2, y1 + c - w / 2, x1 + c + w / 2, y2 - c + w / 2)
        L.box(lay, x2 - c - w / 2, y1 + c - w / 2, x2 - c + w / 2, y2 - c + w / 2)
