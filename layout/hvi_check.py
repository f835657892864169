# ==================================================================================================
# hvi_check.py: hvi around every diffusion and tap by 0.18 um (the kit's rule diff/tap.22)
# ==================================================================================================
# Usage: python3 layout/hvi_check.py CELL.gds ...
# The sign-off's KLayout deck does not check diff/tap.22, so this check stands in for it on the
# drawn core, DAC and macro. Each diffusion and tap of the top cell, flattened and grown by
# 0.18 um, must lie inside hvi; what sticks out is a miss, an edge on hvi's edge included. Exit 1
# on a miss, on a file that does not read, or on a cell with no hvi or no diffusion.

import sys

import klayout.db as db

# ---- the rule ------------------------------------------------------------------------------------
RULE  = "diff/tap.22"
ENC   = 0.18      # um, hvi around diffusion or tap
LAYER = {"diff": (65, 20), "tap": (65, 44), "hvi": (75, 20)}


# ---- one cell ------------------------------------------------------------------------------------
def misses(path):
    """The places (um boxes) where a diffusion or tap is nearer than ENC to hvi's edge."""
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*LAYER[name])))

    hvi = region("hvi")
    dt = region("diff") + region("tap")
    if hvi.is_empty() or dt.is_empty():
        raise SystemExit(f"{RULE} {top.name}: no hvi or no diffusion in {path}; "
                         "the check did not run")
    grown = dt.sized(round(ENC / ly.dbu))
    out = (grown - hvi).merged()
    return top.name, [p.bbox().to_dtype(ly.dbu) for p in out.each()]


# ---- all cells -----------------------------------------------------------------------------------
def main(paths):
    if not paths:
        raise SystemExit("usage: hvi_check.py CELL.gds ...")
    bad = 0
    for path in paths:
        name, places = misses(path)
        bad += len(places)
        where = ", ".join(f"({b.left:.3f}, {b.bottom:.3f})-({b.right:.3f}, {b.top:.3f})"
                          for b in places[:4])
        more = f" and {len(places) - 4} more" if len(places) > 4 else ""
        print(f"{RULE} {name}: {len(places)} places where hvi encloses a diffusion or tap by less "
              f"than {ENC} um" + (f": {where}{more}" if places else ""))
    print(f"{RULE}: {'PASS' if bad == 0 else 'FAIL'} on {len(paths)} cells")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
