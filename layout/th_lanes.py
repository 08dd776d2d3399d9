"""th_lanes drawn: the two ping-pong sampler lanes of ullage-track on IHP SG13G2 (gdstk).

Writes build/gds/th_lanes.gds (architecture, "Layout of th_lanes"). The one source of the layout:
devices are the kit's KLayout PCells, made one at a time by `klayout -zz -r` into build/layout/pcells/
(a cache, remade when missing), placed and strapped here by hand. No router, no generator library.

Hierarchy: one bootstrap_sw unit cell, one boost_sw unit cell (each a row of devices under a channel
of M3 tracks, one track a net, with its boost capacitor beside), the sampling-capacitor array
(16 units common-centroid, ringed by dummies), the vbh block, then the top: lane A left of the
array, lane B its mirror on the right.

Metals: M1 device stripes, M2 risers from every stripe and gate to its net's M3 track, M3 tracks,
M4 lane buses (vertical) and straps, M5 MIM bottom plates and their buses (and lane B's top plates where
they pass under lane A's), TopMetal1 MIM top plates, the top-plate buses and grounded shields, TopMetal2
the array's column lines, the lines that join each lane's top-plate buses above and below the array, and
a grounded shield on the array's axis.

    python3 layout/th_lanes.py            # build/gds/th_lanes.gds
"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PCELLS = BUILD / "layout" / "pcells"
GRID = 0.005

# kit layers (layer, datatype): the kit's layer map
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "M1": (8, 0), "M2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "M3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "TGO": (44, 0), "Via3": (49, 0), "M4": (50, 0), "Via4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0), "PolyRes": (128, 0),
}
TEXT = {"M3": (30, 25), "M4": (50, 25), "M5": (67, 25)}   # text purpose: names a net, no port (Magic: noport)
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2), "M5": (67, 2), "TM1": (126, 2), "TM2": (134, 2)}
DROP = {(40, 0), (63, 0), (51, 0)}      # PCell substrate marker, text and heat layers: no device of ours needs them


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    ly, dt = L[layer] if isinstance(layer, str) else layer
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))


def label(cell, metal, text, x, y, w=0.2, h=0.2):
    """A port: a pin shape and its text on the metal's pin purpose (the metal itself is drawn apart)."""
    ly, dt = PIN[metal]
    rect(cell, (ly, dt), x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=ly, texttype=dt))


def name_net(cell, metal, text, x, y):
    """A net name on the metal's text purpose (no pin shape): the net keeps the name in an extraction that
    fails to match, and is no port of the cell."""
    ly, dt = TEXT[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=ly, texttype=dt))


# ---------------------------------------------------------------- vias
def via(cell, lo, x, y, w=0.0, h=0.0, n=1):
    """A via from metal lo to the one above at (x, y), with enclosing pads; n x n cuts."""
    cut, top = {"M1": ("Via1", "M2"), "M2": ("Via2", "M3"), "M3": ("Via3", "M4"), "M4": ("Via4", "M5")}[lo]
    s, p = 0.19, 0.41
    span = s + (n - 1) * p
    for i in range(n):
        for j in range(n):
            cx = x - span / 2 + s / 2 + i * p
            cy = y - span / 2 + s / 2 + j * p
            rect(cell, cut, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)
    e = max(0.05, (0.4 - span) / 2)     # pads of at least 0.4 um square: M2-M5 area >= 0.144 um2 (M4.d)
    rect(cell, lo, x - max(span / 2 + e, w / 2), y - max(span / 2 + e, h / 2), x + max(span / 2 + e, w / 2), y + max(span / 2 + e, h / 2))
    rect(cell, top, x - max(span / 2 + e, w / 2), y - max(span / 2 + e, h / 2), x + max(span / 2 + e, w / 2), y + max(span / 2 + e, h / 2))


def stack(cell, lo, hi, x, y, n=1):
    order = ["M1", "M2", "M3", "M4", "M5"]
    for m in order[order.index(lo):order.index(hi)]:
        via(cell, m, x, y, n=n)


def topvia1(cell, x, y):
    """M5 pad, TopVia1, TopMetal1 pad (TV1.c 0.1, TV1.d 0.42, TM1.a 1.64)."""
    rect(cell, "TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(cell, "M5", x - 0.36, y - 0.36, x + 0.36, y + 0.36)
    rect(cell, "TM1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def topvia2(cell, x, y):
    """TopMetal1 pad, TopVia2, TopMetal2 pad."""
    rect(cell, "TV2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    rect(cell, "TM1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    rect(cell, "TM2", x - 1.05, y - 1.05, x + 1.05, y + 1.05)


# ---------------------------------------------------------------- kit PCells, one at a time
GEN = r'''
import os, sys, pya
kp = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(kp, "python"))
sys.path.append(os.path.join(kp, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib
params = dict(kv.split("=", 1) for kv in pcell_params.split(";") if kv)
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(cell_name)
dev = ly.create_cell(pcell_name, "SG13_dev", params)
if dev is None:
    raise SystemExit("no PCell " + pcell_name)
top.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
top.flatten(True)
ly.write(out_path)
'''


_CELLS = {}


def pcell(name, **params):
    """The kit's PCell `name` with params (strings such as '2u'), as a gdstk cell, cached in build/."""
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key in _CELLS:
        return _CELLS[key]
    path = PCELLS / f"{key}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        gen = PCELLS / "gen.py"
        gen.write_text(GEN)
        env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-r", str(gen), "-rd", f"pcell_name={name}", "-rd", f"cell_name={key}",
                        "-rd", "pcell_params=" + ";".join(f"{k}={v}" for k, v in params.items()),
                        "-rd", f"out_path={path}"], check=True, env=env)
    lib = gdstk.read_gds(str(path))
    src = [c for c in lib.cells if c.name == key][0]
    cell = gdstk.Cell(key)
    for p in src.polygons:
        if (p.layer, p.datatype) not in DROP and p.datatype != 2:
            cell.add(p.copy())
    _CELLS[key] = cell
    return cell


def shapes(cell, layer):
    ly, dt = L[layer]
    out = set()
    for p in cell.polygons:
        if p.layer == ly and p.datatype == dt:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(out)


# ---------------------------------------------------------------- a unit cell: a row of devices under a channel
class Row:
    """Devices in one row (actives from y = 0 up), each stripe and gate raised on M2 to its net's M3 track.

    Source/drain stripes alternate S (even) and D (odd); every stripe gets a Via1 near its top and an M2
    riser; the gates of a device are joined by a poly bar under the active, contacted to an M1 bar that
    ends in a Via1 left of the device, whose riser passes beside it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.x = 0.0
        self.risers = []          # (x, y_start, net)
        self.top = 0.0
        self.wells = []           # (x0, x1, y1, net)
        self.kind_last = None
        self.well_open = None

    def gap(self, g):
        self.x += g

    def mos(self, dev, d, g, s, kind="n"):
        """Place PCell dev: drain d, gate g, source s (stripes: S even, D odd)."""
        stripes = [b for b in shapes(dev, "M1") if b[1] <= 0.001]
        stripes = sorted({(b[0], b[2]): b for b in stripes}.values())
        gates = sorted({(b[0], b[2]): b for b in shapes(dev, "GatPoly")}.values())
        act = max(shapes(dev, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        wf = act[3]
        x0 = snap(self.x + 0.8)
        self.cell.add(gdstk.Reference(dev, (x0, 0)))
        c = self.cell
        # gate: poly bar under the active, contacts at each finger, M1 bar, Via1 on its left end
        gl = x0 + gates[0][0] - 0.1
        gr = x0 + gates[-1][2] + 0.1
        rect(c, "GatPoly", gl, -0.60, gr, -0.16)
        for gx0, _, gx1, _ in gates:
            cx = x0 + (gx0 + gx1) / 2
            rect(c, "Cont", cx - 0.08, -0.46, cx + 0.08, -0.30)
        xg = x0 - 0.45
        rect(c, "M1", xg - 0.145, -0.51, x0 + (gates[-1][0] + gates[-1][2]) / 2 + 0.13, -0.25)
        rect(c, "Via1", xg - 0.095, -0.475, xg + 0.095, -0.285)
        self.risers.append((xg, -0.525, g))
        # stripes
        for i, (sx0, _, sx1, _) in enumerate(stripes):
            cx = x0 + (sx0 + sx1) / 2
            yc = wf - 0.25 if wf >= 0.5 else wf / 2
            rect(c, "M1", cx - 0.105, yc - 0.145, cx + 0.105, yc + 0.145)
            rect(c, "Via1", cx - 0.095, yc - 0.095, cx + 0.095, yc + 0.095)
            self.risers.append((cx, yc - 0.145, s if i % 2 == 0 else d))
        self.top = max(self.top, wf + 0.18)
        self.x = x0 + act[2]
        return x0, x0 + act[2]

    def tap(self, kind, net, h=2.0):
        """A substrate (p) or well (n) tie column: Activ 0.5 wide, contacts, M1, Via1, riser."""
        x0 = snap(self.x + 0.6)
        c = self.cell
        rect(c, "Activ", x0, 0, x0 + 0.5, h)
        if kind == "p":
            rect(c, "pSD", x0 - 0.1, -0.1, x0 + 0.6, h + 0.1)
        n = int((h - 0.14 - 0.16) // 0.36) + 1
        for i in range(n):
            y = 0.15 + i * 0.36
            rect(c, "Cont", x0 + 0.17, y, x0 + 0.33, y + 0.16)
        rect(c, "M1", x0 + 0.1, 0.1, x0 + 0.4, h - 0.1)
        yc = h - 0.3
        rect(c, "Via1", x0 + 0.155, yc - 0.095, x0 + 0.345, yc + 0.095)
        self.risers.append((x0 + 0.25, yc - 0.145, net))
        self.top = max(self.top, h)
        self.x = x0 + 0.5
        return x0, x0 + 0.5

    def res(self, dev, top_net, bot_net):
        """A rhigh PCell hanging down from the row: its upper terminal at y = -1.0, the lower one
        raised by an M2 riser beside the body."""
        body = shapes(dev, "PolyRes")[0]
        length = body[3] - body[1]
        x0 = snap(self.x + 0.8)
        yo = -1.0 - (length + 0.28)
        self.cell.add(gdstk.Reference(dev, (x0, yo)))
        c = self.cell
        rect(c, "Via1", x0 + 0.155, -1.095, x0 + 0.345, -0.905)
        self.risers.append((x0 + 0.25, -1.145, top_net))
        yb = yo - 0.28
        rect(c, "M1", x0 + 0.02, yb - 0.13, x0 + 1.45, yb + 0.13)
        rect(c, "Via1", x0 + 1.105, yb - 0.095, x0 + 1.295, yb + 0.095)
        self.risers.append((x0 + 1.2, yb - 0.145, bot_net))
        self.x = x0 + 1.45
        self.bottom = min(getattr(self, "bottom", 0.0), yo - 0.7)
        return x0

    def channel(self, order, pitch=0.8, width=0.4, full=(), y0=None, reach=None):
        """M3 tracks, one a net in `order` (bottom first); nets in `full` span the whole row, nets in
        `reach` from x = 0 to at least the given x (where the lane's buses meet them)."""
        c = self.cell
        base = snap(self.top + 1.2) if y0 is None else y0
        self.tracks = {net: snap(base + i * pitch) for i, net in enumerate(order)}
        span = {}
        for x, ys, net in self.risers:
            ty = self.tracks[net]
            rect(c, "M2", x - 0.14, ys, x + 0.14, ty + 0.2)
            rect(c, "Via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
        self.width = snap(self.x + 0.8)
        for net, ty in self.tracks.items():
            lo, hi = (0.0, self.width) if net in full else span.get(net, (0.0, 0.0))
            if reach and net in reach:
                lo, hi = 0.0, max(hi, reach[net])
            rect(c, "M3", lo - 0.3, ty - width / 2, hi + 0.3, ty + width / 2)
            span[net] = (lo - 0.3, hi + 0.3)
        self.span = span
        self.chan_top = snap(base + (len(order) - 1) * pitch + width / 2)
        return self.tracks

    def well(self, x0, x1, y1):
        rect(self.cell, "NWell", x0 - 0.4, -0.4, x1 + 0.4, y1 + 0.4)


def cap_block(cell, capdev, side, x, y, tracks, track_span, top_net="ct", bot_net="cb"):
    """Place a cmim PCell beside a channel, its MIM's near edge at x (side "right": the cap lies right
    of x; "left": left of x) and its lowest MIM edge at y; tie its bottom plate (M5) to the bot_net
    track and its top plate (TopMetal1) to the top_net track, both reached from the channel's side."""
    w = capdev.bounding_box()[1][0] - 0.6
    d = 1 if side == "right" else -1
    cell.add(gdstk.Reference(capdev, (x if d > 0 else x - w, y)))
    yb, yt = tracks[bot_net], tracks[top_net]
    near = (lambda net: track_span[net][1]) if d > 0 else (lambda net: track_span[net][0])
    # bottom plate: an M5 tab out of the plate's near edge, Via4/Via3 down to the M3 track
    rect(cell, "M5", x - d * 2.2, yb - 0.3, x - d * 0.6, yb + 0.3)
    xv = x - d * 1.8
    via(cell, "M4", xv, yb)
    via(cell, "M3", xv, yb)
    rect(cell, "M3", near(bot_net) - d * 0.1, yb - 0.2, xv, yb + 0.2)
    # top plate: TopMetal1 out of the MIM to the channel's side, TopVia1 to an M5 pad, Via4/Via3 down
    xt = x - d * 4.0
    rect(cell, "TM1", xt - d * 0.82, yt - 0.9, x + d * 3.0, yt + 0.9)
    topvia1(cell, xt, yt)
    rect(cell, "M5", xt - d * 1.0, yt - 0.36, xt + d * 0.36, yt + 0.36)
    via(cell, "M4", xt - d * 0.7, yt)
    via(cell, "M3", xt - d * 0.7, yt)
    rect(cell, "M3", near(top_net) - d * 0.1, yt - 0.2, xt - d * 0.7, yt + 0.2)


# ---------------------------------------------------------------- the switch unit cells
PORTS = ["vss", "vdd", "a", "b", "ck", "ckb"]
# the port tracks, bottom first: b (a top plate in Tp and Tn) lowest, shielded from a by vss and from the
# clock tracks by a and vdd; b and a reach only as far as the lane buses that meet them (BUS_X), not the
# whole row, so a top plate runs beside the phase tracks for some 12 um, not 50
PORT_ORDER = ["b", "vss", "a", "vdd", "ck", "ckb"]
PORT_REACH = {"b": 12.5, "a": 16.0}


def bootstrap_sw():
    """bootstrap_sw (cells/bootstrap_sw.spice): 11 MOS and the 1 pF boost capacitor."""
    r = Row("bootstrap_sw")
    r.tap("p", "vss")
    r.gap(0.4)
    r.mos(pcell("nmos", w="36u", l="0.13u", ng="12"), "a", "g", "b")          # Msw
    r.mos(pcell("nmos", w="4u", l="0.13u", ng="2"), "cb", "g", "a")           # Mcba
    r.mos(pcell("nmos", w="6u", l="0.13u", ng="2"), "cb", "ck", "a")          # Mcbs
    r.mos(pcell("nmos", w="8u", l="0.13u", ng="2"), "x", "ck", "cb")          # Mx1
    r.mos(pcell("nmos", w="1u", l="0.13u", ng="1"), "x", "g", "cb")           # Mx2
    r.mos(pcell("nmos", w="4u", l="0.13u", ng="2"), "cb", "ckb", "vss")       # Mcb
    r.gap(0.4)
    r.tap("p", "vss")
    # n-well on ct: Mct, Mtg and their tie
    r.gap(1.0)
    w0 = r.x + 0.8
    r.mos(pcell("pmos", w="6u", l="0.13u", ng="2"), "ct", "g", "vdd")         # Mct (well ct)
    r.mos(pcell("pmos", w="24u", l="0.13u", ng="8"), "g", "x", "ct")          # Mtg (well ct)
    r.gap(0.4)
    r.tap("n", "ct")
    r.well(w0, r.x, 3.0)
    r.gap(1.4)
    r.mos(pcell("nmos", w="16u", l="0.13u", ng="4"), "y", "ckb", "vss")       # Mdn
    r.gap(0.4)
    r.tap("p", "vss")
    r.gap(1.6)
    r.mos(pcell("nmosHV", w="30u", l="0.45u", ng="10"), "g", "vdd", "y")      # Mdnh (hv cascode)
    r.gap(1.6)
    r.tap("p", "vss")
    # n-well on vdd: Mpx and its tie
    r.gap(1.6)
    w0 = r.x + 0.8
    r.mos(pcell("pmos", w="1u", l="0.13u", ng="1"), "x", "ck", "vdd")         # Mpx (well vdd)
    r.gap(0.4)
    r.tap("n", "vdd")
    r.well(w0, r.x, 2.0)
    order = PORT_ORDER + ["y", "x", "cb", "g", "ct"]
    r.channel(order, full=["vss", "vdd", "ck", "ckb"], reach=PORT_REACH)
    cap = pcell("cmim", w="25.8u", l="25.8u")
    cap_block(r.cell, cap, "right", r.width + 6.0, r.tracks["vss"] - 1.5, r.tracks, r.span)
    return r


def boost_sw():
    """boost_sw (cells/boost_sw.spice): 15 MOS and the 0.35 pF boost capacitor."""
    r = Row("boost_sw")
    r.tap("p", "vss")
    r.gap(0.4)
    r.mos(pcell("nmos", w="36u", l="0.13u", ng="12"), "a", "g", "b")          # Msw
    r.mos(pcell("nmos", w="8u", l="0.13u", ng="2"), "cb", "ckb", "vss")       # Mcb1
    r.mos(pcell("nmos", w="12u", l="0.13u", ng="3"), "cb", "ckd", "vss")      # Mcb2
    r.mos(pcell("nmos", w="1.5u", l="0.25u", ng="1"), "ckm", "ckb", "vss")    # Md1n
    r.mos(pcell("nmos", w="3u", l="0.13u", ng="1"), "ckd", "ckm", "vss")      # Md2n
    r.mos(pcell("nmos", w="8u", l="0.13u", ng="2"), "x", "ck", "cb")          # Mx1
    r.gap(0.4)
    r.tap("p", "vss")
    # n-well on vdd: the NOR's pMOS, the delay inverters' pMOS, Mpx, and the tie
    r.gap(1.0)
    w0 = r.x + 0.8
    r.mos(pcell("pmos", w="8u", l="0.13u", ng="2"), "cbm", "ckb", "vdd")      # Mcbp1
    r.mos(pcell("pmos", w="8u", l="0.13u", ng="2"), "cb", "ckd", "cbm")       # Mcbp2
    r.mos(pcell("pmos", w="3u", l="0.25u", ng="1"), "ckm", "ckb", "vdd")      # Md1p
    r.mos(pcell("pmos", w="4u", l="0.13u", ng="1"), "ckd", "ckm", "vdd")      # Md2p
    r.mos(pcell("pmos", w="1u", l="0.13u", ng="1"), "x", "ck", "vdd")         # Mpx
    r.gap(0.4)
    r.tap("n", "vdd")
    r.well(w0, r.x, 4.0)
    r.gap(1.4)
    r.mos(pcell("nmos", w="16u", l="0.13u", ng="4"), "y", "ckb", "vss")       # Mdn
    r.gap(0.4)
    r.tap("p", "vss")
    r.gap(1.6)
    r.mos(pcell("nmosHV", w="30u", l="0.45u", ng="10"), "g", "vdd", "y")      # Mdnh (hv cascode)
    r.gap(1.6)
    r.tap("p", "vss")
    # n-well on ct: Mct, Mtg and their tie
    r.gap(1.6)
    w0 = r.x + 0.8
    r.mos(pcell("pmos", w="4u", l="0.13u", ng="2"), "ct", "g", "vdd")         # Mct (well ct)
    r.mos(pcell("pmos", w="24u", l="0.13u", ng="8"), "g", "x", "ct")          # Mtg (well ct)
    r.gap(0.4)
    r.tap("n", "ct")
    r.well(w0, r.x, 3.0)
    order = PORT_ORDER + ["y", "ckm", "ckd", "cbm", "x", "cb", "g", "ct"]
    r.channel(order, full=["vss", "vdd", "ck", "ckb"], reach=PORT_REACH)
    cap = pcell("cmim", w="15.3u", l="15.3u")
    cap_block(r.cell, cap, "right", r.width + 6.0, r.tracks["vss"] - 1.5, r.tracks, r.span)
    return r


def vbh_block():
    """The vbh level (cells/th_lanes.spice): divider XRH1/XRH2 with XCHG, follower XMHF, bleeder XRHB, XCHB.
    The 2 pF XCHB lies left of the channel, XCHG right of it; the resistors hang below the row."""
    r = Row("vbh_block")
    r.tap("p", "vss")
    r.gap(0.4)
    r.mos(pcell("nmos", w="10u", l="1u", ng="2"), "vdd", "vbg", "vbh")        # XMHF follower
    r.gap(0.4)
    r.tap("p", "vss")
    r.gap(0.6)
    r.res(pcell("rhigh", w="0.5u", l="11u"), "vdd", "vbg")                    # XRH1
    r.gap(0.6)
    r.res(pcell("rhigh", w="0.5u", l="51u"), "vbg", "vss")                    # XRH2
    r.gap(0.6)
    r.res(pcell("rhigh", w="0.5u", l="31u"), "vbh", "vss")                    # XRHB
    r.gap(0.4)
    r.tap("p", "vss")
    r.channel(["vss", "vdd", "vbg", "vbh"], full=["vss", "vdd", "vbh"])
    y0 = r.tracks["vss"] - 1.5
    cap_block(r.cell, pcell("cmim", w="36u", l="36u"), "left", -6.5, y0, r.tracks, r.span, top_net="vbh", bot_net="vss")
    cap_block(r.cell, pcell("cmim", w="18u", l="18u"), "right", r.width + 6.0, y0, r.tracks, r.span, top_net="vbg", bot_net="vss")
    return r


# ---------------------------------------------------------------- the top: lanes, array, vbh, rails
XL = 57.0           # a lane's inner edge from the array's axis (Vn, 53.1 um out, stays clear of the lane's tracks)
BUSES = ["topp", "topn", "vss", "inp", "inn", "bp", "bn", "vcm", "vbh", "vdd", "phi2b", "phi2", "phi1b", "phi1",
         "phi1eb", "phi1e"]
BUS_X = {net: 2.0 + 1.6 * k for k, net in enumerate(BUSES)}    # lane-local x of each Metal4 bus (0.8 wide)
Y_TOP = {"vss": 0.0, "vdd": 0.0, "vcm": 0.0, "inp": 0.0}         # placed above the lane columns by th_lanes()
Y_BOT = {"vss": 0.0, "vdd": 0.0, "inn": 0.0}                    # placed below the vbh block by th_lanes()


# ---------------------------------------------------------------- the sampling-capacitor array
P = 13.0          # unit pitch (um), but for PC across the array's two axes
PC = 18.82        # the pitch across the axes: a grounded TopMetal1 shield 1.66 wide in the middle, 4.17 um from the
                  # top plates on either side, about as far as the outer units are from the dummies' plates (4.18)
UNIT = "9.07u"    # 4 units of 9.07 um square = 0.4994 pF (cap_carea 1.5 fF/um2, 40 aF/um): one 0.5 pF capacitor
PLATE = 4.41      # half the PCell's TopMetal1 top plate (0.125 inside the MIM)
# 4 x 4 core, rows from the top: lane A in the upper-left and lower-right quadrants, lane B (its mirror about the
# vertical axis) in the other two; in each quadrant a column of two units is one capacitor, p in the outer columns,
# n in the inner ones. Every capacitor's four units have their centroid at the array's centre, every unit has vss
# (dummy or shield) on as many sides, and lane A's units face lane B's only across the array's two axes, where
# the grounded shields run.
CORE = [["Ap", "An", "Bn", "Bp"],
        ["Ap", "An", "Bn", "Bp"],
        ["Bp", "Bn", "An", "Ap"],
        ["Bp", "Bn", "An", "Ap"]]


def vss_fill(cell, layer, region, signal, space, width):
    """Grounded fill of `layer` over the rectangles `region`, kept `space` clear of the rectangles `signal`, pieces
    narrower than `width` dropped; it joins the dummies' ring (vss) where the region reaches it."""
    box = lambda r: gdstk.rectangle((r[0], r[1]), (r[2], r[3]))
    reg = gdstk.boolean([box(r) for r in region], [], "or")
    keep = gdstk.offset([box(r) for r in signal], space, join="miter")
    fill = gdstk.boolean(reg, keep, "not")
    fill = gdstk.offset(gdstk.offset(fill, -width / 2, join="miter"), width / 2, join="miter")
    ly, dt = L[layer]
    for p in fill:
        cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in p.points], layer=ly, datatype=dt))


def array(top):
    """16 units and 20 dummies (6 x 6, centred on the origin), their lines and buses out to both lanes.

    Each column of a quadrant (two units, one capacitor) has one TopMetal2 line over its units' top plates
    (TopVia2 on each) and one Metal4 line under their bottom plates (Via4), at the column's centre: the upper
    quadrants' lines run up to buses above the array, the lower quadrants' down to buses below; no line passes
    over another capacitor's unit. Above the array each lane's top-plate buses (TopMetal1) go out to its own side.
    Below it lane A's columns sit on the right and lane B's on the left, so the lanes' buses cross once, beside
    the axis: lane A's n line and a drop from its p bus go on down on TopMetal2, lane B's buses pass under them on
    Metal5, a grounded TopMetal1 plate between. A TopMetal2 line on each side joins a lane's buses above and
    below the array (Vp, Vn), beside the array, clear of the lane's phase tracks. Grounded fill (vss, joined to
    the dummies' ring): TopMetal1 along both axes of the core, between the lanes' buses, over the bottom-plate
    buses below the array (which the other lane's lines cross) and over the crossing; TopMetal2 along the vertical
    axis between the lanes' inner lines. Extracted (build/coup.sh, 2026-12-20): 0.06 fF at most between a top plate
    of lane A and one of lane B (pp 0.03, nn 0.06, pn 0.01, np 0.02), each top plate 57.2 to 57.5 fF of wiring.
    Returns {"top_Ap": y, ...}: where each lane's Tp and Tn units meet their top plate, and the ring's outer edge."""
    cap = pcell("cmim", w=UNIT, l=UNIT)
    half = 9.07 / 2
    a = PC / 2
    xs = [-(a + 2 * P), -(a + P), -a, a, a + P, a + 2 * P]
    ys = [-x for x in xs]
    c = a + 2 * P                        # the ring's centre line
    ring = c + half + 0.6                # outer edge of the ring's Metal5
    R, xin = ring, a                     # xin: the inner columns' lines
    # levels (y): the top-plate buses above the array; below it, before (B1) and after (B2) the crossing, and
    # lane B's Metal5 under it (Mid); the bottom-plate Metal5 buses above (both lanes) and below (lane B's
    # nearer). A lane's p and n buses are 7 um apart above and below, so its Vp and Vn are of one length.
    yT = {"p": R + 7.0, "n": R + 14.0}
    yB1 = {"p": -(R + 12.0), "n": -(R + 16.0)}
    yMid = {"p": -(R + 20.64), "n": -(R + 22.64)}
    yB2 = {"n": -(R + 29.0), "p": -(R + 36.0)}
    yTn = -(R + 7.5)                                # where Tn meets its top plate (Tp: at yT["p"])
    botT = {"p": R + 1.5, "n": R + 3.0}
    botB = {"B": {"p": -(R + 1.5), "n": -(R + 3.0)}, "A": {"n": -(R + 4.5), "p": -(R + 6.0)}}
    xV = {"p": R + 2.5, "n": R + 12.6}              # |x| of the lane's Vp, Vn (TopMetal2), 8 um apart
    dropA = xin - 4.9                               # lane A's p drop, left of its n line (at xin, on down itself)
    sB = {"p": -2.5, "n": -5.0}                     # lane B's TopVia1 down to Metal5, left of the crossing
    xB = {"p": xin + 11.0, "n": xin + 7.0}          # and back up to TopMetal1, right of it
    sig1, sig2 = [], []                             # signal TopMetal1 / TopMetal2, which the fill keeps clear of

    def tm(layer, x0, y0, x1, y1):
        rect(top, layer, x0, y0, x1, y1)
        (sig1 if layer == "TM1" else sig2).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def tv2(x, y):
        topvia2(top, x, y)
        sig1.append((x - 1.0, y - 1.0, x + 1.0, y + 1.0))
        sig2.append((x - 1.05, y - 1.05, x + 1.05, y + 1.05))

    def tv1(x, y):
        topvia1(top, x, y)
        sig1.append((x - 0.82, y - 0.82, x + 0.82, y + 0.82))

    cols = {}                             # (lane, pol) -> {"up": (x, [y of units]), "down": ...}
    for j in range(6):
        for i in range(6):
            x, y = xs[i], ys[j]
            top.add(gdstk.Reference(cap, (x - half, y - half)))
            if not (1 <= i <= 4 and 1 <= j <= 4):
                continue
            net = CORE[j - 1][i - 1]
            sig1.append((x - PLATE, y - PLATE, x + PLATE, y + PLATE))
            tv2(x, y)
            for dy in (-1.5, 1.5):
                via(top, "M4", x, y + dy, n=2)
            cols.setdefault((net[0], net[1]), {}).setdefault("up" if j <= 2 else "down", (x, []))[1].append(y)
    # dummies: the ring's plates joined on Metal5 and TopMetal1 across the gaps, tied together by TopVia1
    for j in range(6):
        for i in range(6):
            if 1 <= i <= 4 and 1 <= j <= 4:
                continue
            x, y = xs[i], ys[j]
            for di, dj in ((1, 0), (0, 1)):
                i2, j2 = i + di, j + dj
                if i2 > 5 or j2 > 5 or (1 <= i2 <= 4 and 1 <= j2 <= 4):
                    continue
                x2, y2 = xs[i2], ys[j2]
                rect(top, "M5", x - 3.0 * dj, y - 3.0 * di, x2 + 3.0 * dj, y2 + 3.0 * di)
                rect(top, "TM1", x - 3.0 * dj, y - 3.0 * di, x2 + 3.0 * dj, y2 + 3.0 * di)
                topvia1(top, (x + x2) / 2, (y + y2) / 2)
    # bottom plates: a Metal4 line down each column to its Metal5 bus, the bus out to the lane's bp / bn Metal4 bus
    for (lane, pol), ends in cols.items():
        for end, (x, yu) in ends.items():
            ybb = botT[pol] if end == "up" else botB[lane][pol]
            rect(top, "M4", x - 0.5, min(yu + [ybb]) - 0.6, x + 0.5, max(yu + [ybb]) + 0.6)
            via(top, "M4", x, ybb, n=2)
            xe = (-1 if lane == "A" else 1) * (XL + BUS_X["b" + pol])
            rect(top, "M5", min(x, xe) - 0.5, ybb - 0.5, max(x, xe) + 0.5, ybb + 0.5)
            via(top, "M4", xe, ybb)
    # top plates: a TopMetal2 line up each column to its bus above / before the crossing (lane A's n on past it)
    for (lane, pol), ends in cols.items():
        for end, (x, yu) in ends.items():
            if end == "up":
                yb = yT[pol]
            else:
                yb = yB2[pol] if (lane, pol) == ("A", "n") else yB1[pol]
            tm("TM2", x - 1.05, min(yu + [yb]) - 1.05, x + 1.05, max(yu + [yb]) + 1.05)
            tv2(x, yb)
    for lane, d in (("A", -1), ("B", 1)):
        xp = d * (XL + BUS_X["topp"])             # the lane's topp / topn Metal4 bus
        xn = d * (XL + BUS_X["topn"])
        for pol in "pn":
            xu = cols[(lane, pol)]["up"][0]
            xo = xp if pol == "p" else d * xV["n"]      # above: to Vp and on to topp; to Vn
            tm("TM1", min(xu, xo) - 1.0, yT[pol] - 1.0, max(xu, xo) + 1.0, yT[pol] + 1.0)
            xi = {("A", "p"): dropA, ("A", "n"): xin, ("B", "p"): xB["p"], ("B", "n"): xB["n"]}[(lane, pol)]
            xo = d * xV[pol]                            # after the crossing: to Vp, Vn
            tm("TM1", min(xi, xo) - 1.0, yB2[pol] - 1.0, max(xi, xo) + 1.0, yB2[pol] + 1.0)
            xv = d * xV[pol]
            tm("TM2", xv - 1.05, yB2[pol] - 1.05, xv + 1.05, yT[pol] + 1.05)
            tv2(xv, yT[pol])
            tv2(xv, yB2[pol])
        # Vn out to the lane's topn bus where Tn hangs, just below the bottom-plate buses
        tm("TM1", min(xn, d * xV["n"]) - 1.0, yTn - 1.0, max(xn, d * xV["n"]) + 1.0, yTn + 1.0)
        tv2(d * xV["n"], yTn)
        for x, y in ((xp, yT["p"]), (xn, yTn)):
            topvia1(top, x, y)
            via(top, "M4", x, y)
    # below the array, before the crossing: lane A's p bus to its drop; lane B's buses to their TopVia1
    xa = cols[("A", "p")]["down"][0]
    tm("TM1", dropA - 1.0, yB1["p"] - 1.0, xa + 1.0, yB1["p"] + 1.0)
    tv2(dropA, yB1["p"])
    tm("TM2", dropA - 1.05, yB2["p"] - 1.05, dropA + 1.05, yB1["p"] + 1.05)
    tv2(dropA, yB2["p"])
    for pol in "pn":
        xb = cols[("B", pol)]["down"][0]
        tm("TM1", min(xb, sB[pol]) - 1.0, yB1[pol] - 1.0, max(xb, sB[pol]) + 0.82, yB1[pol] + 1.0)
        # the crossing: Metal5 down at sB, across under lane A's drops at yMid, up at xB
        tv1(sB[pol], yB1[pol])
        tv1(xB[pol], yB2[pol])
        rect(top, "M5", sB[pol] - 0.3, yMid[pol] - 0.3, sB[pol] + 0.3, yB1[pol])
        rect(top, "M5", sB[pol] - 0.3, yMid[pol] - 0.3, xB[pol] + 0.3, yMid[pol] + 0.3)
        rect(top, "M5", xB[pol] - 0.3, yB2[pol], xB[pol] + 0.3, yMid[pol] + 0.3)
    # grounded fill, joined to the ring; TopVia2 ties the TopMetal2 fill to the TopMetal1 fill
    g = a - PLATE - 1.64                                                       # 1.64 clear of the ring's plates
    reg1 = [(-0.83, -c, 0.83, c), (-c, -0.83, c, 0.83),                      # the core's two axes
            (-g, c, g, yT["n"] + 1.5),                                         # between the lanes' buses above
            (-g, yMid["n"] - 2.0, g, -c),                                      # between the lanes' buses below
            (dropA - 3.05, yMid["n"] - 2.0, xin + 3.05, yMid["p"] + 2.0),      # over the crossing
            (xin + 1.0, yB2["n"] - 1.0, xB["n"] - 0.82, yMid["n"] - 2.0)]      # between the n buses after it
    for x in (-(xin + P), -xin, xin, xin + P):                                 # over the bottom-plate buses
        reg1.append((x - 3.0, -(R + 9.36), x + 3.0, -c))                       # where the lines below cross them
    reg2 = [(-1.5, yB1["n"] - 1.0, 1.5, yT["n"] + 1.0)]
    vss_fill(top, "TM1", reg1, sig1, 1.64, 1.64)
    # a grounded Metal5 line below the bottom-plate buses, tied to the TopMetal1 fill: lane A's p bus then has vss
    # and its n bus beside it, as lane B's has the ring; 1.6 um clear, where the extraction (build/coup.sh,
    # 2026-12-20) gave the two lanes' bottom plates the same capacitance within 0.3 fF
    rect(top, "M5", -(R + 0.5), -(R + 8.9), R + 0.5, -(R + 8.1))
    for x in (-(xin + P), -xin, xin, xin + P):
        topvia1(top, x, -(R + 8.5))
    vss_fill(top, "TM2", reg2, sig2, 2.0, 2.0)
    for y in (R + 10.0, -(R + 5.0)):
        rect(top, "TV2", -0.45, y - 0.45, 0.45, y + 0.45)
    return {"top_Ap": yT["p"], "top_Bp": yT["p"], "top_An": yTn, "top_Bn": yTn}, ring


def th_lanes():
    bs, bo, vb = bootstrap_sw(), boost_sw(), vbh_block()
    top = gdstk.Cell("th_lanes")
    bus, ring = array(top)
    # lane column, top to bottom; unit origin y chosen so Tp's and Tn's b tracks meet the top-plate buses
    units = []
    bo_h = bo.cell.bounding_box()[1][1]      # unit tops above their origin
    bs_h = bs.cell.bounding_box()[1][1]
    y_tp = bus["top_Ap"] - bo.tracks["b"]
    y_tn = bus["top_An"] - bo.tracks["b"]
    units.append(("Tp", bo, y_tp, {"a": "vcm", "b": "topp", "ck": "phi1e", "ckb": "phi1eb"}))
    y = y_tp + bo_h + 2.6
    units.append(("Hp", bo, y, {"a": "vbh", "b": "bp", "ck": "phi2", "ckb": "phi2b"}))
    y += bo_h + 2.6
    units.append(("Sp2", bs, y, {"a": "inp", "b": "bp", "ck": "phi1", "ckb": "phi1b"}))
    y += bs_h + 2.6
    units.append(("Sp1", bs, y, {"a": "inp", "b": "bp", "ck": "phi1", "ckb": "phi1b"}))
    units.append(("Tn", bo, y_tn, {"a": "vcm", "b": "topn", "ck": "phi1e", "ckb": "phi1eb"}))
    y = y_tn - 2.6 - bo_h
    units.append(("Hn", bo, y, {"a": "vbh", "b": "bn", "ck": "phi2", "ckb": "phi2b"}))
    y -= 2.6 + bs_h
    units.append(("Sn2", bs, y, {"a": "inn", "b": "bn", "ck": "phi1", "ckb": "phi1b"}))
    y -= 2.6 + bs_h
    units.append(("Sn1", bs, y, {"a": "inn", "b": "bn", "ck": "phi1", "ckb": "phi1b"}))
    # the top rails 15 um above Sp1's channel; the vbh block (its XCHB's top) 5.4 um below Sn1's origin, the
    # bottom rails below it
    y0 = units[3][2] + bs.chan_top + 15.0
    Y_TOP.update(vss=y0, vdd=y0 + 2.0, vcm=y0 + 4.0, inp=y0 + 6.0)
    vy = y - 5.4 - (vb.tracks["vss"] + 35.1)
    yb0 = vy + vb.bottom - 2.0
    Y_BOT.update(vss=yb0, vdd=yb0 - 2.0, inn=yb0 - 4.0)
    lane_nets = {"A": {}, "B": {}}
    for lane, d in (("A", -1), ("B", 1)):
        X = lambda x: d * (XL + x)
        reach = {}                             # net -> (lowest, highest) unit port track on its bus
        for name, row, yo, ports in units:
            if d > 0:
                top.add(gdstk.Reference(row.cell, (XL, yo)))
            else:
                top.add(gdstk.Reference(row.cell, (-XL, yo), rotation=3.141592653589793, x_reflection=True))
            for port, ty in row.tracks.items():
                if port not in PORTS:
                    continue
                net = ports.get(port, port)
                via(top, "M3", X(BUS_X[net]), yo + ty)
                lo, hi = reach.get(net, (yo + ty, yo + ty))
                reach[net] = (min(lo, yo + ty), max(hi, yo + ty))
                if port in ("a", "b"):
                    via(top, "M3", X(BUS_X[net]) + d * 0.0, yo + ty)
        # buses: the long ones from the bottom rails to the top rails; the input trunk's only as far as its
        # switches: inp from its top rail down to the lower Sp unit, inn from its bottom rail up to the upper
        # Sn unit (run the full height, each carried some 220 fF of wire, and the buffer settled slower from
        # the other lane's track start: kick 0.46 mV at ff_hot; design note th-lanes-layout)
        for net, bx in BUS_X.items():
            if net in ("topp", "topn"):
                continue
            y0, y1 = Y_BOT["inn"] - 0.6, Y_TOP["inp"] + 0.6
            if net == "inp":
                y0 = reach["inp"][0] - 0.6
            elif net == "inn":
                y1 = reach["inn"][1] + 0.6
            rect(top, "M4", X(bx) - 0.4, y0, X(bx) + 0.4, y1)
        # top plates: TopMetal1 bus to a TopVia1 stack down to the short topp / topn Metal4 bus
        for net, key, yt in (("topp", "top_%sp" % lane, y_tp), ("topn", "top_%sn" % lane, y_tn)):
            yb, yb2 = bus[key], yt + bo.tracks["b"]
            xb = X(BUS_X[net])
            rect(top, "M4", xb - 0.4, min(yb, yb2) - 0.8, xb + 0.4, max(yb, yb2) + 0.8)
    # rails and trunks (Metal3) across both lanes, ports labelled at the axis
    xr = XL + BUS_X["phi1e"] + 1.0
    for net, yr in list(Y_TOP.items()) + list(Y_BOT.items()):
        rect(top, "M3", -xr, yr - 0.5, xr, yr + 0.5)
        for d in (-1, 1):
            via(top, "M3", d * (XL + BUS_X[net]), yr)
    # vbh block below the lane columns, its output fed from the axis to both lanes' vbh buses on Metal5 in the gap
    # between the block and Sn1, far from the top-plate buses
    vx = -vb.width / 2
    top.add(gdstk.Reference(vb.cell, (vx, vy)))
    yv = y - 2.7
    ytv = vy + vb.tracks["vbh"]
    via(top, "M3", 0.0, ytv)
    rect(top, "M4", -0.4, ytv, 0.4, yv)
    via(top, "M4", 0.0, yv)
    rect(top, "M5", -(XL + BUS_X["vbh"]) - 0.5, yv - 0.5, XL + BUS_X["vbh"] + 0.5, yv + 0.5)
    for d in (-1, 1):
        via(top, "M4", d * (XL + BUS_X["vbh"]), yv)
    # vbh block supplies: Metal4 down from its vss / vdd tracks to the bottom rails
    for net, dx in (("vss", 0.6), ("vdd", 2.0)):
        ty = vy + vb.tracks[net]
        xx = vx + dx - 0.3 + 0.0
        via(top, "M3", xx, ty)
        rect(top, "M4", xx - 0.4, Y_BOT[net] - 0.4, xx + 0.4, ty)
        via(top, "M3", xx, Y_BOT[net])
    # dummies: the ring's Metal5 to each lane's vss bus at the array's middle
    for d in (-1, 1):
        rect(top, "M5", d * 2.5 * P, -1.0, d * (XL + BUS_X["vss"]), 1.0)
        via(top, "M4", d * (XL + BUS_X["vss"]), 0.0)
    # ports
    label(top, "M3", "inp", 0.0, Y_TOP["inp"])
    label(top, "M3", "vcm", 0.0, Y_TOP["vcm"])
    label(top, "M3", "vdd12", 0.0, Y_TOP["vdd"])
    label(top, "M3", "vss", 0.0, Y_TOP["vss"])
    label(top, "M3", "inn", 0.0, Y_BOT["inn"])
    for lane, d in (("a", -1), ("b", 1)):
        for net in ("phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b"):
            label(top, "M4", f"phi{lane}{net[3:]}", d * (XL + BUS_X[net]), Y_TOP["inp"] + 0.3)
        for pn in ("p", "n"):
            key = "top_%s%s" % (lane.upper(), pn)
            xe = d * (XL + BUS_X["topp" if pn == "p" else "topn"])
            label(top, "TM1", f"top{lane}_{pn}", xe - d * 3.0, bus[key])
    # the bottom plates named in the top cell (architecture: a bench probes v(xdut.xa.bp) and signoff renames
    # it xa_bp; under a layout fault, whose extraction no longer matches, only nets named in the top cell keep
    # their names): on each lane's bp / bn Metal4 bus at the array's axis
    for lane, d in (("a", -1), ("b", 1)):
        for net in ("bp", "bn"):
            name_net(top, "M4", f"x{lane}_{net}", d * (XL + BUS_X[net]), 0.0)
    # the bottom-plate switches' boosted gates named too (the clk bench times v(xl.xa.xsp1.g) and its kin):
    # Sp1 and Sp2 are alike and in parallel, so LVS alone can't tell which gate is whose
    x_g = sum(bs.span["g"]) / 2
    for lane, d in (("a", -1), ("b", 1)):
        for name, row, yo, ports in units:
            if row is bs:
                name_net(top, "M3", f"x{lane}_x{name.lower()}_g", d * (XL + x_g), yo + bs.tracks["g"])
    return top, (bs, bo, vb)


def write():
    top, _ = th_lanes()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    out = BUILD / "gds" / "th_lanes.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(out)


def unit_test(which):
    """A unit cell alone with its ports labelled (for checking it on its own)."""
    r = bootstrap_sw() if which == "bootstrap_sw" else boost_sw()
    for net in PORTS:
        y = r.tracks[net]
        label(r.cell, "M3", net, 0.2, y)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(r.cell, *r.cell.dependencies(True))
    out = BUILD / "h1" / f"{which}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(out)


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "--unit":
        unit_test(sys.argv[2])
    else:
        write()
