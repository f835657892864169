# ==================================================================================================
# floorplan.py: rows back to back, each routed over itself, for the sapdrive core (issue 14)
# ==================================================================================================
# Rows from the bottom, each a line of groups in tap rings sized to the groups. Rows of one kind and
# ring net may share one ring (a stack: arrays of two rows 0.35 um apart); rings of neighbouring
# rows are 0.7 um (ptap to ptap), 0.9 um (ptap to nwell) or 0.8 um (nwells of one net, merged)
# apart. A row's nets have metal3 tracks over the row itself (metal1 and metal2 only below), packed
# left-edge where their spans do not overlap; each source/drain column and gate reaches its track
# by a metal2 stub over its own column. A net in more than one row, or a port, has a metal4 column
# over its rows in the free slot nearest the mean of its stubs; slots are shared by columns whose
# rows do not overlap; a port's column runs down to the bottom edge, where it is labelled. Supply
# and pin nets (wide) have columns two slots wide, and tracks two slots high in the rows of the
# output devices. The MIM capacitors stand right of the top rows, joined by metal4 stubs to their
# nets' tracks in the row below them. Drawing primitives and rules: layout/draw.py. All sizes in um.

import os

import klayout.db as db

from draw import (CAPE, CAPT, CAPV, LAYERS, M4P, M4W, M1X, M1Y, NWE, TAPW, V1, V3, Layout,
                  draw_ring, stub)

# ---- rules of the floorplan ----------------------------------------------------------------------
M3W      = 0.33    # metal3 track (via2 0.20 + 2 x 0.065)
WIDE_K   = 2       # metal4 slots of a wide net's column (1.3 um, 8.8 mA; six via3 a crossing)
M3P      = 0.63    # metal3 track pitch (0.33 + 0.30)
RGAP     = 0.40    # ring tap to device diffusion, gate contact or poly
NW_GAP   = 2.10    # nwell to nwell of another net (2.0)
NP_GAP   = 0.50    # ptap ring to the nwell of a p group (tap to nwell, with margin)
NN_GAP   = 0.70    # ptap ring to ptap ring (psdm 0.38 apart)
M3_SEP   = 0.30    # metal3 to metal3
JOIN_GAP = 0.35    # array to array of two rows in one ring (poly to poly 0.21)
CAP_M3   = 1.40    # capm to metal3 of another net (Magic's capm.11, 1.34)
CAP_GAP  = 1.70    # capm to capm: bottom plates 1.2 apart (capm.2b)


# ---- a cell of the layout, drawn in its own coordinates ------------------------------------------
class Cell(Layout):
    """One cell of a shared db.Layout, drawn as draw.Layout draws (boxes in um)."""

    def __init__(self, ly, name, idx):
        self.ly, self.top, self.idx = ly, ly.create_cell(name), idx


class Cap:
    """A MIM capacitor: top plate c0 (capm, via3, metal4), metal3 bottom plate c1; w x l; both
    plates joined to their nets' tracks in row `row`, over which the capacitor sits; col: its
    column right of the rows (0 the nearer)."""

    def __init__(self, tag, c0, c1, w, l, row, col=0):
        self.tag, self.c0, self.c1, self.w, self.l, self.row, self.col = tag, c0, c1, w, l, row, col


# ---- groups and rows -----------------------------------------------------------------------------
def group_size(g):
    return 2 * (TAPW + RGAP) + g.inner_w(), 2 * (TAPW + RGAP) + g.inner_h()


def draw_row(C, row, ring=True):
    """Draw one row's groups in cell C with their rings' bottom at y 0.
    Returns stubs [(net, x, y)], ends [(kind, net, x1, x2, top)] and the row's width. ring False: the row shares a ring drawn over its stack (its bottom
    row keeps the ring's stub, at the same place)."""
    stubs, ends = [], []
    x, prev = 0.0, None
    for g in row:
        gw, gh = group_size(g)
        if prev is not None:
            gap = 1.0 + prev.margin() + g.margin()
            if prev.kind == "p" and g.kind == "p":
                if prev.ring_net != g.ring_net:
                    gap = max(gap, NW_GAP + 2 * NWE)
                else:
                    ph = group_size(prev)[1]
                    C.box("nwell", x, -NWE, x + gap, min(ph, gh) + NWE)     # one well under both
            x += gap
        xa, ya = x + TAPW + RGAP, TAPW + RGAP
        for a in g.arrays:
            a.draw(C, xa, ya, stubs)
            xa += a.width() + g.gap
        if ring:
            draw_ring(C, g.kind, x, 0.0, x + gw, gh)
        rx, ry = x + TAPW / 2, TAPW / 2
        C.cbox("via1", rx, ry, V1, V1)
        C.cbox("m2", rx, ry, M1X, M1Y)
        stubs.append((g.ring_net, rx, ry))
        if g.kind == "p":
            C.box("nwell", x - NWE, -NWE, x + gw + NWE, gh + NWE)
        ends.append((g.kind, g.ring_net, x, x + gw, gh))
        x += gw
        prev = g
    return stubs, ends, x


def back_gap(lower, upper):
    """Ring-to-ring gap between two rows that meet back to back (ends of each, local tops)."""
    need = NN_GAP
    for k1, n1, a1, b1, _ in lower:
        for k2, n2, a2, b2, _ in upper:
            if b1 + NW_GAP + 2 * NWE < a2 or b2 + NW_GAP + 2 * NWE < a1:
                continue
            if k1 == "p" and k2 == "p":
                need = max(need, 2 * NWE if n1 == n2 else NW_GAP + 2 * NWE)
            elif k1 != k2:
                need = max(need, NP_GAP + NWE)
    return need


# ---- tracks ----------------------------------------------------------------------------------------
def pack_tracks(spans, wide=()):
    """Left-edge packing: spans net -> (lo, hi) of its metal3. Wide nets first, two tracks each,
    then the others. Returns net -> its (lowest) track index, 0 the lowest."""
    track, t = {}, 0
    for n in sorted(n for n in spans if n in wide):
        track[n], t = t, t + 2
    left = sorted((n for n in spans if n not in wide), key=lambda n: (spans[n][0], n))
    while any(n not in track for n in left):
        edge = None
        for n in left:
            if n in track:
                continue
            lo, hi = spans[n]
            if edge is None or lo > edge + M3_SEP:
                track[n], edge = t, hi
        t += 1
    return track


# ---- the whole floorplan -------------------------------------------------------------------------
def build(name, rows, ports, path, caps=(), wide=(), wide_rows=(), joins=(), hvi=True):
    """rows bottom to top, each a list of Groups, each row routed over itself; caps: Caps
    stacked in a column right of the rows, each joined to its nets' tracks in the row its
    .row names; wide: nets whose columns, and tracks in wide_rows (the rows of the output
    devices), take two slots (supply and pin current); joins: rows that share the ring of the
    row below (one group each, of one kind and ring net): a stack in one tap ring.
    Returns the top cell's bounding box (um) and a list of notes."""
    ly = db.Layout()
    ly.dbu = 0.001
    idx = {k: ly.layer(*v) for k, v in LAYERS.items()}
    top = Cell(ly, name, idx)
    nrows = len(rows)
    # ---- rows drawn in their own cells -----------------------------------------------------------
    stacks, cur = [], [0]
    for i in range(1, nrows):
        if i in joins:
            cur.append(i)
        else:
            stacks.append(cur)
            cur = [i]
    stacks.append(cur)
    cells, info = [], []
    for i, row in enumerate(rows):
        C = Cell(ly, "%s_row%d" % (name, i), idx)
        stacked = i in joins or i + 1 in joins
        if stacked:
            assert len(row) == 1, "a row in a stack has one group"
        stubs, ends, width = draw_row(C, row, ring=not stacked)
        cells.append(C)
        info.append(dict(stubs=stubs, ends=ends, w=width, h=max(e[4] for e in ends),
                         m=max(g.margin() for g in row)))
    for st in stacks:                                 # a stack's rows end where its ring ends
        if len(st) > 1:
            g0 = rows[st[0]][0]
            assert all(rows[i][0].kind == g0.kind and rows[i][0].ring_net == g0.ring_net for i in st)
            w = max(info[i]["w"] for i in st)
            for i in st:
                info[i]["w"] = w
                info[i]["ends"] = [(g0.kind, g0.ring_net, 0.0, w, info[i]["h"])]
    # capacitors right of the rows beside them: capm's left edge of each column (local x)
    cols = sorted(set(c.col for c in caps))
    xcol = {}
    for k in cols:
        mine = [c for c in caps if c.col == k]
        x = max(info[i]["w"] for i in range(min(c.row for c in mine) + 1, nrows)) + CAP_M3 + CAPE + 0.6
        if k - 1 in xcol:
            x = max(x, xcol[k - 1] + max(c.w for c in caps if c.col == k - 1) + CAP_GAP)
        xcol[k] = x
    xcap = min(xcol.values()) if caps else max(r["w"] for r in info)
    # ---- pins of each row: its stubs, and the capacitors' stubs joined in it ----------------------
    pins = [[(net, sx) for net, sx, _ in r["stubs"]] for r in info]
    for c in caps:                                   # bottom plate's stub, top plate's stub
        x = xcol[c.col]
        pins[c.row] += [(c.c1, x + 0.3), (c.c0, x + c.w / 2)]
    rownets = [set(n for n, _ in p) for p in pins]
    count = {}
    for nets in rownets:
        for n in nets:
            count[n] = count.get(n, 0) + 1
    for p in ports:
        if p not in count:
            raise SystemExit(f"port {p} is on no device")
    spined = sorted(n for n in count if count[n] > 1 or n in ports)
    # ---- metal4 columns: a slot each, shared where the rows spanned do not overlap ---------------
    xs = {}
    for p in pins:
        for net, sx in p:
            xs.setdefault(net, []).append(sx)
    # a port's column runs down to the core's bottom edge, where the level above meets it
    span = {n: (0 if n in ports else min(i for i in range(nrows) if n in rownets[i]),
                max(i for i in range(nrows) if n in rownets[i])) for n in spined}

    def m4w(net):
        return (WIDE_K - 1) * M4P + M4W if net in wide else M4W

    slots, spx = {}, {}
    xmax = xcap - CAP_M3 - CAPE - M4W                 # columns reaching the capacitors' rows
    caprow = min([c.row for c in caps] + [nrows])    # stay left of them
    for net in sorted(spined, key=lambda n: (-(span[n][1] - span[n][0]), n)):
        want = sum(xs[net]) / len(xs[net])
        lo, hi = span[net]
        k0 = max(0, int(round((min(want, xmax if hi >= caprow else want) - 0.5) / M4P)))
        ok = None
        nk = WIDE_K if net in wide else 1            # slots taken
        for step in range(400):
            for k in (k0 + step, k0 - step):
                x = 0.5 + (k + nk - 1) * M4P + M4W / 2
                if k < 0 or (x > xmax and hi >= caprow) or any(
                        not (h < lo or l > hi) for j in range(k, k + nk) for l, h in slots.get(j, [])):
                    continue
                ok = k
                break
            if ok is not None:
                break
        if ok is None:
            raise SystemExit("no metal4 slot for " + net)
        for j in range(ok, ok + nk):
            slots.setdefault(j, []).append((lo, hi))
        spx[net] = 0.5 + ok * M4P + (nk - 1) * M4P / 2 + M4W / 2
    # ---- tracks of each row: left-edge packing over the row ---------------------------------------
    tracks = []
    for i in range(nrows):
        pts = {}
        for net, sx in pins[i]:
            pts.setdefault(net, []).append(sx)
        spans = {}
        for net, p in pts.items():
            if net not in spx and len(p) < 2 and net not in ports:
                continue                             # a lone stub: nothing to join
            lo, hi = min(p) - 0.3, max(p) + 0.3      # metal3 0.3 past a via2
            if net in spx:                           # and 0.1 past the column's via3s
                e = m4w(net) / 2 + 0.1
                lo, hi = min(lo, spx[net] - e), max(hi, spx[net] + e)
            if hi - lo < 1.0:                        # metal3 area 0.24 um2
                lo, hi = (lo + hi) / 2 - 0.5, (lo + hi) / 2 + 0.5
            spans[net] = (lo, hi)
        tracks.append((spans, pack_tracks(spans, wide if i in wide_rows else ())))

    def wide_at(net, i):
        return net in wide and i in wide_rows

    def ntracks(i):
        t = tracks[i][1]
        return max(t[n] + (2 if wide_at(n, i) else 1) for n in t) if t else 0

    # ---- heights, bottom to top: a row's band holds its ring and its tracks ----------------------
    yrow, ybase, band = [], [], []
    for i, r in enumerate(info):
        need = ntracks(i) * M3P + 0.2                # its tracks, from the band's bottom
        if i == 0:
            y0 = r["m"]
        elif i in joins:                              # the arrays JOIN_GAP over those below
            prev = info[i - 1]
            y0 = max(yrow[i - 1] + prev["h"] - 2 * (TAPW + RGAP) + JOIN_GAP,
                     yrow[i - 1] + ntracks(i - 1) * M3P)
        else:
            prev = info[i - 1]
            gap = back_gap(prev["ends"], r["ends"])
            y0 = max(yrow[i - 1] + prev["h"] + gap, ybase[i - 1] + band[i - 1] + r["m"],
                     yrow[i - 1] + ntracks(i - 1) * M3P)
        yrow.append(y0)
        ybase.append(y0 - r["m"])
        band.append(max(r["h"] + r["m"], need))
    # ---- place the rows ----------------------------------------------------------------------------
    for i, r in enumerate(info):
        top.top.insert(db.DCellInstArray(cells[i].top.cell_index(), db.DCplxTrans(db.DVector(0.5, yrow[i]))))
    # the ring of each stack
    for st in stacks:
        if len(st) > 1:
            g0 = rows[st[0]][0]
            x2 = info[st[0]]["w"] + 0.5
            y1, y2 = yrow[st[0]], yrow[st[-1]] + info[st[-1]]["h"]
            draw_ring(top, g0.kind, 0.5, y1, x2, y2)
            if g0.kind == "p":
                top.box("nwell", 0.5 - NWE, y1 - NWE, x2 + NWE, y2 + NWE)
    # nwells of one net in rows that meet: one well across the gap
    for i in range(1, nrows):
        for k1, n1, a1, b1, h1 in info[i - 1]["ends"]:
            for k2, n2, a2, b2, h2 in info[i]["ends"]:
                x1, x2 = max(a1, a2) - NWE, min(b1, b2) + NWE
                if k1 == k2 == "p" and n1 == n2 and x2 > x1:
                    top.box("nwell", x1 + 0.5, yrow[i - 1] + h1, x2 + 0.5, yrow[i])
    # ---- tracks, stubs, via2 -----------------------------------------------------------------------
    ty = []
    for i in range(nrows):
        spans, t = tracks[i]
        y0 = yrow[i] + 0.25                           # the lowest track, over the ring's bottom tap
        ty.append({n: y0 + M3W / 2 + (t[n] + (0.5 if wide_at(n, i) else 0.0)) * M3P for n in t})

    def via3(net, x, y, i):
        if wide_at(net, i):                           # a 2-row array at a wide crossing
            n = int((m4w(net) - 2 * 0.065 + 0.2) / 0.4)  # via3 0.2, 0.2 apart, 0.065 inside
            for dx in [(k - (n - 1) / 2) * 0.4 for k in range(n)]:
                for dy in (-0.2, 0.2):
                    top.cbox("via3", x + dx, y + dy, V3, V3)
        else:
            top.cbox("via3", x, y, V3, V3)

    for i, r in enumerate(info):
        for net, sx, sy in r["stubs"]:
            if net not in ty[i]:
                continue
            stub(top, sx + 0.5, yrow[i] + sy, ty[i][net])
    for i in range(nrows):
        spans, _ = tracks[i]
        for net, yt in ty[i].items():
            lo, hi = spans[net]
            w = M3P + M3W if wide_at(net, i) else M3W
            top.box("m3", lo + 0.5, yt - w / 2, hi + 0.5, yt + w / 2)
            if net in spx:
                via3(net, spx[net] + 0.5, yt, i)
    # ---- metal4 columns --------------------------------------------------------------------------
    def track_ys(net):
        return [ty[i][net] for i in range(nrows) if net in ty[i]]

    for net, x in spx.items():
        ys = track_ys(net)
        e = 0.55 if net in wide else 0.3
        y0 = 0.0 if net in ports else min(ys) - e
        top.box("m4", x + 0.5 - m4w(net) / 2, y0, x + 0.5 + m4w(net) / 2, max(ys) + e)
    for p in ports:                                   # labelled at the bottom edge
        top.label("m4lbl", spx[p] + 0.5, 0.3, p)
        top.box("m4pin", spx[p] + 0.5 - m4w(p) / 2, 0.0, spx[p] + 0.5 + m4w(p) / 2, 0.6)
    # ---- capacitors, stacked up their columns right of the rows ----------------------------------
    placed = []                                       # (x1, x2, y1, y2) of each capm with its plate
    for c in caps:
        x1 = xcol[c.col] + 0.5
        yt1, yt0 = ty[c.row][c.c1], ty[c.row][c.c0]
        # over every track of its row (wide ones are half a pitch higher)
        y1 = max(ty[c.row].values()) + M3P / 2 + CAP_M3 + CAPE
        for px1, px2, py1, py2 in placed:
            if px1 < x1 + c.w and x1 < px2:
                y1 = max(y1, py2 + CAP_GAP)
            # its tracks run right under the capacitors of the nearer columns
            if px1 < x1 and not (min(yt1, yt0) > py2 + CAP_M3 or max(yt1, yt0) < py1 - CAP_M3):
                raise SystemExit("capacitor %s: its tracks run under another capacitor" % c.tag)
        y2, x2 = y1 + c.l, x1 + c.w
        placed.append((x1 - CAPE, x2 + CAPE, y1 - CAPE, y2 + CAPE))
        top.box("capm", x1, y1, x2, y2)
        top.box("m3", x1 - CAPE, y1 - CAPE, x2 + CAPE, y2 + CAPE)
        top.box("m4", x1 + CAPT, y1 + CAPT, x2 - CAPT, y2 - CAPT)
        nx, ny = int((c.w - 2 * CAPT - 0.5) / CAPV) + 1, int((c.l - 2 * CAPT - 0.5) / CAPV) + 1
        for a in range(nx):
            for b in range(ny):
                top.cbox("via3", (x1 + x2) / 2 + (a - (nx - 1) / 2) * CAPV,
                         (y1 + y2) / 2 + (b - (ny - 1) / 2) * CAPV, V3, V3)
        # top plate: metal4 down from the plate to its track
        sx = x1 + c.w / 2
        top.box("m4", sx - M4W / 2, yt0 - 0.3, sx + M4W / 2, y1 + CAPT + 0.5)
        top.cbox("via3", sx, yt0, V3, V3)
        # bottom plate: a metal3 tab under capm, a via3 and metal4 down to its track
        sx = x1 + 0.3
        top.box("m3", sx - 0.3, y1 - 1.3, sx + 0.3, y1)
        top.cbox("via3", sx, y1 - 1.0, V3, V3)
        top.box("m4", sx - M4W / 2, yt1 - 0.3, sx + M4W / 2, y1 - 0.7)
        top.cbox("via3", sx, yt1, V3, V3)
    top.top.flatten(True)
    if hvi:
        top.hvi()
    for c in list(ly.each_cell()):
        if c.cell_index() != top.top.cell_index():
            ly.delete_cell(c.cell_index())
    ly.write(path)
    notes = ["row %d: %.1f x %.1f um, %d tracks, band %.1f um" % (i, r["w"], r["h"], ntracks(i), band[i])
             for i, r in enumerate(info)]
    if os.environ.get("FLOORPLAN") == "2":
        for i in range(nrows):
            spans, t = tracks[i]
            for kk in sorted(t, key=lambda q: (t[q], spans[q][0])):
                notes.append("  row%d t%d %-14s %7.1f %7.1f" % (i, t[kk], kk, spans[kk][0], spans[kk][1]))
    return top.top.dbbox(), notes
