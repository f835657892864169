# ==================================================================================================
# sapdrive_macro.py: the macro sapdrive, the drawn core and the trim DAC wired, pins on one edge
# ==================================================================================================
# Usage: python3 layout/sapdrive_macro.py [--core GDS] [--trim GDS] [--out GDS]
# Beside OUT it writes OUT's name .floorplan.json (places, pins, tracks) for docs/plot_macro.py.
# Reads the subcells' GDS (default build/gds/sapdrive_core.gds and build/gds/sapdrive_trim.gds),
# places them as instances in the top cell sapdrive and writes build/gds/sapdrive.gds. Every port
# place is read from the subcells' labels (metal4 text 71/5 on a metal4 shape), none is written
# here, so the script serves a redrawn core unchanged. Without the DAC's GDS its place is kept
# (RESERVE) and its nets stay open.
#
# Floorplan (--floorplan auto takes the smaller that fits), bottom to top:
#   below:  the pins' edge (y = 0), the DAC, a channel of metal3 tracks, the core; the core's pin
#           columns run down over the DAC, whose metal4 (its port columns) must keep KEEP clear
#           of them: the DAC takes the least x that does (MARGIN if it can); the DAC's t4..t0
#           drop to the edge, its vdd vss vbt trima trimb rise to their tracks;
#   beside: the pins' edge, the channel, the core and the DAC side by side over it; every DAC
#           column drops (t4..t0 to the edge, the others to their tracks).
#   - a core port that is a pin (PIN_OF) drops on its own metal4 column straight to the bottom
#     edge; out, vdd and vss widen to WIDE, inside the core's outline as far as its metal4 leaves
#     room, below it into the room their neighbours leave;
#   - a core port that is not a pin (fb, vbt, trima, trimb) drops to its net's track;
#   - each track joins its net's columns with via3 arrays (fb to out, the DAC to the core).
# All sizes in um.

import argparse
import json
import os

import klayout.db as db

# ---- layers (GDS layer, datatype) ----------------------------------------------------------------
M3, V3, M4 = (70, 20), (70, 44), (71, 20)
M4LBL, M4PIN = (71, 5), (71, 16)
BOUNDARY = (235, 4)

# ---- rules used (the kit's met3, via3 and met4 rules) --------------------------------------------
GRID     = 0.005   # manufacturing grid
M4SP     = 0.40    # metal4 to metal4 (0.30; 0.40 beside a wire 3 um wide)
M4IN     = 0.30    # metal4 to metal4 inside the core's outline, where no wire is 3 um wide
V3W      = 0.20    # via3
V3P      = 0.40    # via3 pitch (0.20 apart)
V3IN     = 0.10    # via3 inside metal3 and metal4 (0.065, 0.06 / 0.09 one way)

# ---- floorplan -----------------------------------------------------------------------------------
MARGIN   = 0.70    # subcell to the macro's edge, left, right and top: the subcells' hvi 0.7
                   # from any neighbour's hvi or nwell (hvi.2a, hvi.5) at the edge
DAC_Y    = 0.70    # the DAC's bottom over the pins' edge (as MARGIN)
CH_GAP   = 0.40    # a subcell's outline to the nearest track (hvi to hvi 0.7 across the channel)
TRACK_W  = 0.40    # metal3 track: one row of via3 (no track carries more than the DAC's uA)
TRACK_P  = 0.70    # track pitch (0.30 apart)
KEEP     = 1.00    # a pin column to the DAC's metal4 (below) or outline (beside)
PIN_H    = 1.00    # pin shape: from the edge up
RESERVE  = (40.0, 30.0)  # the DAC's place while its GDS is missing (width, height)
SIDE_GAP = 2.50    # core to DAC side by side (nwells of both 2.0 apart at least)
CH_Y     = 1.50    # the channel's lowest track over the pins' edge, with the DAC beside the core
FLOORPLANS = ("auto", "below", "beside")   # auto: the smaller of the two that fit

# ---- currents (the kit's technology LEF: sky130_fd_sc_hd, nominal; DCCURRENTDENSITY AVERAGE at
# Tj = 90 C: met3 and met4 6.8 mA/um, via3 0.48 mA a via) -----------------------------------------
PEAK_MA  = 3.92    # peak pin current, 1 nF at ff_cold (the specification's load)
MET4_MA  = 6.8     # mA per um of met4
WIDE     = 2.00    # width of out, vdd and vss below the core: 13.6 mA, 3.5 x the peak
WIDE_NETS = ("out", "vdd", "vss")

# ---- nets: each subcell port's macro net; the macro's pins in the schematic's order -------------
CORE_NET = {"vdd": "vdd", "vss": "vss", "ibias": "ibias", "inp": "inp", "fb": "out", "out": "out",
            "en": "en", "vbt": "vbt", "trima": "trima", "trimb": "trimb"}
TRIM_NET = {"vdd": "vdd", "vss": "vss", "vbt": "vbt", "t4": "t4", "t3": "t3", "t2": "t2",
            "t1": "t1", "t0": "t0", "trima": "trima", "trimb": "trimb"}
PINS = ["vdd", "vss", "ibias", "inp", "out", "en", "t4", "t3", "t2", "t1", "t0"]
# which subcell port column becomes each pin
PIN_OF = {"vdd": ("core", "vdd"), "vss": ("core", "vss"), "ibias": ("core", "ibias"),
          "inp": ("core", "inp"), "out": ("core", "out"), "en": ("core", "en"),
          "t4": ("trim", "t4"), "t3": ("trim", "t3"), "t2": ("trim", "t2"),
          "t1": ("trim", "t1"), "t0": ("trim", "t0")}
TRACK_ORDER = ["out", "vbt", "trima", "trimb", "vdd", "vss"]   # top to bottom, where free


def snap(v):
    return round(v / GRID) * GRID


def dbox(x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    return db.DBox(x1, y1, x2, y2)


# ---- a subcell: its outline, metal4 and labelled ports -------------------------------------------
class Sub:
    """A subcell read into the macro's layout: outline, metal4 region and ports (name -> DBox of
    the metal4 shape under its label), all in the subcell's own coordinates."""

    def __init__(self, ly, cell):
        self.cell, self.dbu = cell, ly.dbu
        self.box = cell.dbbox()
        self.m4 = db.Region(cell.begin_shapes_rec(ly.layer(*M4))).merged()
        self.ports = {}
        lbl = ly.find_layer(*M4LBL)
        if lbl is None:
            raise SystemExit(f"{cell.name}: no metal4 labels (71/5)")
        it = cell.begin_shapes_rec(lbl)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                hit = [p for p in self.m4.each() if p.inside(t.position())]
                if not hit:
                    raise SystemExit(f"{cell.name}: label {t.string} is on no metal4")
                self.ports.setdefault(t.string, (hit[0], hit[0].bbox().to_dtype(self.dbu)))
            it.next()

    def exit_clear(self, name, down):
        """Whether the port's column can run straight out of the outline, down or up, on metal4."""
        poly, b = self.ports[name]
        y1, y2 = (self.box.bottom - 1.0, b.bottom) if down else (b.top, self.box.top + 1.0)
        lane = db.Region(dbox(b.left - M4SP + 0.01, y1, b.right + M4SP - 0.01, y2).to_itype(self.dbu))
        others = self.m4 - db.Region(poly)
        return others.interacting(lane).is_empty()


def read_sub(ly, path, want):
    """Read a GDS into ly (cell names that clash are renamed) and return the cell named want."""
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    before = {c.cell_index() for c in ly.each_cell()}
    ly.read(path, opt)
    new = [c for c in ly.each_cell() if c.cell_index() not in before]
    tops = [c for c in new if c.is_top()]
    named = [c for c in tops if c.name == want] or tops
    if len(named) != 1:
        raise SystemExit(f"{path}: expected one top cell {want}, found {[c.name for c in tops]}")
    return named[0]


# ---- the build -----------------------------------------------------------------------------------
def build(core_gds, trim_gds, out_gds, floorplan="auto"):
    ly = db.Layout()
    ly.dbu = 0.001
    core = Sub(ly, read_sub(ly, core_gds, "sapdrive_core"))
    trim = Sub(ly, read_sub(ly, trim_gds, "sapdrive_trim")) if trim_gds else None
    for sub, nets in ((core, CORE_NET), (trim, TRIM_NET)):
        if sub is None:
            continue
        missing = [p for p in nets if p not in sub.ports]
        if missing:
            raise SystemExit(f"{sub.cell.name}: ports without a metal4 label: {missing}")
    top = ly.create_cell("sapdrive")
    L = {k: ly.layer(*v) for k, v in (("m3", M3), ("v3", V3), ("m4", M4), ("lbl", M4LBL),
                                          ("pin", M4PIN), ("bnd", BOUNDARY))}

    def put(layer, box):
        top.shapes(L[layer]).insert(box)

    # -- which core ports leave downward (all must: the channel lies under the core) -------------
    for p in CORE_NET:
        if not core.exit_clear(p, down=True):
            raise SystemExit(f"sapdrive_core: port {p}'s metal4 column is blocked below; "
                             "the macro needs every port column free down to the core's bottom")
    dac_w, dac_h = (trim.box.width(), trim.box.height()) if trim else RESERVE

    # -- tracks: nets with more than one column; order top to bottom --------------------------
    cols = {}          # net -> list of (source, port)
    for p, net in CORE_NET.items():
        cols.setdefault(net, []).append(("core", p))
    if trim:
        for p, net in TRIM_NET.items():
            cols.setdefault(net, []).append(("trim", p))
    tracked = [n for n in TRACK_ORDER if len(cols.get(n, [])) > 1]
    ch_h = max(0, len(tracked) - 1) * TRACK_P + TRACK_W

    # -- x: the core from MARGIN --------------------------------------------------------------
    cx = MARGIN - core.box.left

    def core_x(p):
        b = core.ports[p][1]
        return b.left + cx, b.right + cx

    # -- the DAC's place: under the core clear of every pin column, or beside it (FLOORPLANS) ------
    plans = {}
    if floorplan in ("auto", "below") and (not trim or all(
            trim.exit_clear(p, down=PIN_OF.get(net) == ("trim", p)) for p, net in TRIM_NET.items())):
        # the core's pin columns run down over the DAC: only the DAC's own metal4 (its port
        # columns, x from its outline's left) must clear them; the DAC's x is the least that does
        pin_cols = [(n, core_x(PIN_OF[n][1])) for n in PINS if PIN_OF[n][0] == "core"]
        grow = {n: KEEP + (WIDE if n in WIDE_NETS else 0) for n, _ in pin_cols}
        banned = sorted((x1 - grow[n], x2 + grow[n]) for n, (x1, x2) in pin_cols)
        dac_m4 = [(0.0, dac_w)]
        if trim:
            dac_m4 = merged((p.bbox().to_dtype(ly.dbu).left - trim.box.left,
                             p.bbox().to_dtype(ly.dbu).right - trim.box.left) for p in trim.m4.each())
        best = None
        for x in [MARGIN] + [b2 - a1 for _, b2 in banned for a1, _ in dac_m4]:
            if x < MARGIN - 1e-6 or any(x + a1 < b2 and x + a2 > b1 for b1, b2 in banned for a1, a2 in dac_m4):
                continue
            width = max(core.box.width() + MARGIN, x + dac_w) + MARGIN
            if best is None or width < best[0] - 1e-6:
                best = (width, x)
        h = DAC_Y + dac_h + 2 * CH_GAP + ch_h + core.box.height() + MARGIN
        plans["below"] = (snap(best[0]), snap(h), snap(best[1]), DAC_Y, DAC_Y + dac_h + CH_GAP)
    if floorplan in ("auto", "beside") and (not trim or all(
            trim.exit_clear(p, down=True) for p in TRIM_NET)):
        x = snap(MARGIN + core.box.width() + SIDE_GAP)
        h = CH_Y + ch_h + CH_GAP + max(core.box.height(), dac_h) + MARGIN
        plans["beside"] = (snap(x + dac_w + MARGIN), snap(h), x, CH_Y + ch_h + CH_GAP, CH_Y)
    if not plans:
        raise SystemExit(f"sapdrive_trim: no floorplan ({floorplan}) fits its port columns: "
                         "under the core t4..t0 must run down and the others up; beside it, all down")
    mode = min(plans, key=lambda m: plans[m][0] * plans[m][1])
    macro_w, macro_h, dac_x, dac_y, ch0 = plans[mode]

    # -- y: the channel's tracks, the core over them ------------------------------------------------
    track_y = {n: ch0 + (len(tracked) - 1 - i) * TRACK_P for i, n in enumerate(tracked)}  # bottoms
    cy = ch0 + ch_h + CH_GAP - core.box.bottom
    core_m4_bottom = core.m4.bbox().to_dtype(ly.dbu).bottom + cy

    top.insert(db.DCellInstArray(core.cell.cell_index(), db.DTrans(db.DVector(snap(cx), snap(cy)))))
    tx = ty = 0.0
    if trim:
        tx, ty = dac_x - trim.box.left, dac_y - trim.box.bottom
        top.insert(db.DCellInstArray(trim.cell.cell_index(), db.DTrans(db.DVector(snap(tx), snap(ty)))))

    def trim_col(p):
        b = trim.ports[p][1]
        return b.left + tx, b.bottom + ty, b.right + tx, b.top + ty

    # -- vertical metal4 pieces: (net, x1, x2, ylo, yhi) --------------------------------------
    verts = []
    for p, net in CORE_NET.items():
        x1, x2 = core_x(p)
        ybot = core.ports[p][1].bottom + cy
        if PIN_OF.get(net) == ("core", p):
            verts.append((net, x1, x2, 0.0, ybot))
        elif net in track_y:
            verts.append((net, x1, x2, track_y[net], ybot))
        # a port with no partner (the DAC missing) is left as drawn
    if trim:
        for p, net in TRIM_NET.items():
            x1, y1, x2, y2 = trim_col(p)
            if PIN_OF.get(net) == ("trim", p):
                verts.append((net, x1, x2, 0.0, y1))
            elif net in track_y and mode == "below":
                verts.append((net, x1, x2, y2, track_y[net] + TRACK_W))
            elif net in track_y:
                verts.append((net, x1, x2, track_y[net], y1))

    # a DAC column rising to its track must not cross a core column dropping to a lower track
    for n1, a1, a2, lo1, hi1 in verts:
        for n2, b1, b2, lo2, hi2 in verts:
            if n1 != n2 and a1 < b2 + M4SP and b1 < a2 + M4SP and lo1 < hi2 and lo2 < hi1:
                raise SystemExit(f"metal4 of {n1} and {n2} cross at x {a1:.2f}-{a2:.2f}; "
                                 "reorder TRACK_ORDER or move the DAC")

    # -- inside the core's outline: widen the drops of out, vdd and vss as far as the core's own
    # metal4 and the other drops leave room (M4IN clear), one rectangle from the column's end down
    wide_top = core_m4_bottom - M4SP
    dbu = ly.dbu
    drops = {p: dbox(*core_x(p)[:1], wide_top, core_x(p)[1], core.ports[p][1].bottom + cy)
             for p, net in CORE_NET.items() if PIN_OF.get(net) == ("core", p) or net in track_y}
    placed = db.Region()
    inner = {}
    for net in WIDE_NETS:
        if PIN_OF[net][0] != "core":
            continue
        p = PIN_OF[net][1]
        own = drops[p]
        others = (core.m4 - db.Region(core.ports[p][0])).moved(round(cx / dbu), round(cy / dbu))
        others += placed
        for q, box in drops.items():
            if q != p:
                others.insert(box.to_itype(dbu))

        def clear(dl, dr):
            box = dbox(own.left - dl - M4IN + 0.005, own.bottom, own.right + dr + M4IN - 0.005, own.top)
            return others.interacting(db.Region(box.to_itype(dbu))).is_empty()

        dl = dr = 0.0
        while dl + dr + own.width() < WIDE - 1e-6 and clear(dl + 0.05, dr):
            dl += 0.05
        while dl + dr + own.width() < WIDE - 1e-6 and clear(dl, dr + 0.05):
            dr += 0.05
        if not clear(dl, dr):
            raise SystemExit(f"the drop of {p} is not clear inside the core's outline")
        box = dbox(own.left - dl, own.bottom, own.right + dr, own.top)
        inner[net] = box
        placed.insert(box.to_itype(dbu))
        put("m4", box)

    # -- widen out, vdd and vss below the core, into the room between their neighbours ---------
    obst = [(x1, x2, n) for n, x1, x2, lo, hi in verts if lo < wide_top]
    if mode == "below" and trim:                       # the DAC's own metal4 columns
        for p in trim.m4.each():
            b = p.bbox().to_dtype(ly.dbu)
            obst.append((b.left + tx, b.right + tx, "dac"))
    else:
        obst.append((dac_x, dac_x + dac_w, "dac"))
    obst.sort()
    widened = {}
    for net in WIDE_NETS:
        if PIN_OF[net][0] != "core":
            continue
        x1, x2 = core_x(PIN_OF[net][1])
        left = [o for o in obst if o[1] <= x1 - 1e-6]
        right = [o for o in obst if o[0] >= x2 + 1e-6]
        lo = MARGIN
        if left:
            o = max(left, key=lambda o: o[1])
            lo = (o[1] + x1) / 2 + M4SP / 2 if o[2] in WIDE_NETS else o[1] + M4SP
        hi = macro_w - MARGIN
        if right:
            o = min(right, key=lambda o: o[0])
            hi = (x2 + o[0]) / 2 - M4SP / 2 if o[2] in WIDE_NETS else o[0] - M4SP
        w = min(WIDE, hi - lo)
        c = min(max(inner[net].center().x, lo + w / 2), hi - w / 2)
        a, b = snap(c - w / 2), snap(c + w / 2)
        a, b = min(a, inner[net].left), max(b, inner[net].right)
        widened[net] = (a, b)
        put("m4", dbox(a, 0.0, b, wide_top))

    for net, x1, x2, lo, hi in verts:
        put("m4", dbox(x1, lo, x2, hi))

    # -- tracks and their via3 arrays ---------------------------------------------------------
    vias = {}
    for net, yb in track_y.items():
        mine = [(x1, x2) for n, x1, x2, lo, hi in verts if n == net]
        if net in widened:
            mine.append(widened[net])
        put("m3", dbox(min(a for a, _ in mine), yb, max(b for _, b in mine), yb + TRACK_W))
        count = 0
        for x1, x2 in merged(mine):
            count += via_array(put, x1, yb, x2, yb + TRACK_W)
        vias[net] = count

    # -- pins: metal4 at the bottom edge, pin box and label -------------------------------------
    pins = {}
    for n, x1, x2, lo, hi in verts:
        if n in PINS and lo == 0.0:
            a, b = widened.get(n, (x1, x2))
            pins[n] = (a, b)
            put("pin", dbox(a, 0.0, b, PIN_H))
            top.shapes(L["lbl"]).insert(db.DText(n, db.DTrans(db.DVector(snap((a + b) / 2), snap(PIN_H / 2)))))
    put("bnd", dbox(0.0, 0.0, macro_w, macro_h))

    os.makedirs(os.path.dirname(out_gds) or ".", exist_ok=True)
    ly.write(out_gds)
    narrow = {n: min(widened[n][1] - widened[n][0], inner[n].width()) for n in inner}
    return dict(w=macro_w, h=macro_h, pins=pins, vias=vias, dac=(dac_x, dac_y, dac_w, dac_h), narrow=narrow,
                trim=trim is not None, mode=mode, areas={m: v[0] * v[1] for m, v in plans.items()},
                core=(cx + core.box.left, cy + core.box.bottom, core.box.width(), core.box.height()),
                core_cols={p: core.ports[p][1].width() for p in CORE_NET}, tracks=track_y)


def merged(spans):
    """The union of x intervals, as a sorted list of disjoint intervals."""
    out = []
    for a, b in sorted(spans):
        if out and a <= out[-1][1] + 1e-6:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out


def via_array(put, x1, y1, x2, y2):
    """via3 on a V3P grid inside the box (x1, y1, x2, y2), V3IN in from each edge; their count."""
    nx = int((x2 - x1 - 2 * V3IN - V3W) / V3P + 1e-6) + 1
    ny = int((y2 - y1 - 2 * V3IN - V3W) / V3P + 1e-6) + 1
    if nx < 1 or ny < 1:
        raise SystemExit(f"no room for a via3 in {x1:.2f},{y1:.2f} {x2:.2f},{y2:.2f}")
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = xc + (i - (nx - 1) / 2) * V3P, yc + (j - (ny - 1) / 2) * V3P
            put("v3", dbox(x - V3W / 2, y - V3W / 2, x + V3W / 2, y + V3W / 2))
    return nx * ny


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--core", default="build/gds/sapdrive_core.gds")
    ap.add_argument("--trim", default="build/gds/sapdrive_trim.gds")
    ap.add_argument("--out", default="build/gds/sapdrive.gds")
    ap.add_argument("--floorplan", choices=FLOORPLANS, default="auto")
    a = ap.parse_args()
    trim = a.trim if a.trim and os.path.exists(a.trim) else None
    r = build(a.core, trim, a.out, a.floorplan)
    with open(os.path.splitext(a.out)[0] + ".floorplan.json", "w") as f:   # for docs/plot_macro.py
        json.dump({k: r[k] for k in ("w", "h", "pins", "dac", "trim", "core", "tracks", "mode")}, f, indent=1)
    area = r["w"] * r["h"]
    print(f"sapdrive: {r['w']:.2f} x {r['h']:.2f} um = {area:.0f} um2 (target 10,000 um2) -> {a.out}")
    print("  floorplan: the DAC " + r["mode"] + " the core ("
          + ", ".join(f"{m} {v:.0f} um2" for m, v in sorted(r["areas"].items())) + ")")
    cx, cy, cw, ch = r["core"]
    print(f"  core sapdrive_core {cw:.2f} x {ch:.2f} um at ({cx:.2f}, {cy:.2f})")
    dx, dy, dw, dh = r["dac"]
    print(f"  DAC  sapdrive_trim {dw:.2f} x {dh:.2f} um at ({dx:.2f}, {dy:.2f})"
          + ("" if r["trim"] else f"  [place kept: no {a.trim}; vbt, trima, trimb and t4..t0 open]"))
    for n in PINS:
        if n in r["pins"]:
            x1, x2 = r["pins"][n]
            w = x2 - x1
            note = f"  {w * MET4_MA:5.2f} mA at {MET4_MA} mA/um" if n in WIDE_NETS else ""
            print(f"  pin {n:6s} bottom met4 x {x1:7.2f}-{x2:7.2f}  width {w:4.2f} um{note}")
        else:
            print(f"  pin {n:6s} missing")
    for n, w in r["narrow"].items():
        print(f"  {n:4s} narrowest met4 from pin to the core's column: {w:4.2f} um, {w * MET4_MA:5.2f} mA"
              " (no via on the way)")
    for n, c in r["vias"].items():
        print(f"  track {n:6s} y {r['tracks'][n]:6.2f}  via3 {c}")
    short = [n for n in WIDE_NETS if n in r["narrow"] and r["narrow"][n] * MET4_MA < PEAK_MA]
    thin = {p: w for p, w in r["core_cols"].items() if PIN_OF.get(p) == ("core", p) and p in WIDE_NETS
            and w * MET4_MA < PEAK_MA}
    for p, w in thin.items():
        print(f"  note: the core's own {p} column is {w:.2f} um of met4, {w * MET4_MA:.2f} mA < {PEAK_MA} mA peak")
    if short:
        raise SystemExit(f"pins too narrow for {PEAK_MA} mA: {short}")


if __name__ == "__main__":
    main()
