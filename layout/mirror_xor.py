"""Mirrored XOR of th_lanes' array region: lane B's half (x > 0) mirrored about the array's axis, XORed with
lane A's half, area per layer; in the whole region and above the ring's lower edge (the bottom plates' buses
below the array left out).

    python3 layout/mirror_xor.py [GDS]          # default build/gds/th_lanes.gds
"""

import sys
from pathlib import Path

import gdstk

from th_lanes import EDGE, P, PLATE, XL

ROOT = Path(__file__).resolve().parent.parent
# array region: out to the lanes' inner edge, from the grounded Metal5 line below the array to the bottom-plate
# buses above it
Y_RING = -(EDGE + PLATE + 2 * P + 9.07 / 2 + 0.6)
X_MAX, Y_MIN, Y_MAX = XL - 1.0, Y_RING - 11.5, -Y_RING + 5.1
LAYERS = {"Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}


def main(path):
    lib = gdstk.read_gds(str(path))
    top = [c for c in lib.top_level() if c.name == "th_lanes"][0]
    flat = top.copy("flat").flatten()
    print("# mirrored XOR of", path, "(um2: whole region, above the ring's lower edge)")
    for name, (ly, dt) in LAYERS.items():
        polys = [p for p in flat.polygons if p.layer == ly and p.datatype == dt]
        areas = []
        for y0 in (Y_MIN, Y_RING):
            a = gdstk.boolean(polys, gdstk.rectangle((-X_MAX, y0), (0.0, Y_MAX)), "and")
            b = gdstk.boolean(polys, gdstk.rectangle((0.0, y0), (X_MAX, Y_MAX)), "and")
            b = [p.mirror((0, 0), (0, 1)) for p in b]
            areas.append(sum(p.area() for p in gdstk.boolean(a, b, "xor")))
        print(f"{name} {areas[0]:.1f} {areas[1]:.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "th_lanes.gds")
