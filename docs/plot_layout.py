# ==================================================================================================
# plot_layout.py: docs/layout.png, a picture of the drawn core from its GDS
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
    fig, ax = plt.subplots(figsize=(6.0, 6.0 * top.dbbox().height() / top.dbbox().width()), dpi=110)
    draw_layers(ax, ly, top, DRAW)
    b = top.dbbox()
    ax.set_xlim(b.left, b.right)
    ax.set_ylim(b.bottom, b.top)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"sapdrive_core, {b.width():.0f} x {b.height():.0f} um", fontsize=9)
    ax.tick_params(labelsize=7)
    save(fig, png, "plot_layout")


# ---- shared with docs/plot_macro.py --------------------------------------------------------------
def draw_layers(ax, ly, top, draw):
    """Each (layer, colour, alpha) of draw: the top cell's flattened, merged shapes."""
    for (layer, dt), colour, alpha in draw:
        idx = ly.find_layer(layer, dt)
        if idx is None:
            continue
        region = db.Region(top.begin_shapes_rec(idx)).merged()
        polys = [[(pt.x * ly.dbu, pt.y * ly.dbu) for pt in p.to_simple_polygon().each_point()]
                 for p in region.each()]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))


def save(fig, png, tool):
    fig.tight_layout()
    fig.savefig(png)
    print(f"{tool}: {png} ({os.path.getsize(png) // 1024} kB)")


def cli(main, tool):
    if len(sys.argv) != 3:
        raise SystemExit(f"usage: {tool}.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    cli(main, "plot_layout")
