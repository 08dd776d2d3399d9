"""Generator of docs/plots/th_lanes_layout.png: the drawn lanes, read from build/gds/th_lanes.gds (made by
`make layout`, layout/th_lanes.py) and drawn with matplotlib, a few layers, flattened.

    python3 layout/plot_layout.py
"""

from pathlib import Path

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "th_lanes.gds"
OUT = ROOT / "docs" / "plots" / "th_lanes_layout.png"

# (layer, datatype): name, colour, alpha; drawn bottom first
LAYERS = [((31, 0), "NWell", "#c8e6c9", 0.6), ((1, 0), "Activ", "#2e7d32", 0.7), ((5, 0), "GatPoly", "#d32f2f", 0.7),
          ((44, 0), "ThickGateOx", "#8d6e63", 0.25), ((128, 0), "rhigh body", "#6a1b9a", 0.8),
          ((10, 0), "Metal2", "#1e88e5", 0.35), ((30, 0), "Metal3", "#00acc1", 0.45),
          ((50, 0), "Metal4", "#fb8c00", 0.5), ((67, 0), "Metal5", "#9e9e9e", 0.45), ((36, 0), "MIM", "#fdd835", 0.5),
          ((126, 0), "TopMetal1", "#5d4037", 0.35), ((134, 0), "TopMetal2", "#e91e63", 0.35)]


def main():
    lib = gdstk.read_gds(str(GDS))
    top = [c for c in lib.top_level() if c.name == "th_lanes"][0]
    flat = top.copy("flat").flatten()
    fig, ax = plt.subplots(figsize=(7, 8.2), dpi=110)
    for (ly, dt), name, colour, alpha in LAYERS:
        polys = [p.points for p in flat.polygons if p.layer == ly and p.datatype == dt]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for lab in flat.labels:
        if lab.texttype == 2:
            ax.annotate(lab.text, lab.origin, fontsize=4.5, ha="center", va="bottom")
        elif lab.texttype == 25:     # a net named in the top cell, no port (the bottom plates)
            ax.annotate(lab.text, lab.origin, fontsize=4.5, ha="center", va="bottom", style="italic")
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0 - 5, x1 + 5)
    ax.set_ylim(y0 - 5, y1 + 5)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("th_lanes (layout/th_lanes.py): lane A | common-centroid array | lane B", fontsize=8)
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.07), ncol=6, fontsize=6, frameon=False)
    fig.tight_layout()
    fig.savefig(OUT)
    print(OUT, OUT.stat().st_size // 1024, "KiB")


if __name__ == "__main__":
    main()
