"""th_lanes drawn with gdstk from the kit's PCells: build/gds/th_lanes.gds.

    python3 layout/th_lanes.py
"""

import os
import subprocess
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


def topvia1(cell, x, y, n=1):
    """M5 pad, n x n TopVia1, TopMetal1 pad (TV1.c 0.1, TV1.d 0.42, TM1.a 1.64)."""
    span = 0.42 + (n - 1) * 0.84
    for i in range(n):
        for j in range(n):
            cx, cy = x - span / 2 + 0.21 + i * 0.84, y - span / 2 + 0.21 + j * 0.84
            rect(cell, "TV1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    e = span / 2 + 0.15
    rect(cell, "M5", x - e, y - e, x + e, y + e)
    e = max(0.82, span / 2 + 0.42)
    rect(cell, "TM1", x - e, y - e, x + e, y + e)


CUTS = {"Via3": (0.19, 0.41, 0.05), "Via4": (0.19, 0.41, 0.05), "TV1": (0.42, 0.84, 0.42), "TV2": (0.9, 1.96, 0.5)}


def cut_array(cell, cut, x0, x1, y0, y1):
    """As many cuts as fit in the box (x0, y0, x1, y1) with their enclosure; the metals are drawn apart."""
    s, p, e = CUTS[cut]
    nx = int((abs(x1 - x0) - 2 * e - s) // p) + 1
    ny = int((abs(y1 - y0) - 2 * e - s) // p) + 1
    cx0 = (x0 + x1) / 2 - (nx - 1) * p / 2
    cy0 = (y0 + y1) / 2 - (ny - 1) * p / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = cx0 + i * p, cy0 + j * p
            rect(cell, cut, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)


def topvia2(cell, x, y, nx=1, ny=1):
    """TopMetal1 pad, nx x ny TopVia2 (TV2.a 0.9, TV2.b 1.06, TV2.c and .d 0.5), TopMetal2 pad; returns the pads'
    half sizes."""
    sx, sy = 0.9 + (nx - 1) * 1.96, 0.9 + (ny - 1) * 1.96
    for i in range(nx):
        for j in range(ny):
            cx, cy = x - sx / 2 + 0.45 + i * 1.96, y - sy / 2 + 0.45 + j * 1.96
            rect(cell, "TV2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
    e1 = (max(1.0, sx / 2 + 0.5), max(1.0, sy / 2 + 0.5))
    e2 = (max(1.05, sx / 2 + 0.5), max(1.05, sy / 2 + 0.5))
    rect(cell, "TM1", x - e1[0], y - e1[1], x + e1[0], y + e1[1])
    rect(cell, "TM2", x - e2[0], y - e2[1], x + e2[0], y + e2[1])
    return e1, e2


# kit PCells, one at a time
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


# unit cells: a row of devices under a channel
class Row:
    """Devices in one row (actives from y = 0 up), each stripe and gate raised on M2 to its net's M3 track.

    Source/drain stripes alternate S (even) and D (odd); a stripe's Via1 sits near its top and its M2 riser
    goes up to the channel, but for a source raised below (`low`), whose riser goes down to a track of its
    own under the row. The gates of a device are joined by a poly bar under the active, contacted to an M1
    bar that ends in a Via1 left of the device, whose riser passes beside it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.x = 0.0
        self.risers = []          # (x, y at the stripe, net, cuts)
        self.top = 0.0
        self.low = {}             # net -> y of its track under the row

    def gap(self, g):
        self.x += g

    def mos(self, dev, d, g, s, low=None, cuts=1):
        """Place PCell dev: drain d, gate g, source s (stripes: S even, D odd); with low = y, the source
        stripes go down to a track at y under the row; cuts Via1 along each stripe."""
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
        self.risers.append((xg, -0.525, g, 1))
        if low is not None:
            self.low[s] = low
        for i, (sx0, _, sx1, _) in enumerate(stripes):
            cx = x0 + (sx0 + sx1) / 2
            net = s if i % 2 == 0 else d
            down = low is not None and net == s
            yc = wf - 0.25 if wf >= 0.5 else wf / 2
            ys = [0.25 + k * 0.41 for k in range(cuts)] if down else [yc - k * 0.41 for k in range(cuts)]
            rect(c, "M1", cx - 0.105, min(ys) - 0.145, cx + 0.105, max(ys) + 0.145)
            for y in ys:
                rect(c, "Via1", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
            self.risers.append((cx, max(ys) + 0.145 if down else min(ys) - 0.145, net, 1))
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
        self.risers.append((x0 + 0.25, yc - 0.145, net, 1))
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
        self.risers.append((x0 + 0.25, -1.145, top_net, 1))
        yb = yo - 0.28
        rect(c, "M1", x0 + 0.02, yb - 0.13, x0 + 1.45, yb + 0.13)
        rect(c, "Via1", x0 + 1.105, yb - 0.095, x0 + 1.295, yb + 0.095)
        self.risers.append((x0 + 1.2, yb - 0.145, bot_net, 1))
        self.x = x0 + 1.45
        self.bottom = min(getattr(self, "bottom", 0.0), yo - 0.7)
        return x0

    def channel(self, order, pitch=0.8, width=0.4, full=(), reach=None, wide=None):
        """M3 tracks, one a net in `order` (bottom first), and the tracks under the row (`low`); nets in
        `full` span the whole row, nets in `reach` from x = 0 to at least the given x (where the lane's
        buses meet them); nets in `wide` get that width, and two Via2 cuts a riser."""
        c = self.cell
        wide = wide or {}
        wd = lambda net: wide.get(net, width)
        y = snap(self.top + 1.2)
        self.tracks = {}
        for i, net in enumerate(order):
            if i:
                y += pitch + (wd(net) - width) / 2 + (wd(order[i - 1]) - width) / 2
            self.tracks[net] = snap(y)
        self.tracks.update(self.low)
        span = {}
        for x, ys, net, _ in self.risers:
            ty, w = self.tracks[net], wd(net)
            cuts = [ty] if w < 1.0 else [ty - 0.205, ty + 0.205]
            if net in self.low:
                rect(c, "M2", x - 0.14, min(cuts) - 0.145, x + 0.14, ys)
            else:
                rect(c, "M2", x - 0.14, ys, x + 0.14, max(cuts) + 0.145)
            for cy in cuts:
                rect(c, "Via2", x - 0.095, cy - 0.095, x + 0.095, cy + 0.095)
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
        self.width = snap(self.x + 0.8)
        for net, ty in self.tracks.items():
            lo, hi = (0.0, self.width) if net in full else span.get(net, (0.0, 0.0))
            if reach and net in reach:
                lo, hi = 0.0, max(hi, reach[net])
            rect(c, "M3", lo - 0.3, ty - wd(net) / 2, hi + 0.3, ty + wd(net) / 2)
            span[net] = (lo - 0.3, hi + 0.3)
        self.span = span
        self.chan_top = snap(y + wd(order[-1]) / 2)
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


# switch unit cells
PORTS = ["vss", "vdd", "a", "b", "ck", "ckb"]
# b (a plate) leaves Msw under the row and a (an input, vcm or vbh) above it, so a and b wires never run
# side by side; each reaches only as far as the lane buses that meet it
PORT_ORDER = ["vss", "a", "vdd", "ck", "ckb"]
B_TRACK = -1.8
WIDE = {"a": 1.0, "b": 1.0}


def bootstrap_sw():
    """bootstrap_sw (cells/bootstrap_sw.spice): 11 MOS and the 1 pF boost capacitor."""
    r = Row("bootstrap_sw")
    r.tap("p", "vss")
    r.gap(0.4)
    r.mos(pcell("nmos", w="36u", l="0.13u", ng="12"), "a", "g", "b", low=B_TRACK, cuts=2)   # Msw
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
    r.channel(order, full=["vss", "vdd", "ck", "ckb"], reach=port_reach(), wide=WIDE)
    cap = pcell("cmim", w="25.8u", l="25.8u")
    cap_block(r.cell, cap, "right", r.width + 6.0, r.tracks["vss"] - 1.5, r.tracks, r.span)
    return r


def boost_sw():
    """boost_sw (cells/boost_sw.spice): 15 MOS and the 0.35 pF boost capacitor."""
    r = Row("boost_sw")
    r.tap("p", "vss")
    r.gap(0.4)
    r.mos(pcell("nmos", w="36u", l="0.13u", ng="12"), "a", "g", "b", low=B_TRACK, cuts=2)   # Msw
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
    r.channel(order, full=["vss", "vdd", "ck", "ckb"], reach=port_reach(), wide=WIDE)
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


# top: lanes, array, vbh, rails
XL = 57.0           # a lane's inner edge from the array's axis
# lane Metal4 buses from the array outward (net, width): vss between the plates' and the inputs' buses, and
# between the inputs and the rest; vdd between phi1eb and phi1e, which move opposite ways at the sampling edge
BUSES = [("topp", 1.6), ("topn", 1.6), ("vss", 0.8), ("bp", 1.6), ("bn", 1.6), ("vss", 0.8), ("inp", 1.6),
         ("inn", 1.6), ("vss", 0.8), ("vcm", 0.8), ("vbh", 0.8), ("phi2b", 0.8), ("phi2", 0.8), ("phi1b", 0.8),
         ("phi1", 0.8), ("phi1eb", 0.8), ("vdd", 0.8), ("phi1e", 0.8)]
A_NETS = ("inp", "inn", "vcm", "vbh")
B_NETS = ("topp", "topn", "bp", "bn")


def bus_places():
    """(net, lane-local x of the centre, width) of each bus, 0.8 um apart."""
    out, edge = [], 1.6
    for net, w in BUSES:
        out.append((net, edge + w / 2, w))
        edge += w + 0.8
    return out


BUS = bus_places()
BUS_X = {}
for net, x, _ in reversed(BUS):
    BUS_X[net] = x                     # a net's innermost bus
BUS_W = {net: w for net, _, w in BUS}


def port_reach():
    return {"a": max(BUS_X[n] + BUS_W[n] / 2 for n in A_NETS) + 0.2,
            "b": max(BUS_X[n] + BUS_W[n] / 2 for n in B_NETS) + 0.2}


# sampling-capacitor array
P = 13.0          # unit pitch (um), but across the array's two axes
PC = 28.0         # the pitch across the vertical axis: a grounded TopMetal1 shield 1.66 wide in the middle
UNIT = "9.07u"    # 4 units of 9.07 um square = 0.4994 pF (cap_carea 1.5 fF/um2, 40 aF/um): one 0.5 pF capacitor
PLATE = 4.41      # half the PCell's TopMetal1 top plate (0.125 inside the MIM)
EDGE = 14.0       # half the band on the horizontal axis, from its centre to the inner rows' top plates
PB = 2 * (EDGE + PLATE)     # the pitch across the horizontal axis
# 4 x 4 core, rows from the top: lane A in the upper-left and lower-right quadrants, lane B (its mirror about the
# vertical axis) in the other two; in each quadrant a column of two units is one capacitor, p in the outer columns,
# n in the inner ones. Every capacitor's four units have their centroid at the array's centre, every unit has vss
# (dummy or shield) on as many sides, and lane A's units face lane B's only across the array's two axes.
CORE = [["Ap", "An", "Bn", "Bp"],
        ["Ap", "An", "Bn", "Bp"],
        ["Bp", "Bn", "An", "Ap"],
        ["Bp", "Bn", "An", "Ap"]]
# the band on the horizontal axis (y from its centre; lane A's x, lane B's mirrored): each lane's TopMetal2 lines
# run out to its top switches over its upper quadrant; beside the vertical axis they drop to Metal5 and go on under
# the grounded TopMetal1 to the lower quadrant. Lane A's Metal5 lines lie above lane B's, a grounded Metal5 line
# between them, so every crossing of the two lanes has TopMetal1 on vss between them.
BAND = {"n": EDGE - 2.0, "p": EDGE - 7.0}           # TopMetal2 lines, 3 um wide
M5_A = {"p": EDGE - 14.0, "n": EDGE - 16.5}         # Metal5 lines, 2 um wide
M5_B = {"p": EDGE - 21.0, "n": EDGE - 23.5}
M5_VSS = EDGE - 18.75
DROP = {"n": 4.1, "p": 8.2}       # |x| of the drops, 2 um clear of a 2.1 um TopMetal2 shield on the axis
TAB = 3.3                         # the lower units' tabs, out from their column's centre
# n's Metal5 line run on past its tab (um), under the grounded TopMetal1, and where lane B's grounded line below its
# n line ends (|x|). The held plates' common level moves (vbh recovering in hold, and lower with the other lane
# switching), and an unequal load on p and n turns that into a differential step: these even the load.
TRIM = {"A": 14.4, "B": 18.7, "B_vss": 14.8}
CROSS = {"bn": 59.5, "bp": 32.0, "width": 5.2}   # bn's Metal5 over inp, bp's under inn's TopMetal1 (lengths); bp's plate inward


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

    Each quadrant column (one capacitor) has a TopMetal2 line over its top plates and a Metal4 line under its
    bottom plates. The bottom plates' lines run out of the array (up from the upper quadrants, down from the lower
    ones) to Metal5 buses and the lanes' bp / bn buses. The top plates join in the band on the horizontal axis
    (BAND, M5_A, M5_B) and leave it sideways, lane A's to the left and lane B's to the right, where the top
    switches sit. Returns the levels where the lanes meet the array (top plates at Tp and Tn, bottom-plate buses)
    and the ring's edge."""
    cap = pcell("cmim", w=UNIT, l=UNIT)
    half = 9.07 / 2
    half_x, half_y = PC / 2, PB / 2
    xs = [-(half_x + 2 * P), -(half_x + P), -half_x, half_x, half_x + P, half_x + 2 * P]
    ys = [half_y + 2 * P, half_y + P, half_y, -half_y, -(half_y + P), -(half_y + 2 * P)]
    cx, cy = half_x + 2 * P, half_y + 2 * P      # the ring's centre lines
    R = cy + half + 0.6                  # upper edge of the ring's Metal5
    botT = {"p": R + 1.75, "n": R + 4.0}            # bottom-plate Metal5 buses, 2 um wide
    botB = {"B": {"p": -(R + 1.75), "n": -(R + 4.0)}, "A": {"n": -(R + 6.25), "p": -(R + 8.5)}}
    sig1, sig2 = [], []                             # signal TopMetal1 / TopMetal2, which the fill keeps clear of

    def tm(layer, x0, y0, x1, y1):
        rect(top, layer, x0, y0, x1, y1)
        (sig1 if layer == "TM1" else sig2).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def tv2(x, y, nx=1, ny=1):
        e1, e2 = topvia2(top, x, y, nx, ny)
        sig1.append((x - e1[0], y - e1[1], x + e1[0], y + e1[1]))
        sig2.append((x - e2[0], y - e2[1], x + e2[0], y + e2[1]))

    def tv1(x, y, n=2):
        topvia1(top, x, y, n=n)
        e = max(0.82, (0.42 + (n - 1) * 0.84) / 2 + 0.42)
        sig1.append((x - e, y - e, x + e, y + e))

    cols = {}                             # (lane, pol) -> {"up": (x, [y of units]), "down": ...}
    for j in range(6):
        for i in range(6):
            x, y = xs[i], ys[j]
            top.add(gdstk.Reference(cap, (x - half, y - half)))
            if not (1 <= i <= 4 and 1 <= j <= 4):
                continue
            net = CORE[j - 1][i - 1]
            sig1.append((x - PLATE, y - PLATE, x + PLATE, y + PLATE))
            tv2(x, y, 2, 2)
            for dy in (-1.5, 1.5):
                via(top, "M4", x, y + dy, n=3)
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
            rect(top, "M4", x - 1.5, min(yu + [ybb]) - 1.0, x + 1.5, max(yu + [ybb]) + 1.0)
            via(top, "M4", x, ybb, n=3)
            xe = (-1 if lane == "A" else 1) * (XL + BUS_X["b" + pol])
            rect(top, "M5", min(x, xe) - 1.0, ybb - 1.0, max(x, xe) + 1.0, ybb + 1.0)
            via(top, "M4", xe, ybb, n=3)
    # top plates: a TopMetal2 line over each column's two units
    for (lane, pol), ends in cols.items():
        for end, (x, yu) in ends.items():
            tm("TM2", x - 1.93, min(yu) - 1.93, x + 1.93, max(yu) + 1.93)
    levels = {}
    for lane, d in (("A", -1), ("B", 1)):
        metal5 = M5_A if lane == "A" else M5_B
        for pol in "np":
            x_upper = cols[(lane, pol)]["up"][0]        # upper quadrant's column, the lane's side
            x_lower = cols[(lane, pol)]["down"][0]      # lower quadrant's column, the other side
            y_line, y_metal5, x_drop = BAND[pol], metal5[pol], d * DROP[pol]
            x_bus = d * (XL + BUS_X["top" + pol])       # the lane's topp / topn bus
            # upper quadrant: a TopMetal1 tab down from the inner unit, TopVia2 onto the band's line
            tm("TM1", x_upper - 1.93, y_line - 0.95, x_upper + 1.93, half_y)
            tv2(x_upper, y_line, 2, 1)
            # the band's line in to the drop and out to the lane, where a stack of cut rows (Via3, Via4, TopVia1,
            # TopVia2) runs along the top switch's plate track from 3 um inside the lane's edge to its bus
            x_in, x_out = sorted((d * (XL - 3.0), x_bus + d * 0.8))
            tm("TM2", min(x_in, x_drop) - 1.05, y_line - 1.5, max(x_out, x_drop) + 1.05, y_line + 1.5)
            rect(top, "M3", x_in, y_line - 0.5, x_out, y_line + 0.5)
            rect(top, "M4", x_in, y_line - 1.0, x_out, y_line + 1.0)
            rect(top, "M5", x_in, y_line - 1.05, x_out, y_line + 1.05)
            tm("TM1", x_in, y_line - 1.05, x_out, y_line + 1.05)
            cut_array(top, "Via3", x_in, x_out, y_line - 0.5, y_line + 0.5)
            cut_array(top, "Via4", x_in, x_out, y_line - 0.6, y_line + 0.6)        # 3 rows (V4.b1)
            cut_array(top, "TV1", x_in, x_out, y_line - 1.05, y_line + 1.05)
            cut_array(top, "TV2", x_in, x_out, y_line - 1.05, y_line + 1.05)
            label(top, "TM1", f"top{lane.lower()}_{pol}", (x_in + x_out) / 2, y_line)
            # the drop: TopMetal2 down to a TopVia2 pair and TopVia1 onto Metal5; lane B's pair below its TopVia1,
            # so its island ends below lane A's Metal5 lines and the grounded TopMetal1 covers them
            y_pair = y_metal5 + (0.93 if lane == "A" else -0.93)
            tm("TM2", x_drop - 1.05, min(y_pair, y_metal5), x_drop + 1.05, y_line)
            tv2(x_drop, y_pair, 1, 2)
            tm("TM1", x_drop - 1.05, min(y_pair - 1.93, y_metal5 - 1.05), x_drop + 1.05, max(y_pair + 1.93, y_metal5 + 1.05))
            tv1(x_drop, y_metal5)
            # Metal5 under the band to the lower quadrant's tab, TopVia1 up, a TopMetal1 tab up to its inner unit
            x_tab = x_lower - d * TAB
            rect(top, "M5", min(x_drop, x_tab) - 1.0, y_metal5 - 1.0, max(x_drop, x_tab) + 1.0, y_metal5 + 1.0)
            if pol == "n":
                # n's line on past its tab, under the grounded TopMetal1: see TRIM
                rect(top, "M5", x_tab, y_metal5 - 1.0, x_tab - d * TRIM[lane], y_metal5 + 1.0)
            tv1(x_tab, y_metal5)
            tm("TM1", x_tab - 1.05, -half_y, x_tab + 1.05, y_metal5 + 1.05)
            levels[lane + pol] = y_line
    # grounded Metal5 line between the two lanes' Metal5 lines, tied up to the grounded TopMetal1
    w = DROP["p"] + 3.0
    rect(top, "M5", -w, M5_VSS - 0.5, w, M5_VSS + 0.5)
    topvia1(top, 0.0, M5_VSS)
    # lane B's n line has no grounded neighbour as lane A's has: a grounded Metal5 line below it, out of the ring
    y = M5_B["n"] - 2.25
    rect(top, "M5", -(cx - 2.5), y - 0.5, -TRIM["B_vss"], y + 0.5)
    # grounded fill, joined to the ring; TopVia2 ties the TopMetal2 fill to the TopMetal1 fill
    reg1 = [(-0.83, -cy, 0.83, cy),                                   # the vertical axis
            (-(cx + 3.0), -(EDGE - 2.5), cx + 3.0, EDGE - 2.5)]         # the band
    for x in (-(half_x + P), -half_x, half_x, half_x + P):                            # under the grounded Metal5 line's ties
        reg1.append((x - 3.0, -(R + 11.36), x + 3.0, -cy))
    vss_fill(top, "TM1", reg1, sig1, 2.0, 1.64)
    # grounded Metal5 line below the bottom-plate buses: lane A's outer bus sees vss as lane B's sees the ring
    rect(top, "M5", -(R + 0.5), -(R + 10.7), R + 0.5, -(R + 9.9))
    for x in (-(half_x + P), -half_x, half_x, half_x + P):
        topvia1(top, x, -(R + 10.3))
    vss_fill(top, "TM2", [(-1.5, -(cy + 6.0), 1.5, cy + 6.0)], sig2, 2.0, 2.0)
    for y in (-(EDGE - 4.0), 0.0, EDGE - 4.0):
        rect(top, "TV2", -0.45, y - 0.45, 0.45, y + 0.45)
    return {"top_Ap": levels["Ap"], "top_An": levels["An"], "bot_bp_top": botT["p"], "bot_bn_top": botT["n"],
            "bot_bp_bottom": min(botB["A"]["p"], botB["B"]["p"]), "bot_bn_bottom": min(botB["A"]["n"], botB["B"]["n"]),
            "lowest": -(R + 11.5), "botT": botT, "botB": botB}, R


def th_lanes():
    bs, bo, vb = bootstrap_sw(), boost_sw(), vbh_block()
    top = gdstk.Cell("th_lanes")
    bus, ring = array(top)
    # lane column: Tn and Tp beside the array, their plate tracks on the band's lines (Tp mirrored, its plate track on
    # top); Hp above the bottom plates' buses, the input switches above it; Hn below Tp
    gap = 4.2
    bo_h = bo.cell.bounding_box()[1][1]
    bs_h = bs.cell.bounding_box()[1][1]
    y_tn = bus["top_An"] - bo.tracks["b"]
    y_tp = bus["top_Ap"] + bo.tracks["b"]
    units = [("Tn", bo, y_tn, {"a": "vcm", "b": "topn", "ck": "phi1e", "ckb": "phi1eb"}, 1)]
    y = max(y_tn + bo_h + gap, bus["bot_bn_top"] + 3.8)
    units.append(("Hp", bo, y, {"a": "vbh", "b": "bp", "ck": "phi2", "ckb": "phi2b"}, 1))
    y += bo_h + gap
    for name in ("Sp2", "Sn2", "Sn1", "Sp1"):
        pol = name[1]
        units.append((name, bs, y, {"a": "in" + pol, "b": "b" + pol, "ck": "phi1", "ckb": "phi1b"}, 1))
        y += bs_h + gap
    units.append(("Tp", bo, y_tp, {"a": "vcm", "b": "topp", "ck": "phi1e", "ckb": "phi1eb"}, -1))
    y_hn = y_tp - bo_h - gap - bo_h
    units.append(("Hn", bo, y_hn, {"a": "vbh", "b": "bn", "ck": "phi2", "ckb": "phi2b"}, 1))
    # top rails: the inputs a pair between vss rails
    y0 = units[-3][2] + bs.chan_top + 15.0
    rails = [("vss", y0, 1.0), ("vdd", y0 + 2.0, 1.0), ("vcm", y0 + 4.0, 1.0), ("vss", y0 + 6.0, 1.0),
             ("inp", y0 + 8.5, 2.0), ("inn", y0 + 11.0, 2.0), ("vss", y0 + 13.5, 1.0)]
    y_port = y0 + 13.5                        # the phase buses' ports
    # vbh strap, vbh block, its supply rails
    yv = min(y_hn - 3.6, bus["lowest"] - 2.0)
    vy = yv - 3.4 - (vb.tracks["vss"] + 35.1)
    yb0 = vy + vb.bottom - 2.0
    rails += [("vss", yb0, 1.0), ("vdd", yb0 - 2.0, 1.0)]
    # bus taps
    taps = {}
    for net, yr, _ in rails:
        taps.setdefault(net, []).append(yr)
    taps.setdefault("vss", []).append(0.0)
    taps["vbh"] = [yv]
    for net in ("bp", "bn"):
        taps[net] = [bus["bot_" + net + "_top"], bus["bot_" + net + "_bottom"]]
    taps["topp"] = [bus["top_Ap"]]
    taps["topn"] = [bus["top_An"]]
    for net in ("phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b"):
        taps[net] = [y_port]
    for name, row, yo, ports, flip in units:
        for port, ty in row.tracks.items():
            if port in PORTS:
                taps.setdefault(ports.get(port, port), []).append(yo + flip * ty)
    # inn reaches as low as inp, so both inputs carry the same wire
    taps["inn"].append(min(taps["inp"]))
    taps["inp"].append(min(taps["inn"]))
    for lane, d in (("A", -1), ("B", 1)):
        X = lambda x: d * (XL + x)
        for name, row, yo, ports, flip in units:
            if d > 0:
                top.add(gdstk.Reference(row.cell, (XL, yo), x_reflection=flip < 0))
            else:
                top.add(gdstk.Reference(row.cell, (-XL, yo), rotation=3.141592653589793, x_reflection=flip > 0))
            for port, ty in row.tracks.items():
                if port not in PORTS:
                    continue
                net = ports.get(port, port)
                for bn, bx, bw in BUS:
                    if bn == net and net not in ("topp", "topn"):      # the top plates' stacks: array()
                        if port in ("a", "b"):
                            # a 1 um track onto a 1.6 um bus: 2 x 3 cuts
                            yt = yo + flip * ty
                            rect(top, "M3", X(bx) - bw / 2, yt - 0.5, X(bx) + bw / 2, yt + 0.5)
                            rect(top, "M4", X(bx) - bw / 2, yt - 0.5, X(bx) + bw / 2, yt + 0.5)
                            cut_array(top, "Via3", X(bx) - bw / 2, X(bx) + bw / 2, yt - 0.5, yt + 0.5)
                        else:
                            via(top, "M3", X(bx), yo + flip * ty)
        for net, bx, bw in BUS:
            lo, hi = min(taps[net]), max(taps[net])
            rect(top, "M4", X(bx) - bw / 2, lo - 0.7, X(bx) + bw / 2, hi + 0.7)
        # bp and bn doubled on Metal5, above the plates' own Metal5 buses and between them, clear of the other
        # plate's bus where it crosses. bp's lower piece starts above the higher of the lane's two buses below the
        # array, so both lanes reach their lower bp bus through the same vias.
        botB = bus["botB"]["A" if d < 0 else "B"]
        spans = {"bp": [(bus["bot_bn_top"] + 2.5, max(taps["bp"]) + 0.7),
                        (max(botB["p"], botB["n"]) + 1.5, bus["botT"]["p"] + 1.0)],
                 "bn": [(bus["bot_bn_top"] + 2.5, max(taps["bn"]) + 0.7),
                        (botB["n"] - 1.0, bus["botT"]["n"] + 1.0)]}
        for net in ("bp", "bn"):
            for i, (lo, hi) in enumerate(spans[net]):
                rect(top, "M5", X(BUS_X[net]) - 0.8, lo, X(BUS_X[net]) + 0.8, hi)
                if i == 0:
                    ys = [lo + 0.6 + 10.0 * k for k in range(int((hi - lo - 1.0) // 10.0) + 1)]
                else:       # clear of the Metal5 buses' own vias at either end
                    n = int((hi - lo - 6.0) // 10.0) + 1
                    ys = [lo + 3.0 + k * (hi - lo - 6.0) / max(n - 1, 1) for k in range(n)]
                    if net == "bp":
                        via(top, "M4", X(BUS_X[net]), lo + 0.8, n=3)
                for y in ys:
                    via(top, "M4", X(BUS_X[net]), y, n=2)
        # each bottom plate coupled alike to both inputs: the input switches couple bp to inp and bn to inn, so bn's
        # Metal5 widens over inp's bus, and bp's widens inward under a TopMetal1 plate of inn, above bn's Metal5 so
        # that inn's jog to its bus passes over no bn
        y_bn = min(taps["inp"]) + 1.0
        rect(top, "M5", X(BUS_X["bn"]), y_bn, X(BUS_X["inp"] + BUS_W["inp"] / 2), y_bn + CROSS["bn"])
        y_bp = max(taps["bn"]) + 3.0
        x_in, x_out = X(BUS_X["bp"] - CROSS["width"]), X(BUS_X["bp"] + 0.6)
        rect(top, "M5", x_in, y_bp, X(BUS_X["bp"]), y_bp + CROSS["bp"])
        rect(top, "TM1", x_in, y_bp, x_out, y_bp + CROSS["bp"])
        xi = X(BUS_X["inn"])
        rect(top, "TM1", x_out, y_bp + CROSS["bp"] - 1.64, xi + d * 0.82, y_bp + CROSS["bp"])
        via(top, "M4", xi, y_bp + CROSS["bp"] - 0.82, n=2)
        topvia1(top, xi, y_bp + CROSS["bp"] - 0.82)
    # rails, each to its outermost bus
    for net, yr, w in rails:
        xr = max(XL + bx + bw / 2 for bn, bx, bw in BUS if bn == net) + 0.5
        rect(top, "M3", -xr, yr - w / 2, xr, yr + w / 2)
        for bn, bx, bw in BUS:
            if bn == net:
                for d in (-1, 1):
                    via(top, "M3", d * (XL + bx), yr, n=2 if w >= 2.0 else 1)
    # vbh block and strap
    vx = -vb.width / 2
    top.add(gdstk.Reference(vb.cell, (vx, vy)))
    ytv = vy + vb.tracks["vbh"]
    via(top, "M3", 0.0, ytv)
    rect(top, "M4", -0.4, ytv, 0.4, yv)
    via(top, "M4", 0.0, yv)
    rect(top, "M5", -(XL + BUS_X["vbh"]) - 0.5, yv - 0.5, XL + BUS_X["vbh"] + 0.5, yv + 0.5)
    for d in (-1, 1):
        via(top, "M4", d * (XL + BUS_X["vbh"]), yv)
    # vbh block supplies
    for net, dx in (("vss", 0.6), ("vdd", 2.0)):
        ty = vy + vb.tracks[net]
        yr = next(y for n, y, _ in rails if n == net and y < vy)
        xx = vx + dx - 0.3
        via(top, "M3", xx, ty)
        rect(top, "M4", xx - 0.4, yr - 0.4, xx + 0.4, ty)
        via(top, "M3", xx, yr)
    # dummies' ring to vss
    for d in (-1, 1):
        rect(top, "M5", d * 2.5 * P, -1.0, d * (XL + BUS_X["vss"]), 1.0)
        via(top, "M4", d * (XL + BUS_X["vss"]), 0.0, n=2)
    # ports
    for net, yr, _ in rails[1:6]:
        label(top, "M3", {"vdd": "vdd12"}.get(net, net), 0.0, yr)
    for lane, d in (("a", -1), ("b", 1)):
        for net in ("phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b"):
            label(top, "M4", f"phi{lane}{net[3:]}", d * (XL + BUS_X[net]), y_port)
    # the bottom plates named in the top cell, so a bench's probe finds them even in a faulted extraction
    for lane, d in (("a", -1), ("b", 1)):
        for net in ("bp", "bn"):
            name_net(top, "M4", f"x{lane}_{net}", d * (XL + BUS_X[net]), 0.0)
    # the bottom switches' gates named too: Sp1 and Sp2 are alike and in parallel, so LVS can't tell them apart
    x_g = sum(bs.span["g"]) / 2
    for lane, d in (("a", -1), ("b", 1)):
        for name, row, yo, ports, flip in units:
            if row is bs:
                name_net(top, "M3", f"x{lane}_x{name.lower()}_g", d * (XL + x_g), yo + bs.tracks["g"])
    return top


def write():
    top = th_lanes()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    out = BUILD / "gds" / "th_lanes.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(out)


if __name__ == "__main__":
    write()
