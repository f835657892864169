# ==================================================================================================
# draw.py: the drawing primitives of the sapdrive core, on klayout.db
# ==================================================================================================
# A device array is N strips of diffusion under shared vertical poly gates: each crossing is one
# device of the strip's width, so an array of 0.42 um strips is N x M units of the schematic's
# m=N mult=N. Every source/drain column, and every gate (or one poly bar for an island whose gates
# are one net), has its own metal2 stub down to the channel under its row, where each net has one
# metal3 track; a metal4 column near the mean of a net's stubs joins its tracks in several
# channels. Each group of arrays is closed by a tap ring (its guard ring). All sizes in um.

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
M3W     = 0.34    # metal3 track
M3P     = 0.66    # metal3 track pitch
M4W     = 0.40    # metal4 column
M4P     = 0.90    # metal4 column pitch
TAPW    = 0.41    # tap strip of a ring
RGAP    = 0.55    # ring tap to device diffusion, gate contact or poly
SDE     = 0.15    # implant around diffusion (0.125)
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


# ---- rows, rings and channels --------------------------------------------------------------------
class Group:
    """Arrays side by side in one tap ring (their guard ring): kind 'n' is a ptap ring on
    ring_net (vss), kind 'p' an ntap ring in an nwell on ring_net."""

    def __init__(self, kind, arrays, ring_net, name="", gap=1.0):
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


# ---- the whole floorplan -------------------------------------------------------------------------
CH_GAP  = 0.35    # channel's outer track edge to a ring
NW_GAP  = 2.10    # nwell to nwell (2.0)


def build(name, rows, ports, path, caps=(), hvi=True):
    """rows bottom to top, each a list of Groups over one channel; ports labelled on metal4.
    caps: MIM capacitors (tag, c0, c1, w, l) in a row of their own at the top, over a channel of
    their nets: c0 the top plate (capm, via3, metal4), c1 the metal3 bottom plate.

    Returns the Layout and a list of (group, array, x, y, w, h) for the floorplan notes."""
    L = Layout(name)
    rowinfo = []
    for row in rows:
        nets = []
        for g in row:
            for a in g.arrays:
                for n in a.nets():
                    if n not in nets:
                        nets.append(n)
            if g.ring_net not in nets:
                nets.append(g.ring_net)
        rowinfo.append(nets)
    capnets = []
    for _, c0, c1, _, _ in caps:
        capnets += [n for n in (c0, c1) if n not in capnets]
    count = {}
    for nets in rowinfo + ([capnets] if caps else []):
        for n in nets:
            count[n] = count.get(n, 0) + 1
    for p in ports:
        if p not in count:
            raise SystemExit(f"port {p} is on no device")
    spined = [n for n in sorted(count) if count[n] > 1 or n in ports]
    xstart = 0.5
    tracks = {}
    report = []
    y = 0.0
    wells_prev = []                     # (x1, x2, top, net) of the row below's nwells
    for row, nets in zip(rows, rowinfo):
        order = sorted(nets, key=lambda n: (n not in spined, n))
        ych1 = y + 2 * CH_GAP + (len(order) - 1) * M3P + M3W
        yr0 = ych1 + max(g.margin() for g in row)
        # keep nwells of this row 2 um from those of the row below
        if wells_prev and any(g.kind == "p" for g in row):
            need = max(top for (_, _, top, _) in wells_prev) + NW_GAP + NWE
            if yr0 < need:
                yr0 = need
        shift = (yr0 - max(g.margin() for g in row) - ych1) / 2
        ty = {n: y + shift + CH_GAP + M3W / 2 + i * M3P for i, n in enumerate(order)}
        stubs = []
        x = xstart
        hrow = max(g.inner_h() for g in row)
        wells = []
        prev = None
        for g in row:
            bridge = False
            if prev is not None:
                gap = 1.0 + prev.margin() + g.margin()
                if prev.kind == "p" and g.kind == "p":
                    if prev.ring_net != g.ring_net:
                        gap = max(gap, NW_GAP + 2 * NWE)
                    else:
                        bridge = True           # one well under both rings
                if bridge:
                    L.box("nwell", x, yr0 - NWE, x + gap, yr0 + 2 * (TAPW + RGAP) + hrow + NWE)
                x += gap
            x1 = x
            xa = x1 + TAPW + RGAP
            ya = yr0 + TAPW + RGAP
            for a in g.arrays:
                a.draw(L, xa, ya, stubs)
                report.append((g.name, a.tag, round(xa, 2), round(ya, 2), round(a.width(), 2), round(a.height(), 2)))
                xa += a.width() + g.gap
            x2 = x1 + 2 * (TAPW + RGAP) + g.inner_w()
            yr1 = yr0 + 2 * (TAPW + RGAP) + hrow
            draw_ring(L, g.kind, x1, yr0, x2, yr1)
            rx, ry = x1 + TAPW / 2, yr0 + TAPW / 2
            L.cbox("via1", rx, ry, V1, V1)
            L.cbox("m2", rx, ry, M1X, M1Y)
            stubs.append((g.ring_net, rx, ry))
            if g.kind == "p":
                L.box("nwell", x1 - NWE, yr0 - NWE, x2 + NWE, yr1 + NWE)
                wells.append((x1 - NWE, x2 + NWE, yr1 + NWE, g.ring_net))
            x = x2
            prev = g
        for net, sx, sy in stubs:
            yt = ty[net]
            L.box("m2", sx - M2W / 2, yt, sx + M2W / 2, sy)
            L.cbox("m2", sx, yt, M2PX, M2PY)
            L.cbox("via2", sx, yt, V2, V2)
            tracks.setdefault(net, []).append((yt, sx))
        y = yr0 + 2 * (TAPW + RGAP) + hrow + max(g.margin() for g in row)
        wells_prev = wells
    # the capacitors' channel over the top row: one metal3 track a net
    capty = {n: y + CH_GAP + M3W / 2 + i * M3P for i, n in enumerate(sorted(capnets))}
    # metal4 columns over the rows, each in the free slot nearest its net's mean stub x
    spx, used = {}, set()
    for net in sorted(spined, key=lambda n: sum(p[1] for p in tracks[n]) / len(tracks[n])):
        want = sum(p[1] for p in tracks[net]) / len(tracks[net])
        k = max(0, int(round((want - 1.0) / M4P)))
        step = 0
        while True:
            cands = [k + step, k - step]
            free = [c for c in cands if c >= 0 and c not in used]
            if free:
                k = free[0]
                break
            step += 1
        used.add(k)
        spx[net] = 1.0 + k * M4P + M4W / 2
    # capacitors: each plate joined by a metal4 stub up from its net's track, placed clear of
    # the metal4 columns that end in the capacitors' channel
    cols_up = [(spx[n], capty[n]) for n in capnets]
    capstubs = []
    if caps:
        yc0 = max(capty.values()) + M3W / 2 + CAPG          # capm bottom
        xc = xstart + CAPE

        def clear(x, y0):
            return all(abs(x - cx) >= M4W + 0.35 for cx, cy in cols_up if cy > y0 - 1.0)

        def place(lo, hi, y0):
            x = lo
            while x <= hi:
                if clear(x, y0) and all(abs(x - sx) >= M4W + 0.35 for _, sx, _, _ in capstubs):
                    return x
                x += 0.05
            raise SystemExit("no clear place for a capacitor's stub")

        for tag, c0, c1, w, l in caps:
            x1, y1, x2, y2 = xc, yc0, xc + w, yc0 + l
            L.box("capm", x1, y1, x2, y2)
            L.box("m3", x1 - CAPE, y1 - CAPE, x2 + CAPE, y2 + CAPE)
            # top plate: metal4 over capm, via3 on a grid inside it
            L.box("m4", x1 + CAPT, y1 + CAPT, x2 - CAPT, y2 - CAPT)
            nx, ny = int((w - 2 * CAPT - 0.5) / CAPV) + 1, int((l - 2 * CAPT - 0.5) / CAPV) + 1
            for i in range(nx):
                for j in range(ny):
                    L.cbox("via3", (x1 + x2) / 2 + (i - (nx - 1) / 2) * CAPV,
                           (y1 + y2) / 2 + (j - (ny - 1) / 2) * CAPV, V3, V3)
            # bottom plate: a metal3 tab below capm with a via3 for the stub of c1
            sx1 = place(x1 + 0.3, x2 - 0.3, capty[c1])
            capstubs.append((c1, sx1, capty[c1], y1 - 1.0))
            L.box("m3", sx1 - 0.3, y1 - 1.3, sx1 + 0.3, y1)
            L.cbox("via3", sx1, y1 - 1.0, V3, V3)
            sx0 = place(x1 + CAPT + M4W / 2, x2 - CAPT - M4W / 2, capty[c0])
            capstubs.append((c0, sx0, capty[c0], y1 + CAPT + 0.5))
            xc = x2 + 2 * CAPE + CAPG
        for net, sx, yt, ytop in capstubs:
            L.box("m4", sx - M4W / 2, yt - 0.3, sx + M4W / 2, ytop + 0.3)
            L.cbox("via3", sx, yt, V3, V3)
            tracks.setdefault(net, []).append((yt, sx))
        for net in capnets:
            tracks[net].append((capty[net], spx[net]))
    spans = {}
    for net, pts in tracks.items():
        for yt in sorted(set(p[0] for p in pts)):
            xs = [p[1] for p in pts if p[0] == yt]
            lo, hi = min(xs), max(xs)
            if net in spx:
                lo, hi = min(lo, spx[net]), max(hi, spx[net])
                L.cbox("via3", spx[net], yt, V3, V3)
                spans.setdefault(net, []).append(yt)
            if hi - lo < 0.4:                   # metal3 area 0.24 um2
                lo, hi = (lo + hi) / 2 - 0.2, (lo + hi) / 2 + 0.2
            L.box("m3", lo - 0.3, yt - M3W / 2, hi + 0.3, yt + M3W / 2)
    for net, ys in spans.items():
        L.box("m4", spx[net] - M4W / 2, min(ys) - 0.3, spx[net] + M4W / 2, max(ys) + 0.3)
    for p in ports:
        yp = spans[p][0]
        L.label("m4lbl", spx[p], yp, p)
        L.box("m4pin", spx[p] - M4W / 2, yp - 0.1, spx[p] + M4W / 2, yp + 0.1)
    if hvi:
        b = L.bbox()
        L.box("hvi", b.left - 0.5, b.bottom - 0.5, b.right + 0.5, b.top + 0.5)
    L.write(path)
    return L, report
