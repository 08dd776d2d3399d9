"""Figures of the drawn lanes read from Magic's extractions: couplings, net capacitances and the sampling
path's wire resistance.

    python3 layout/lanes_figures.py C_NETLIST [RC_NETLIST]

C_NETLIST is `make layout`'s build/extracted/th_lanes.spice (C only). RC_NETLIST is the same GDS
extracted with parasitics = "rc"; nodes named net__suffix are pieces of net.
"""

import sys
from collections import defaultdict

import numpy as np


def read(path):
    caps, res, devs = [], [], []
    for line in open(path):
        f = line.split()
        if not f:
            continue
        if f[0].startswith("C"):
            caps.append((f[1], f[2], float(f[3])))
        elif f[0].startswith("R") and len(f) >= 4:
            res.append((f[1], f[2], float(f[3])))
        elif f[0].startswith("X"):
            model = next(w for w in f[1:] if w.startswith(("sg13_", "cap_", "rhigh")))
            devs.append((f[0], f[1:f.index(model)], model))
    return caps, res, devs


def base(node):
    return node.split("__")[0]


def net_caps(caps):
    pair, total = defaultdict(float), defaultdict(float)
    for a, b, c in caps:
        a, b = base(a), base(b)
        if a == b:
            continue
        pair[frozenset((a, b))] += c
        total[a] += c
        total[b] += c
    return pair, total


def resistance(res, sources, sink):
    """Resistance from the nodes `sources`, shorted together, to node `sink`, through the resistors `res`."""
    nodes = {n for a, b, _ in res for n in (a, b)}
    src = set(sources) & nodes
    if not src or sink not in nodes:
        return float("nan")
    others = sorted(nodes - src)
    index = {n: 0 for n in src}
    index.update({n: i + 1 for i, n in enumerate(others)})
    size = len(others) + 1
    g = np.zeros((size, size))
    for a, b, r in res:
        i, j = index[a], index[b]
        if i == j:
            continue
        y = 1.0 / max(r, 1e-3)
        g[i, i] += y
        g[j, j] += y
        g[i, j] -= y
        g[j, i] -= y
    k = index[sink]
    rhs = np.zeros(size - 1)
    rhs[k - 1] = 1.0
    v = np.linalg.lstsq(g[1:, 1:], rhs, rcond=None)[0]
    return v[k - 1]


def c_figures(path):
    caps, _, _ = read(path)
    pair, total = net_caps(caps)
    c = lambda a, b: pair.get(frozenset((a, b)), 0.0) * 1e15
    print("# C extraction:", path)
    for lane in "ab":
        for plate in ("bp", "bn"):
            for inp in ("inp", "inn"):
                print(f"C(x{lane}_{plate}, {inp}) = {c('x' + lane + '_' + plate, inp):.2f} fF")
    for lane in "ab":
        for pol in "pn":
            net = f"top{lane}_{pol}"
            print(f"C({net}) wiring total = {total[net] * 1e15:.2f} fF")
    for a, b in (("topa_p", "topb_p"), ("topa_n", "topb_n"), ("topa_p", "topb_n"), ("topa_n", "topb_p"),
                 ("topa_p", "topa_n"), ("topb_p", "topb_n")):
        print(f"C({a}, {b}) = {c(a, b):.3f} fF")
    for lane in "ab":
        eb, e = f"phi{lane}1eb", f"phi{lane}1e"
        print(f"C({eb}) total = {total[eb] * 1e15:.2f} fF, C({eb}, {e}) = {c(eb, e):.2f} fF")
    for net in ("inp", "inn"):
        print(f"C({net}) wiring total = {total[net] * 1e15:.2f} fF")


def r_figures(path):
    caps, res, devs = read(path)
    by_net = defaultdict(list)
    for a, b, r in res:
        if base(a) == base(b):
            by_net[base(a)].append((a, b, r))
    terminals = defaultdict(list)          # (net, gate net) -> terminal nodes of the switches' fingers
    mims = defaultdict(list)               # (top net, bottom net) -> [(top node, bottom node)]
    for name, nodes, model in devs:
        if model == "cap_cmim":
            mims[(base(nodes[0]), base(nodes[1]))].append((nodes[0], nodes[1]))
        elif model.startswith("sg13_lv_nmos"):
            d, g, s = nodes[0], base(nodes[1]), nodes[2]
            for t in (d, s):
                terminals[(base(t), g)].append(t)
    print("# RC extraction:", path)
    for lane in "ab":
        for pol in "pn":
            top, bot = f"top{lane}_{pol}", f"x{lane}_b{pol}"
            units = mims[(top, bot)]
            sw_top = terminals[(top, f"x{lane}_xt{pol}_g")]
            sw_bot = terminals[(bot, f"x{lane}_xs{pol}1_g")] + terminals[(bot, f"x{lane}_xs{pol}2_g")]
            rt = [resistance(by_net[top], sw_top, u[0]) for u in units]
            rb = [resistance(by_net[bot], sw_bot, u[1]) for u in units]
            print(f"lane {lane.upper()} {pol}: top switch to units {' '.join(f'{r:.2f}' for r in rt)} ohm; "
                  f"bottom switches to units {' '.join(f'{r:.2f}' for r in rb)} ohm; "
                  f"largest sum {max(a + b for a, b in zip(rt, rb)):.2f} ohm")
    gates = defaultdict(list)              # (gate net, unit) -> gate nodes of the unit's devices
    for name, nodes, model in devs:
        if model.startswith("sg13") and len(nodes) > 2:
            unit = "_".join(base(nodes[0]).split("_")[:2])
            gates[(base(nodes[1]), unit)].append(nodes[1])
    for lane in "ab":
        eb = f"phi{lane}1eb"
        for unit in ("xtp", "xtn"):
            r = resistance(by_net[eb], gates[(eb, f"x{lane}_{unit}")], eb)
            print(f"R({eb} port to lane {lane.upper()}'s {unit[1:]} gates) = {r:.2f} ohm")
    for net, pol in (("inp", "p"), ("inn", "n")):
        for lane in "ab":
            sw = terminals[(net, f"x{lane}_xs{pol}1_g")] + terminals[(net, f"x{lane}_xs{pol}2_g")]
            print(f"R({net} port to lane {lane.upper()}'s switches) = {resistance(by_net[net], sw, net):.2f} ohm")


if __name__ == "__main__":
    c_figures(sys.argv[1])
    if len(sys.argv) > 2:
        r_figures(sys.argv[2])
