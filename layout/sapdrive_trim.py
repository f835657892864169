# ==================================================================================================
# sapdrive_trim.py: the drawn trim DAC (32 units, switches, bit inverters), flat, written to build/gds
# ==================================================================================================
# Usage: python3 layout/sapdrive_trim.py [OUT.gds]. Flat, to lie under the core (issue 14): from the
# bottom, the row of the steering switches and bit inverters (N in a ptap ring, P in an ntap ring,
# under the array's right half), then the unit array in its own ptap ring (the guard ring), as
# wide as the block. Metal3 tracks run over the devices' own rows, packed left-edge; each source,
# drain and gate reaches its track by a metal2 stub over its own column (as layout/floorplan.py
# routes the core). Ports are metal4 columns, all right of KEEP_X (the core's pin columns cross
# the DAC's left part on metal4): vdd, vss, vbt, trima and trimb reach the top edge, t4..t0 the
# bottom edge, each labelled (71/5 text, 71/16 pin) at the edge it reaches.
# The array: ONE cell, sapdrive_trim_unit (a 0.5 um strip of diffusion under 20 um of poly, poly
# running in x; source contact at one end, drain contact at the other), placed 4 x 8 times: two
# pairs of columns, each pair two units mirrored about their shared source contact; every unit
# ends at its own drain contact, so all 32 see the same diffusion. Each column's poly is one sheet
# over its 8 strips (gate vbt), contacted in the gap at the middle; a dummy row of its own poly
# ends the array at the top and the bottom, all four terminals on vss (LVS drops it).
# Sizes: cells/sapdrive_trim.spice; rules and the switch row's arrays: layout/draw.py,
# layout/floorplan.py.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CON, DENC, HVE, LIE, M1X, M1Y, M4W, NPCE, PENC, SDE, TAPW, V1, V3, Array,  # noqa: E402
                  Group, Layout, draw_ring, snap, stub)
import floorplan  # noqa: E402

PORTS = ["vdd", "vss", "vbt", "t4", "t3", "t2", "t1", "t0", "trima", "trimb"]
UP    = ["vdd", "vss", "vbt", "trima", "trimb"]          # port columns to the top edge; t4..t0 down

# ---- the unit and the array (x along the gate length, y across the strip) ------------------------
UW      = 0.50    # unit width (strip)
UL      = 20.0    # unit length (poly sheet)
CE      = 0.09    # licon to gate (0.055)
SP      = 0.32    # strip to strip under one sheet (MV diffusion 0.30)
PE      = SP / 2  # a sheet past its outer strip (poly.8 0.13)
EC      = 0.15    # a dummy's poly past its strip (0.13)
PCD     = 0.25    # licon on poly to n-diffusion (licon.14 0.19)
PTAP    = 0.16    # poly to the ring's tap: its licon 0.24 from the p-tap (licon.9 0.235)
RGAPX   = 0.40    # ring tap to the strips' ends (MV n-diffusion to p-tap 0.37)
PGAP    = 0.40    # pair to pair: drain end to drain end (MV diffusion 0.30)
XG      = CON / 2 + CE                 # gate edge, x from the source contact's centre
XD      = XG + UL + CE + CON / 2       # drain contact centre
XE      = XD + CON / 2 + DENC          # strip end (poly.7: 0.25 past the gate, here 0.32)
GAPC    = 0.68    # the middle gap: each sheet's vbt contact, PCD clear of both strips
GAPD    = PE + 0.21 + EC               # last active strip to the dummy strip (poly 0.21 apart)
TAB     = PCD + CON + PENC             # a dummy's gate tab past its strip, outwards
JOG0    = 0.45    # a drain's first metal2 stub from its contact, into the unit's own gate
JOGP    = 0.60    # stub to stub along a drain column (pads 0.28 wide)

# ---- the switch row and the wiring ---------------------------------------------------------------
KEEP_X  = 44.0    # metal4 columns right of this x: the core's pin columns cross the DAC left of it
SW_X    = 50.5    # the switch row's left ring edge (under the array's right half, clear of the
                  # drain stubs of columns 2 and 3)
NP_GAP  = 0.40    # the P group's nwell to the array's ptap ring (n-tap to p-tap 0.76)
M3W     = floorplan.M3W
M3P     = floorplan.M3P
M3_SEP  = floorplan.M3_SEP
M4P     = 0.90    # metal4 column pitch
VBT_DX  = 3.00    # vbt's stub on the middle gap's metal1 line, right of the last sheet's contact
STUB_DX = 0.42    # two metal2 stubs closer than this in x must not overlap in y

# Common centroid, 4 columns x 8 rows, groups by their bit (c: the constant unit to trimb); rows
# from the top. Every group of 2 or more is made of pairs placed point-symmetric about the array's
# centre, so its centroid is the centre; bit 0 and c are the two middle units of the middle rows,
# one pitch apart, symmetric about the centre.
PATTERN = ["4 3 3 4",
           "4 4 4 4",
           "3 4 4 3",
           "2 1 c 2",
           "2 0 1 2",
           "3 4 4 3",
           "4 4 4 4",
           "4 3 3 4"]
GRID    = [row.split() for row in PATTERN[::-1]]          # GRID[r][c], r = 0 the bottom row
ROWS, COLS = len(GRID), len(GRID[0])
NET     = {"4": "u4", "3": "u3", "2": "u2", "1": "u1", "0": "u0", "c": "trimb"}
GROUPS  = {"4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "c": 1}


def centroids():
    """Each group's centroid (column, row) against the array's centre, in pitches."""
    out = {}
    for g in GROUPS:
        pts = [(c, r) for r in range(ROWS) for c in range(COLS) if GRID[r][c] == g]
        assert len(pts) == GROUPS[g], g
        out[g] = (sum(p[0] for p in pts) / len(pts) - (COLS - 1) / 2,
                  sum(p[1] for p in pts) / len(pts) - (ROWS - 1) / 2)
    return out


# ---- drawing into a sub-cell ---------------------------------------------------------------------
def cbox(L, cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(L.idx[layer]).insert(db.DBox(x1, y1, x2, y2))


def csq(L, cell, layer, xc, yc, w, h):
    cbox(L, cell, layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)


def strip(L, cell):
    """What a unit and a dummy share: the strip from half the source contact to its end, the
    source and drain contacts, the drain's li pad."""
    cbox(L, cell, "diff", -XG, -UW / 2, XE, UW / 2)
    for x in (0.0, XD):
        csq(L, cell, "licon", x, 0, CON, CON)
    csq(L, cell, "li", XD, 0, CON, CON + 2 * LIE)


def unit_cell(L):
    """sapdrive_trim_unit: one unit, 0.5/20, its poly over the whole row pitch (a column's sheet)."""
    cell = L.ly.create_cell("sapdrive_trim_unit")
    strip(L, cell)
    cbox(L, cell, "poly", XG, -UW / 2 - PE, XG + UL, UW / 2 + PE)
    return cell


def dummy_cell(L, yring):
    """sapdrive_trim_dummy: a unit's strip under its own poly with a gate tab outwards (+y); gate
    and drain on li out to the ring's li, whose centre line is yring above the strip's centre."""
    cell = L.ly.create_cell("sapdrive_trim_dummy")
    strip(L, cell)
    cbox(L, cell, "poly", XG, -UW / 2 - EC, XG + UL, UW / 2 + EC)
    xt, yt = XG + UL / 2, UW / 2 + PCD + CON / 2
    csq(L, cell, "poly", xt, (UW / 2 + yt + CON / 2 + PENC) / 2, CON + 2 * PENC, yt + CON / 2 + PENC - UW / 2)
    csq(L, cell, "licon", xt, yt, CON, CON)
    csq(L, cell, "npc", xt, yt, CON + 2 * NPCE, CON + 2 * NPCE)
    for x, y in ((xt, yt), (XD, 0.0)):
        cbox(L, cell, "li", x - CON / 2, y - CON / 2 - LIE, x + CON / 2, yring + CON / 2)
    return cell


def place(L, cell, x, y, mirror_x=False, mirror_y=False):
    """An instance of cell with its origin at (x, y); mirror_x flips x, mirror_y flips y."""
    rot = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
           (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror_x, mirror_y)]
    L.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rot, snap(x), snap(y))))


def pad_stack(L, x, y, poly=False):
    """licon (on poly with npc, or on diffusion), li, mcon, metal1, via1 and a metal2 pad."""
    L.cbox("licon", x, y, CON, CON)
    if poly:
        L.cbox("npc", x, y, CON + 2 * NPCE, CON + 2 * NPCE)
    L.cbox("li", x, y, CON, CON + 2 * LIE)
    L.cbox("mcon", x, y, CON, CON)
    L.cbox("m1", x, y, M1X, M1Y)


def array_height():
    """The array in its ring, bottom tap to top tap."""
    return 2 * (TAPW + PTAP + TAB + UW + GAPD) + ROWS * UW + (ROWS - 2) * SP + GAPC


def draw_array(L, x0, y0):
    """The unit array in its ring, the ring's outer lower-left corner at (x0, y0).

    Returns stubs [(net, x, y of the metal2 pad)] and the ring's outer box."""
    t = TAPW
    xa = x0 + t + RGAPX                                    # the strips' left end
    src = [xa + XE, xa + 3 * XE + PGAP]                    # the two pairs' source columns
    # columns: (source x, mirrored): 0 and 2 have their drain left of their source
    colx = [(src[0], True), (src[0], False), (src[1], True), (src[1], False)]
    ydl = y0 + t + PTAP + TAB + UW / 2                     # the bottom dummy strip's centre
    yr = []
    y = ydl + UW / 2 + GAPD + UW / 2
    for r in range(ROWS):
        yr.append(y)
        y += UW + (GAPC if r == ROWS // 2 - 1 else SP)
    ydt = yr[-1] + UW / 2 + GAPD + UW / 2
    y2 = ydt + UW / 2 + TAB + PTAP + t
    x2 = xa + 4 * XE + PGAP + RGAPX + t
    ring_c = t / 2                                         # the ring's li centre line from its edge
    unit, dummy = unit_cell(L), dummy_cell(L, y2 - ring_c - ydt)
    stubs = []
    for c, (sx, mir) in enumerate(colx):
        place(L, dummy, sx, ydl, mirror_x=mir, mirror_y=True)
        place(L, dummy, sx, ydt, mirror_x=mir)
        for r in range(ROWS):
            place(L, unit, sx, yr[r], mirror_x=mir)
    # each unit's drain: mcon and a metal1 bar into its own gate, via1 and a metal2 pad at its
    # own x along the drain column, so the stubs of one column never meet
    for c, (sx, mir) in enumerate(colx):
        d = -1 if mir else 1
        xd = sx + d * XD
        for r in range(ROWS):
            xv = xd - d * (JOG0 + JOGP * r)
            L.cbox("mcon", xd, yr[r], CON, CON)
            L.box("m1", xd + d * M1X / 2, yr[r] - M1Y / 2, xv - d * M1X / 2, yr[r] + M1Y / 2)
            L.cbox("via1", xv, yr[r], V1, V1)
            L.cbox("m2", xv, yr[r], M1X, M1Y)
            stubs.append((NET[GRID[r][c]], xv, yr[r]))
    # the middle gap: each sheet filled across it and contacted at its middle; one metal1 line
    # joins the four contacts (vbt)
    yg = (yr[ROWS // 2 - 1] + yr[ROWS // 2]) / 2
    xg = []
    for sx, mir in colx:
        d = -1 if mir else 1
        L.box("poly", sx + d * XG, yg - GAPC / 2 - 0.05, sx + d * (XG + UL), yg + GAPC / 2 + 0.05)
        xg.append(sx + d * (XG + UL / 2))
        pad_stack(L, xg[-1], yg, poly=True)
    L.box("m1", xg[0], yg - M1Y / 2, xg[-1] + VBT_DX + M1X / 2, yg + M1Y / 2)
    # sources: one li column each pair from the bottom ring's li to the top ring's
    for sx in src:
        L.box("li", sx - CON / 2, y0 + ring_c - CON / 2, sx + CON / 2, y2 - ring_c + CON / 2)
    L.box("nsdm", xa - SDE, ydl - UW / 2 - SDE, x2 - t - RGAPX + SDE, ydt + UW / 2 + SDE)
    draw_ring(L, "n", x0, y0, x2, y2)
    return stubs, (x0, y0, x2, y2), dict(yg=yg, xg=xg, rows=yr, src=src, colx=colx)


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


# ---- wiring: tracks packed over the block, metal2 stubs, metal4 port columns ---------------------
def columns(stubs, xmin, xmax):
    """A metal4 slot for each port, nearest the mean x of its stubs, right of xmin."""
    spx, used = {}, set()
    k0 = int((xmin - M4W / 2) / M4P) + 1
    for net in sorted(PORTS, key=lambda n: sum(s[1] for s in stubs if s[0] == n) / max(1, sum(
            1 for s in stubs if s[0] == n))):
        xs = [s[1] for s in stubs if s[0] == net]
        if not xs:
            raise SystemExit(f"port {net} is on no device")
        want = max(k0, int(round(sum(xs) / len(xs) / M4P)))
        for step in range(200):
            free = [k for k in (want + step, want - step) if k >= k0 and k * M4P < xmax and k not in used]
            if free:
                used.add(free[0])
                spx[net] = free[0] * M4P
                break
        else:
            raise SystemExit(f"no metal4 slot for {net}")
    return spx


def pack(stubs, spx, ylo, yhi):
    """A track (y) for every net with more than one stub or a column: the track nearest the
    mean y of its stubs where its span meets no other net's and its stubs meet no other net's
    stub. Longest spans first."""
    ntr = int((yhi - ylo - M3W) / M3P) + 1
    ys = [ylo + M3W / 2 + k * M3P for k in range(ntr)]
    nets = {}
    for net, x, y in stubs:
        nets.setdefault(net, []).append((x, y))
    spans = {}
    for net, pts in nets.items():
        if len(pts) < 2 and net not in spx:
            continue
        xs = [p[0] for p in pts] + ([spx[net]] if net in spx else [])
        lo, hi = min(xs) - 0.3, max(xs) + 0.3
        if hi - lo < 1.0:
            lo, hi = (lo + hi) / 2 - 0.5, (lo + hi) / 2 + 0.5
        spans[net] = (lo, hi)
    taken = {k: [] for k in range(ntr)}        # k -> spans
    segs = []                                  # (net, x, y1, y2) of the stubs drawn so far
    track = {}
    for net in sorted(spans, key=lambda n: (-(spans[n][1] - spans[n][0]), n)):
        lo, hi = spans[net]
        ym = sum(p[1] for p in nets[net]) / len(nets[net])
        for k in sorted(range(ntr), key=lambda k: abs(ys[k] - ym)):
            if any(lo < b + M3_SEP and a < hi + M3_SEP for a, b in taken[k]):
                continue
            mine = [(net, x, min(y, ys[k]) - M1Y / 2, max(y, ys[k]) + M1Y / 2) for x, y in nets[net]]
            if any(n2 != net and abs(x - x2) < STUB_DX and y1 < b2 and y2 > a2
                   for _, x, y1, y2 in mine for n2, x2, a2, b2 in segs + pads_of(stubs, net)):
                continue
            taken[k].append((lo, hi))
            segs.extend(mine)
            track[net] = ys[k]
            break
        else:
            raise SystemExit(f"no metal3 track for {net}")
    return track, spans


def pads_of(stubs, net):
    """The metal2 pads of every other net's stubs, as segments (net, x, y1, y2)."""
    return [(n, x, y - M1Y / 2, y + M1Y / 2) for n, x, y in stubs if n != net]


def wire(L, stubs, spx, track, spans, ytop):
    """Stubs to their tracks, tracks, via3 and the port columns to their edge, labelled there."""
    for net, x, y in stubs:
        if net not in track:
            continue
        stub(L, x, y, track[net])
    for net, yt in track.items():
        lo, hi = spans[net]
        L.box("m3", lo, yt - M3W / 2, hi, yt + M3W / 2)
    for net, x in spx.items():
        yt = track[net]
        L.cbox("via3", x, yt, V3, V3)
        y1, y2 = (yt - 0.3, ytop) if net in UP else (0.0, yt + 0.3)
        L.box("m4", x - M4W / 2, y1, x + M4W / 2, y2)
        ye = ytop - 0.3 if net in UP else 0.3
        L.label("m4lbl", x, ye, net)
        L.box("m4pin", x - M4W / 2, ye - 0.3, x + M4W / 2, ye + 0.3)


# ---- the whole block -----------------------------------------------------------------------------
def build(path):
    L = Layout("sapdrive_trim")
    stubs = []
    # the switch row, its rings' bottom NWE over the block's bottom (the P group's nwell)
    C = floorplan.Cell(L.ly, "sapdrive_trim_switches", L.idx)
    row, ends, roww = floorplan.draw_row(C, SWROW)
    yrow = floorplan.NWE
    L.top.insert(db.DCellInstArray(C.top.cell_index(), db.DTrans(db.DVector(SW_X, yrow))))
    stubs += [(n, x + SW_X, y + yrow) for n, x, y in row]
    rowh = max(e[4] for e in ends)
    # the array over it, as wide as the block
    ya = yrow + rowh + max([floorplan.NN_GAP] + [floorplan.NWE + NP_GAP for e in ends if e[0] == "p"])
    xa = HVE
    astubs, box, info = draw_array(L, xa, ya)
    stubs += astubs
    # the ring's vss: a stub on its bottom side, beside the N group's ring stub
    vx, vy = SW_X - 1.2, ya + TAPW / 2
    L.cbox("via1", vx, vy, V1, V1)
    L.cbox("m2", vx, vy, M1X, M1Y)
    stubs.append(("vss", vx, vy))
    # vbt: a stub on the middle gap's metal1 line, right of the switch row's columns
    xv = info["xg"][3] + VBT_DX
    stubs.append(("vbt", xv, info["yg"]))
    L.cbox("via1", xv, info["yg"], V1, V1)
    L.cbox("m2", xv, info["yg"], M1X, M1Y)
    ytop = box[3] + HVE
    spx = columns(stubs, KEEP_X, SW_X + roww)
    track, spans = pack(stubs, spx, yrow + 0.25, box[3] - 0.25)
    wire(L, stubs, spx, track, spans, ytop)
    L.hvi()
    L.write(path)
    return L, spx, track


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sapdrive_trim.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    L, spx, track = build(out)
    b = L.bbox()
    print(f"sapdrive_trim: {b.width():.1f} x {b.height():.1f} um = {b.width() * b.height():.0f} um2 -> {out}")
    if os.environ.get("FLOORPLAN"):
        for g, (dc, dr) in centroids().items():
            print(f"  group {g}: centroid {dc:+.2f} columns, {dr:+.2f} rows from the centre")
        for net in sorted(spx, key=spx.get):
            print(f"  port {net:6s} metal4 x {spx[net]:6.2f} ({'top' if net in UP else 'bottom'} edge)")
        print(f"  {len(set(track.values()))} metal3 tracks")
