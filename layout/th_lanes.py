"""th_lanes drawn: the two ping-pong sampler lanes of ullage-track on IHP SG13G2 (gdstk).

Writes build/gds/th_lanes.gds (architecture, "Layout of th_lanes"). The one source of the layout:
devices are the kit's KLayout PCells, made one at a time by `klayout -zz -r` into build/layout/pcells/
(a cache, remade when missing), placed and strapped here by hand. No router, no generator library.

Hierarchy: one bootstrap_sw unit cell, one boost_sw unit cell (each a row of devices under a channel
of M3 tracks, one track a net, with its boost capacitor beside), the sampling-capacitor array
(16 units common-centroid, ringed by dummies), the vbh block, then the top: lane A left of the
array, lane B its mirror on the right.

Metals: M1 device stripes, M2 risers from every stripe and gate to its net's M3 track, M3 tracks,
M4 lane buses (vertical) and straps, M5 MIM bottom plates, TopMetal1 MIM top plates and the
top-plate lines, TopMetal2 the array's column lines.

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
    """boost_sw (cells/boost_sw.spice): 16 MOS and the 0.35 pF boost capacitor."""
    r = Row("boost_sw")
    r.tap("p", "vss")
    r.gap(0.4)
    r.mos(pcell("nmos", w="36u", l="0.13u", ng="12"), "a", "g", "b")          # Msw
    r.mos(pcell("nmos", w="8u", l="0.13u", ng="2"), "cb", "ckb", "vss")       # Mcb1
    r.mos(pcell("nmos", w="12u", l="0.13u", ng="3"), "cb", "ckd", "vss")      # Mcb2
    r.mos(pcell("nmos", w="1.5u", l="0.25u", ng="1"), "ckm", "ckb", "vss")    # Md1n
    r.mos(pcell("nmos", w="3u", l="0.13u", ng="1"), "ckd", "ckm", "vss")      # Md2n
    r.mos(pcell("nmos", w="8u", l="0.13u", ng="2"), "x", "ck", "cb")          # Mx1
    r.mos(pcell("nmos", w="1u", l="0.13u", ng="1"), "x", "g", "cb")           # Mx2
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


# ---------------------------------------------------------------- the sampling-capacitor array
P = 13.0          # unit pitch (um)
UNIT = "9.07u"    # 4 units of 9.07 um square = 0.4994 pF (cap_carea 1.5 fF/um2, 40 aF/um): one 0.5 pF capacitor
# 4 x 4 core, rows from the top; every capacitor's four units have their centroid at the array's centre,
# and the mirror about the vertical axis takes A to B (lane B is lane A mirrored)
CORE = [["Ap", "An", "Bn", "Bp"],
        ["Bp", "Bn", "An", "Ap"],
        ["Ap", "An", "Bn", "Bp"],
        ["Bp", "Bn", "An", "Ap"]]
OFF = 2.5         # column lines: lane A's at the column's centre - OFF, lane B's at + OFF


def array(top):
    """16 units and 20 dummies (6 x 6, centred on the origin). Each unit's top plate (TopMetal1) drops a
    TopVia2 on its column's TopMetal2 line, its bottom plate (Metal5) a Via4 on its column's Metal4 line;
    p columns run up to the p buses above the array, n columns down to the n buses below. Returns the
    y of the buses: {net: y}."""
    cap = pcell("cmim", w=UNIT, l=UNIT)
    half = 9.07 / 2
    xs = [(i - 2.5) * P for i in range(6)]
    ys = [(2.5 - j) * P for j in range(6)]
    ring = 2.5 * P + half + 0.6          # outer edge of the ring's Metal5
    bus = {"bot_Ap": ring + 1.5, "bot_Bp": ring + 3.0, "top_Ap": ring + 7.0, "top_Bp": ring + 11.0,
           "bot_An": -(ring + 1.5), "bot_Bn": -(ring + 3.0), "top_An": -(ring + 7.0), "top_Bn": -(ring + 11.0)}
    lines = {}                            # (column, net) -> (x_top_line, x_bot_line, [y of units])
    for j in range(6):
        for i in range(6):
            x, y = xs[i], ys[j]
            top.add(gdstk.Reference(cap, (x - half, y - half)))
            core = 1 <= i <= 4 and 1 <= j <= 4
            if not core:
                continue
            net = CORE[j - 1][i - 1]
            lx = x - OFF if net[0] == "A" else x + OFF
            topvia2(top, lx, y)
            for dy in (-1.5, 1.5):
                via(top, "M4", lx, y + dy, n=2)
            lines.setdefault((i, net), []).append((lx, y))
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
                if di:
                    rect(top, "M5", x, y - 3.0, x + P, y + 3.0)
                    rect(top, "TM1", x, y - 3.0, x + P, y + 3.0)
                    topvia1(top, x + P / 2, y)
                else:
                    rect(top, "M5", x - 3.0, y - P, x + 3.0, y)
                    rect(top, "TM1", x - 3.0, y - P, x + 3.0, y)
                    topvia1(top, x, y - P / 2)
    # column lines to the buses
    for (i, net), pts in lines.items():
        lx = pts[0][0]
        side = net[1]
        ytb, ybb = bus["top_" + net], bus["bot_" + net]
        yfar = max(p[1] for p in pts) if side == "n" else min(p[1] for p in pts)
        rect(top, "TM2", lx - 1.05, min(yfar, ytb) - 1.05, lx + 1.05, max(yfar, ytb) + 1.05)
        topvia2(top, lx, ytb)
        rect(top, "M4", lx - 0.5, min(yfar, ybb) - 0.6, lx + 0.5, max(yfar, ybb) + 0.6)
        via(top, "M4", lx, ybb, n=2)
    return bus, ring


# ---------------------------------------------------------------- the top: lanes, array, vbh, rails
XL = 48.0           # a lane's inner edge from the array's axis
BUSES = ["topp", "topn", "vss", "inp", "inn", "bp", "bn", "vcm", "vbh", "vdd", "phi2b", "phi2", "phi1b", "phi1",
         "phi1eb", "phi1e"]
BUS_X = {net: 2.0 + 1.6 * k for k, net in enumerate(BUSES)}    # lane-local x of each Metal4 bus (0.8 wide)
Y_TOP = {"vss": 147.0, "vdd": 149.0, "vcm": 151.0, "inp": 153.0}
Y_BOT = {"vss": -148.0, "vdd": -150.0, "inn": -152.0}     # moved below the vbh block by th_lanes()


def th_lanes():
    bs, bo, vb = bootstrap_sw(), boost_sw(), vbh_block()
    top = gdstk.Cell("th_lanes")
    bus, ring = array(top)
    # the vbh block goes below the lane columns, the bottom rails below it
    vy = -146.0 - (vb.tracks["vss"] + 35.1)
    yb0 = vy + vb.bottom - 2.0
    Y_BOT.update(vss=yb0, vdd=yb0 - 2.0, inn=yb0 - 4.0)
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
    lane_nets = {"A": {}, "B": {}}
    for lane, d in (("A", -1), ("B", 1)):
        X = lambda x: d * (XL + x)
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
                if port in ("a", "b"):
                    via(top, "M3", X(BUS_X[net]) + d * 0.0, yo + ty)
        # buses: the long ones from the bottom rails to the top rails
        for net, bx in BUS_X.items():
            if net in ("topp", "topn"):
                continue
            rect(top, "M4", X(bx) - 0.4, Y_BOT["inn"] - 0.6, X(bx) + 0.4, Y_TOP["inp"] + 0.6)
        # top plates: TopMetal1 bus to a TopVia1 stack down to the short topp / topn Metal4 bus
        for net, key, yt in (("topp", "top_%sp" % lane, y_tp), ("topn", "top_%sn" % lane, y_tn)):
            yb, yb2 = bus[key], yt + bo.tracks["b"]
            xb = X(BUS_X[net])
            rect(top, "M4", xb - 0.4, min(yb, yb2) - 0.8, xb + 0.4, max(yb, yb2) + 0.8)
        # bottom plates: Metal5 bus into the lane, Via4 onto the bp / bn Metal4 bus
        for net, key in (("bp", "bot_%sp" % lane), ("bn", "bot_%sn" % lane)):
            via(top, "M4", X(BUS_X[net]), bus[key])
    # the array's buses out to the lanes
    lx_out = {"A": -(XL + BUS_X["topp"]), "B": XL + BUS_X["topp"]}
    for key, yb in bus.items():
        kind, net = key.split("_")
        lane = net[0]
        cols = [(i - 2.5) * P + (-OFF if lane == "A" else OFF) for i in range(1, 5)]
        if kind == "top":
            xe = -(XL + BUS_X["topp" if net[1] == "p" else "topn"]) if lane == "A" else XL + BUS_X["topp" if net[1] == "p" else "topn"]
            x0, x1 = min(cols + [xe]), max(cols + [xe])
            rect(top, "TM1", x0 - 1.0, yb - 1.0, x1 + 1.0, yb + 1.0)
            topvia1(top, xe, yb)
            via(top, "M4", xe, yb)
        else:
            xe = -(XL + BUS_X["bp" if net[1] == "p" else "bn"]) if lane == "A" else XL + BUS_X["bp" if net[1] == "p" else "bn"]
            x0, x1 = min(cols + [xe]), max(cols + [xe])
            rect(top, "M5", x0 - 0.5, yb - 0.5, x1 + 0.5, yb + 0.5)
    # rails and trunks (Metal3) across both lanes, ports labelled at the axis
    xr = XL + BUS_X["phi1e"] + 1.0
    for net, yr in list(Y_TOP.items()) + list(Y_BOT.items()):
        rect(top, "M3", -xr, yr - 0.5, xr, yr + 0.5)
        for d in (-1, 1):
            via(top, "M3", d * (XL + BUS_X[net]), yr)
    # vbh block below the array, its output fed from the axis
    vx = -vb.width / 2
    top.add(gdstk.Reference(vb.cell, (vx, vy)))
    yv = -ring - 15.0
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
