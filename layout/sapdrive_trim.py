# ==================================================================================================
# sapdrive_trim.py: the drawn trim DAC (32 units, switches, bit inverters), written to build/gds
# ==================================================================================================
# Usage: python3 layout/sapdrive_trim.py [OUT.gds]. From the bottom: a metal3 channel, the row of
# the steering switches and bit inverters (N in a ptap ring, P in an ntap ring), a second channel,
# the unit array in its own ptap ring (the guard ring), and a third channel over it. Ports are
# metal4 columns, labelled in the top cell as the core's are.
# The array: ONE cell, sapdrive_trim_unit (a 0.5 um strip of diffusion under 20 um of poly, its
# source contact on the array's middle line, its drain contact at the strip's far end), placed
# 2 x 16 times: the bottom row mirrored about the middle line, so both rows share the source rail
# and every unit sees the same neighbours. Each row's poly is one sheet over its 16 strips (gate
# vbt, contacted in the middle gap); a dummy unit of its own poly ends each row on both sides, all
# four terminals on vss (LVS drops it). Drains go by metal2 stubs to metal3 tracks below and above.
# Sizes: cells/sapdrive_trim.spice; rules and the switch row's arrays: layout/draw.py.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CE, CH_GAP, CON, DENC, LIE, M1X, M1Y, M2PX, M2PY, M3P, M3W, M4P, M4W,  # noqa: E402
                  NPCE, NWE, PENC, RGAP, SDE, TAPW, V1, V2, V3, Array, Group, Layout, draw_ring, snap)

PORTS = ["vdd", "vss", "vbt", "t4", "t3", "t2", "t1", "t0", "trima", "trimb"]

# ---- the unit and the array ----------------------------------------------------------------------
UW      = 0.50    # unit width (strip)
UL      = 20.0    # unit length (poly sheet)
PX      = 1.25    # column pitch: 0.75 um between strips; a dummy's own poly 0.245 um from a sheet
PCD     = 0.30    # poly contact to diffusion (0.235)
EC      = 0.13    # a dummy's poly past its strip
YG      = CON / 2 + CE                  # gate edge above the source line
YD      = YG + UL + CE + CON / 2        # drain contact centre
YT      = YD + CON / 2 + DENC           # strip end
YM      = YG + UL / 2                   # mid-gate height
DX      = -(UW / 2 + PCD + CON / 2)     # a dummy's gate contact, x from its strip
RING_IN = -(UW / 2 + PCD + CON + PENC + RGAP)   # ring's inner edge, x from the outer dummy's strip

# Common centroid, 2 rows x 16 columns, groups by their bit (c: the constant unit to trimb). The top
# row is the bottom row mirrored left to right, so each group of 2 or more has its centroid at the
# array's centre; the single units of bit 0 and c sit beside it, one each side.
ROW_BOT = "4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4".split()
ROW_TOP = [("c" if g == "0" else g) for g in ROW_BOT[::-1]]
COLS    = len(ROW_BOT)
NET     = {"4": "u4", "3": "u3", "2": "u2", "1": "u1", "0": "u0", "c": "trimb"}
GROUPS  = {"4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "c": 1}


def centroids():
    """Each group's centroid (column, row) against the array's centre (7.5, 0.5), in pitches."""
    out = {}
    for g in GROUPS:
        pts = [(c, 0) for c, x in enumerate(ROW_BOT) if x == g] + [(c, 1) for c, x in enumerate(ROW_TOP) if x == g]
        assert len(pts) == GROUPS[g], g
        out[g] = (sum(p[0] for p in pts) / len(pts) - (COLS - 1) / 2, sum(p[1] for p in pts) / len(pts) - 0.5)
    return out


# ---- drawing into a sub-cell ---------------------------------------------------------------------
def cbox(L, cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(L.idx[layer]).insert(db.DBox(x1, y1, x2, y2))


def csq(L, cell, layer, xc, yc, w, h):
    cbox(L, cell, layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)


def strip(L, cell):
    """What a unit and a dummy share: the strip from below the source line to its end, the source
    contact on the shared li and metal1 rail, the drain contact, nsdm over the whole pitch."""
    cbox(L, cell, "diff", -UW / 2, -YG, UW / 2, YT)
    for y in (0.0, YD):
        csq(L, cell, "licon", 0, y, CON, CON)
    cbox(L, cell, "li", -PX / 2, -CON / 2, PX / 2, CON / 2)
    csq(L, cell, "mcon", 0, 0, CON, CON)
    cbox(L, cell, "m1", -PX / 2, -M1X / 2, PX / 2, M1X / 2)
    cbox(L, cell, "nsdm", -PX / 2, -YG, PX / 2, YT + SDE)


def unit_cell(L):
    """sapdrive_trim_unit: one unit, 0.5/20, its poly over the whole pitch (a row's sheet); drain
    contact to a metal2 pad, where the route to its group starts."""
    cell = L.ly.create_cell("sapdrive_trim_unit")
    strip(L, cell)
    cbox(L, cell, "poly", -PX / 2, YG, PX / 2, YG + UL)
    csq(L, cell, "li", 0, YD, CON, CON + 2 * LIE)
    csq(L, cell, "mcon", 0, YD, CON, CON)
    csq(L, cell, "m1", 0, YD, M1X, M1Y)
    csq(L, cell, "via1", 0, YD, V1, V1)
    csq(L, cell, "m2", 0, YD, M1X, M1Y)
    return cell


def dummy_cell(L):
    """sapdrive_trim_dummy: a unit's strip under its own poly, gate contact on a tab outwards (-x);
    gate, drain and source on li out to the ring's li at RING_IN."""
    cell = L.ly.create_cell("sapdrive_trim_dummy")
    strip(L, cell)
    e = UW / 2 + EC
    cbox(L, cell, "poly", -e, YG, e, YG + UL)
    cbox(L, cell, "poly", DX - CON / 2 - PENC, YM - CON / 2 - PENC, -e + 0.01, YM + CON / 2 + PENC)
    csq(L, cell, "licon", DX, YM, CON, CON)
    csq(L, cell, "npc", DX, YM, CON + 2 * NPCE, CON + 2 * NPCE)
    xr = RING_IN - TAPW / 2 - CON / 2           # the ring's li frame, outer edge
    cbox(L, cell, "li", xr, YM - CON / 2, DX + CON / 2 + LIE, YM + CON / 2)
    cbox(L, cell, "li", xr, YD - CON / 2, CON / 2 + LIE, YD + CON / 2)
    cbox(L, cell, "li", xr, -CON / 2, -PX / 2, CON / 2)
    cbox(L, cell, "m1", RING_IN - TAPW / 2 - 0.165, -M1X / 2, -PX / 2, M1X / 2)
    return cell


def pad_stack(L, x, y, poly=False):
    """licon (on poly with npc, or on diffusion), li, mcon, metal1, via1 and a metal2 pad."""
    L.cbox("licon", x, y, CON, CON)
    if poly:
        L.cbox("npc", x, y, CON + 2 * NPCE, CON + 2 * NPCE)
    L.cbox("li", x, y, CON, CON + 2 * LIE)
    L.cbox("mcon", x, y, CON, CON)
    L.cbox("m1", x, y, M1X, M1Y)
    L.cbox("via1", x, y, V1, V1)
    L.cbox("m2", x, y, M1X, M1Y)


def place(L, cell, x, y, mirror_x=False, mirror_y=False):
    """An instance of cell with its origin at (x, y); mirror_x flips x, mirror_y flips y."""
    rot = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
           (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror_x, mirror_y)]
    L.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rot, snap(x), snap(y))))


def draw_array(L, x0, y0):
    """The unit array in its ring, the ring's outer lower-left corner at (x0, y0).

    Returns (stubs below, stubs above, outer box): stubs (net, x, y of the metal2 pad)."""
    unit, dummy = unit_cell(L), dummy_cell(L)
    t = TAPW
    xs = [x0 + t - RING_IN + (j + 1) * PX for j in range(-1, COLS + 1)]   # strip centres, dummies too
    ym = y0 + t + RGAP + YT                                               # the source line
    below, above = [], []
    for j, x in enumerate(xs):
        if j in (0, COLS + 1):
            right = j == COLS + 1
            place(L, dummy, x, ym, mirror_x=right)
            place(L, dummy, x, ym, mirror_x=right, mirror_y=True)
            continue
        place(L, unit, x, ym)
        place(L, unit, x, ym, mirror_y=True)
        below.append((NET[ROW_BOT[j - 1]], x, ym - YD))
        above.append((NET[ROW_TOP[j - 1]], x, ym + YD))
    # each row's sheet contacted once, in the gap at the array's centre
    xg = (xs[COLS // 2] + xs[COLS // 2 + 1]) / 2
    for sign, stubs in ((-1, below), (1, above)):
        pad_stack(L, xg, ym + sign * YM, poly=True)
        stubs.append(("vbt", xg, ym + sign * YM))
    x2 = xs[-1] - RING_IN + t
    y2 = ym + YT + RGAP + t
    draw_ring(L, "n", x0, y0, x2, y2)
    for sx, sy, stubs in ((x0 + t / 2, y0 + t / 2, below), (x2 - t / 2, y2 - t / 2, above)):
        L.cbox("via1", sx, sy, V1, V1)
        L.cbox("m2", sx, sy, M1X, M1Y)
        stubs.append(("vss", sx, sy))
    return below, above, (x0, y0, x2, y2)


# ---- the switch row: Array and Group of draw.py --------------------------------------------------
# Steering switches XSA/XSB, 0.42/0.5: one island of 10 fingers, each group's u column between its
# two switches: trima u4 trimb u3 trima u2 trimb u1 trima u0 trimb.
sw = Array("n", 0.42, 0.5, 1, [(
    ["trima", "u4", "trimb", "u3", "trima", "u2", "trimb", "u1", "trima", "u0", "trimb"],
    ["t4", "t4b", "t3b", "t3", "t2", "t2b", "t1b", "t1", "t0", "t0b"])], "XSA/XSB")


def inverters(kind, rail):
    """Bit inverters XIN/XIP, 0.42/0.5: pairs of bits on a shared source (rail)."""
    return Array(kind, 0.42, 0.5, 1, [(["t4b", rail, "t3b"], ["t4", "t3"]),
                                     (["t2b", rail, "t1b"], ["t2", "t1"]),
                                     (["t0b", rail], ["t0"])], "XI" + kind.upper())


SWROW = [Group("n", [sw, inverters("n", "vss")], "vss", "switches, N inverters"),
         Group("p", [inverters("p", "vdd")], "vdd", "P inverters")]


def draw_row(L, groups, x0, yr0, stubs):
    """Groups side by side (build's spacing), ring bottoms at yr0; returns the row's top."""
    x, prev, hrow = x0, None, max(g.inner_h() for g in groups)
    for g in groups:
        if prev is not None:
            x += 1.0 + prev.margin() + g.margin()
        xa, ya = x + TAPW + RGAP, yr0 + TAPW + RGAP
        for a in g.arrays:
            a.draw(L, xa, ya, stubs)
            xa += a.width() + g.gap
        x2 = x + 2 * (TAPW + RGAP) + g.inner_w()
        yr1 = yr0 + 2 * (TAPW + RGAP) + hrow
        draw_ring(L, g.kind, x, yr0, x2, yr1)
        L.cbox("via1", x + TAPW / 2, yr0 + TAPW / 2, V1, V1)
        L.cbox("m2", x + TAPW / 2, yr0 + TAPW / 2, M1X, M1Y)
        stubs.append((g.ring_net, x + TAPW / 2, yr0 + TAPW / 2))
        if g.kind == "p":
            L.box("nwell", x - NWE, yr0 - NWE, x2 + NWE, yr1 + NWE)
        x, prev = x2, g
    return yr0 + 2 * (TAPW + RGAP) + hrow + max(g.margin() for g in groups)


# ---- wiring: metal2 stubs, a metal3 track a net in each channel, metal4 columns ------------------
def channel(y0, nets):
    """Track centres of a channel from y0 up, one a net; and the channel's top."""
    ty = {n: y0 + CH_GAP + M3W / 2 + i * M3P for i, n in enumerate(nets)}
    return ty, y0 + 2 * CH_GAP + (len(nets) - 1) * M3P + M3W


def stub(L, net, sx, sy, yt, tracks):
    L.box("m2", sx - 0.07, yt, sx + 0.07, sy)
    L.cbox("m2", sx, yt, M2PX, M2PY)
    L.cbox("via2", sx, yt, V2, V2)
    tracks.setdefault(net, []).append((yt, sx))


def wire(L, tracks, xmin):
    """metal4 columns for nets on several tracks and for the ports, each in the free slot nearest
    its stubs' mean x; metal3 tracks from stub to stub and to the column; ports labelled. The
    scheme of draw.build's wiring, which draw.py does not offer apart from its whole floorplan."""
    spined = sorted(n for n in tracks if len({p[0] for p in tracks[n]}) > 1 or n in PORTS)
    for p in PORTS:
        if p not in tracks:
            raise SystemExit(f"port {p} is on no device")
    spx, used = {}, set()
    for net in sorted(spined, key=lambda n: sum(p[1] for p in tracks[n]) / len(tracks[n])):
        want = sum(p[1] for p in tracks[net]) / len(tracks[net])
        k, step = max(0, int(round((want - xmin) / M4P))), 0
        while True:
            free = [c for c in (k + step, k - step) if c >= 0 and c not in used]
            if free:
                k = free[0]
                break
            step += 1
        used.add(k)
        spx[net] = xmin + k * M4P + M4W / 2
    spans = {}
    for net, pts in tracks.items():
        for yt in sorted({p[0] for p in pts}):
            xs = [p[1] for p in pts if p[0] == yt]
            lo, hi = min(xs), max(xs)
            if net in spx:
                lo, hi = min(lo, spx[net]), max(hi, spx[net])
                L.cbox("via3", spx[net], yt, V3, V3)
                spans.setdefault(net, []).append(yt)
            if hi - lo < 0.4:
                lo, hi = (lo + hi) / 2 - 0.2, (lo + hi) / 2 + 0.2
            L.box("m3", lo - 0.3, yt - M3W / 2, hi + 0.3, yt + M3W / 2)
    for net, ys in spans.items():
        L.box("m4", spx[net] - M4W / 2, min(ys) - 0.3, spx[net] + M4W / 2, max(ys) + 0.3)
    for p in PORTS:
        yp = spans[p][0]
        L.label("m4lbl", spx[p], yp, p)
        L.box("m4pin", spx[p] - M4W / 2, yp - 0.1, spx[p] + M4W / 2, yp + 0.1)
    return spx


# ---- the whole block -----------------------------------------------------------------------------
def build(path):
    L = Layout("sapdrive_trim")
    x0 = 0.5
    # switch row over its channel
    srow = []
    row_nets = []
    for g in SWROW:
        for a in g.arrays:
            for n in a.nets():
                if n not in row_nets:
                    row_nets.append(n)
        if g.ring_net not in row_nets:
            row_nets.append(g.ring_net)
    ty_s, ytop = channel(0.0, sorted(row_nets))
    yr0 = ytop + max(g.margin() for g in SWROW)
    yrow_top = draw_row(L, SWROW, x0, yr0, srow)
    # channel between the switch row and the array, the array, the channel above it
    net_bot = ["vss", "vbt"] + [NET[g] for g in "43210"]
    ty_a, ya = channel(yrow_top, net_bot)
    below, above, box = draw_array(L, x0, ya)
    net_top = [NET[g] for g in "c1234"] + ["vbt", "vss"]
    ty_b, _ = channel(box[3], net_top)
    tracks = {}
    for net, sx, sy in srow:
        stub(L, net, sx, sy, ty_s[net], tracks)
    for net, sx, sy in below:
        stub(L, net, sx, sy, ty_a[net], tracks)
    for net, sx, sy in above:
        stub(L, net, sx, sy, ty_b[net], tracks)
    spx = wire(L, tracks, x0 + 0.5)
    b = L.bbox()
    L.box("hvi", b.left - 0.5, b.bottom - 0.5, b.right + 0.5, b.top + 0.5)
    L.write(path)
    return L, spx


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sapdrive_trim.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    L, spx = build(out)
    b = L.bbox()
    print(f"sapdrive_trim: {b.width():.1f} x {b.height():.1f} um = {b.width() * b.height():.0f} um2 -> {out}")
    if os.environ.get("FLOORPLAN"):
        for g, (dc, dr) in centroids().items():
            print(f"  group {g}: centroid {dc:+.2f} columns, {dr:+.2f} rows from the centre")
