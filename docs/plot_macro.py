# ==================================================================================================
# plot_macro.py: docs/macro.png, a picture of the whole macro sapdrive from its GDS
# ==================================================================================================
# Usage: python3 docs/plot_macro.py build/gds/sapdrive.gds docs/macro.png
# Draws nwell, diffusion, metal3 and metal4 of the flattened macro, the outlines of the core and
# the DAC (or the DAC's kept place, from build/gds/sapdrive.floorplan.json, which
# layout/sapdrive_macro.py writes) and the pins at the bottom edge. Generated picture; this script
# is its generator.

import argparse
import json
import os

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

from matplotlib.collections import PolyCollection  # noqa: E402

# ---- layers: (GDS layer, datatype), colour, alpha ------------------------------------------------
DRAW = [
    ((64, 20), "#f3e6a0", 0.6),   # nwell
    ((65, 20), "#3a9d3a", 0.8),   # diffusion
    ((89, 44), "#e59866", 0.6),   # MIM capacitors
    ((70, 20), "#2e86c1", 0.35),  # metal3
    ((71, 20), "#7d3c98", 0.45),  # metal4
]
WIDE = ("out", "vdd", "vss")


def main(gds, png):
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    plan_path = os.path.splitext(gds)[0] + ".floorplan.json"
    plan = json.load(open(plan_path)) if os.path.exists(plan_path) else None
    b = top.dbbox()
    fig, ax = plt.subplots(figsize=(5.0, 5.0 * b.height() / b.width() * 0.92), dpi=100)
    for (layer, dt), colour, alpha in DRAW:
        ax.add_collection(PolyCollection(polygons(ly, top, layer, dt), facecolors=colour,
                                         edgecolors="none", alpha=alpha))
    for inst in top.each_inst():
        ib = inst.dbbox()
        ax.add_patch(Rectangle((ib.left, ib.bottom), ib.width(), ib.height(), fill=False, lw=0.8, ec="k"))
        ax.text(ib.left + 1, ib.top - 1, f"{inst.cell.name}\n{ib.width():.1f} x {ib.height():.1f} um",
                fontsize=6, va="top", bbox=dict(fc="white", ec="none", alpha=0.75, pad=1))
    if plan and not plan["trim"]:
        x, y, w, h = plan["dac"]
        ax.add_patch(Rectangle((x, y), w, h, fill=False, lw=0.8, ls="--", ec="k"))
        ax.text(x + w / 2, y + h / 2, f"DAC's place kept\n{w:.0f} x {h:.0f} um", fontsize=6,
                ha="center", va="center")
    ax.add_patch(Rectangle((b.left, b.bottom), b.width(), b.height(), fill=False, lw=1.0, ec="#555555"))
    if plan:
        for i, (names, x) in enumerate(pin_groups(plan["pins"])):
            ax.annotate("/".join(names), (x, 0), xytext=(x, -4 - 5 * (i % 2)), fontsize=6, ha="center",
                        va="top", fontweight="bold" if set(names) & set(WIDE) else "normal",
                        arrowprops=dict(arrowstyle="-", lw=0.4))
    ax.set_xlim(b.left - 2, b.right + 2)
    ax.set_ylim(b.bottom - 14, b.top + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um", fontsize=7)
    ax.set_title(f"sapdrive, {b.width():.1f} x {b.height():.1f} um = {b.width() * b.height():,.0f} um2"
                 "  (pins on met4 at the bottom edge)", fontsize=7)
    ax.tick_params(labelsize=6)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plot_macro: {png} ({os.path.getsize(png) // 1024} kB)")


def pin_groups(pins, near=4.0):
    """Pins in x order, those closer than near um to the last one named together: (names, x)."""
    groups = []
    for name, (x1, x2) in sorted(pins.items(), key=lambda kv: kv[1][0]):
        if groups and x1 - groups[-1][2] < near:
            groups[-1][0].append(name)
            groups[-1][2] = x2
        else:
            groups.append([[name], x1, x2])
    return [(names, (x1 + x2) / 2) for names, x1, x2 in groups]


def polygons(ly, top, layer, datatype):
    """The flattened, merged shapes of one layer, as point lists in um."""
    idx = ly.find_layer(layer, datatype)
    region = db.Region(top.begin_shapes_rec(idx)).merged() if idx is not None else db.Region()
    return [[(pt.x * ly.dbu, pt.y * ly.dbu) for pt in p.to_simple_polygon().each_point()]
            for p in region.each()]


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="docs/macro.png from the macro's GDS")
    ap.add_argument("gds")
    ap.add_argument("png")
    args = ap.parse_args()
    main(args.gds, args.png)
