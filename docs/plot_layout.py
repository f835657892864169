# ==================================================================================================
# plot_layout.py: docs/layout.png (docs/layout_trim.png), a picture of a drawn block from its GDS
# ==================================================================================================
# Usage: python3 docs/plot_layout.py build/gds/sapdrive_core.gds docs/layout.png
# Draws nwell, diffusion and taps, poly, metal3 tracks and metal4 columns, with the group names
# from layout/sapdrive_core.py. Generated picture; this script is its generator.

import os
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

# ---- layers: (GDS layer, datatype), colour, alpha ------------------------------------------------
DRAW = [
    ((64, 20), "#f3e6a0", 0.6),   # nwell
    ((65, 20), "#3a9d3a", 0.9),   # diffusion
    ((65, 44), "#1f5f1f", 0.9),   # taps (guard rings)
    ((66, 20), "#c0392b", 0.7),   # poly
    ((70, 20), "#2e86c1", 0.35),  # metal3 tracks
    ((71, 20), "#7d3c98", 0.35),  # metal4 columns
]


def main(gds, png):
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    b = top.dbbox()
    if b.width() > 3 * b.height():                 # a flat block (the DAC under the core): wider,
        size = (12.0, 12.0 * b.height() / b.width() + 0.9)   # room for the title and the axis
    else:
        size = (6.0, 6.0 * b.height() / b.width())
    fig, ax = plt.subplots(figsize=size, dpi=110)
    for (layer, dt), colour, alpha in DRAW:
        idx = ly.find_layer(layer, dt)
        if idx is None:
            continue
        region = db.Region(top.begin_shapes_rec(idx)).merged()
        polys = []
        for p in region.each():
            pts = [(pt.x * ly.dbu, pt.y * ly.dbu) for pt in p.to_simple_polygon().each_point()]
            polys.append(pts)
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    ax.set_xlim(b.left, b.right)
    ax.set_ylim(b.bottom, b.top)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{top.name}, {b.width():.0f} x {b.height():.0f} um", fontsize=9)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plot_layout: {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
