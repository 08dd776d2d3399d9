"""Wire resistance from each sampling switch to each MIM unit of the lanes, from an RC extraction's resistors."""
import argparse
import sys
from collections import defaultdict

import numpy as np

FINGERS = 12        # Msw of bootstrap_sw and boost_sw: w=36u ng=12
UNITS = 4           # cap_cmim units a capacitor
UNIT_MODEL = "cap_cmim"
SWITCH_MODEL = "sg13_lv_nmos"
# side: (top switch, bottom switches)
SWITCHES = {"p": ("xtp", ("xsp1", "xsp2")), "n": ("xtn", ("xsn1", "xsn2"))}


class WiringError(Exception):
    pass


def net_of(node):
    return node.split("__")[0]


def read(path):
    """(resistors [(a, b, ohms)], instances [(name, nodes, model)]) of a flat netlist."""
    resistors, instances = [], []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WiringError(f"can't read {path}: {error.strerror}") from None
    inside = False
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word.startswith(".subckt"):
            inside = True
            continue
        if word.startswith(".ends"):
            inside = False
            continue
        if word.startswith("+"):
            raise WiringError(f"{path}:{number}: continuation lines are not read")
        if not inside or word.startswith("."):
            continue
        if word[0] == "r":
            if len(tokens) < 4:
                raise WiringError(f"{path}:{number}: unreadable resistor")
            try:
                ohms = float(tokens[3])
            except ValueError:
                raise WiringError(f"{path}:{number}: unreadable resistance {tokens[3]!r}") from None
            resistors.append((tokens[1], tokens[2], ohms))
        elif word[0] == "x":
            nodes = []
            for token in tokens[1:]:
                if "=" in token:
                    break
                nodes.append(token)
            if len(nodes) < 2:
                raise WiringError(f"{path}:{number}: unreadable instance")
            instances.append((tokens[0], nodes[:-1], nodes[-1]))
    if not instances:
        raise WiringError(f"{path}: no instance found")
    return resistors, instances


def network(resistors, net):
    """Conductance links among the pieces of one net; a resistor joining two nets fails."""
    links = defaultdict(float)
    for a, b, ohms in resistors:
        if "0" in (a, b) or ohms >= 1e9:
            continue
        if (net_of(a) == net) != (net_of(b) == net):
            raise WiringError(f"a resistor joins {a} and {b}, two nets")
        if net_of(a) != net or a == b:
            continue
        if ohms <= 0:
            raise WiringError(f"a resistor of {ohms} ohm between {a} and {b}")
        links[tuple(sorted((a, b)))] += 1 / ohms
    return links


def resistance(links, terminal, target):
    """Ohms from the nodes `terminal`, joined, to the nodes `target`, joined, through the links."""
    terminal, target = set(terminal), set(target)
    if terminal & target:
        return 0.0
    nodes = sorted({n for pair in links for n in pair} | terminal | target)
    index = {n: i for i, n in enumerate(nodes)}
    ground, far = min(index[n] for n in terminal), min(index[n] for n in target)
    merged = {i: ground if nodes[i] in terminal else far if nodes[i] in target else i for i in range(len(nodes))}
    g = np.zeros((len(nodes), len(nodes)))
    for (a, b), siemens in links.items():
        i, j = merged[index[a]], merged[index[b]]
        if i == j:
            continue
        g[i, i] += siemens
        g[j, j] += siemens
        g[i, j] -= siemens
        g[j, i] -= siemens
    # only the part of the net that the terminal reaches
    reached, todo = {ground}, [ground]
    while todo:
        i = todo.pop()
        for j in np.nonzero(g[i])[0]:
            if j not in reached:
                reached.add(int(j))
                todo.append(int(j))
    if far not in reached:
        raise WiringError(f"no resistive path from {sorted(terminal)[0]} to {sorted(target)[0]}")
    free = sorted(reached - {ground})
    where = {i: k for k, i in enumerate(free)}
    current = np.zeros(len(free))
    current[where[far]] = 1.0
    volts = np.linalg.solve(g[np.ix_(free, free)], current)
    return float(volts[where[far]])


def switch_terminal(instances, lane, switch, net):
    """The nodes on `net` of the switch's fingers (Msw: gate x<lane>_<switch>_g)."""
    gate = f"x{lane}_{switch}_g"
    fingers = [nodes for name, nodes, model in instances
               if model == SWITCH_MODEL and len(nodes) == 4 and net_of(nodes[1]) == gate
               and net in (net_of(nodes[0]), net_of(nodes[2]))]
    if len(fingers) != FINGERS:
        raise WiringError(f"lane {lane.upper()} {switch}: {len(fingers)} fingers with gate {gate} on {net}, not {FINGERS}")
    return {node for nodes in fingers for node in (nodes[0], nodes[2]) if net_of(node) == net}


def units(instances, top, bottom):
    found = [(name, nodes) for name, nodes, model in instances
             if model == UNIT_MODEL and len(nodes) == 2 and net_of(nodes[0]) == top and net_of(nodes[1]) == bottom]
    if len(found) != UNITS:
        raise WiringError(f"{len(found)} {UNIT_MODEL} units from {top} to {bottom}, not {UNITS}")
    return found


def table(path):
    """Rows (lane, side, unit, instance, top ohms, bottom ohms), each lane-side's units in order of top-plate
    resistance, and {(lane, side): (top ohms, bottom ohms)} to the four units' plates joined."""
    resistors, instances = read(path)
    rows, joined = [], {}
    for lane in "ab":
        for side, (top_switch, bottom_switches) in SWITCHES.items():
            top, bottom = f"top{lane}_{side}", f"x{lane}_b{side}"
            top_links, bottom_links = network(resistors, top), network(resistors, bottom)
            if not top_links or not bottom_links:
                raise WiringError(f"no wire resistance on {top if not top_links else bottom}: not an RC extraction")
            top_end = switch_terminal(instances, lane, top_switch, top)
            bottom_end = set().union(*(switch_terminal(instances, lane, s, bottom) for s in bottom_switches))
            plates = units(instances, top, bottom)
            found = [(resistance(top_links, top_end, {plate_top}), resistance(bottom_links, bottom_end, {plate_bottom}), name)
                     for name, (plate_top, plate_bottom) in plates]
            for rank, (r_top, r_bottom, name) in enumerate(sorted(found), 1):
                rows.append((lane.upper(), side, rank, name, r_top, r_bottom))
            joined[(lane.upper(), side)] = (resistance(top_links, top_end, {nodes[0] for _, nodes in plates}),
                                            resistance(bottom_links, bottom_end, {nodes[1] for _, nodes in plates}))
    return rows, joined


def report(rows, joined):
    lines = ["lane side unit instance  top_ohm bottom_ohm loop_ohm"]
    for lane, side, rank, name, r_top, r_bottom in rows:
        lines.append(f"{lane:>4} {side:>4} {rank:>4} {name:>8} {r_top:8.2f} {r_bottom:10.2f} {r_top + r_bottom:8.2f}")
    figures = {}
    columns = {"top": lambda row: row[4], "bottom": lambda row: row[5], "loop": lambda row: row[4] + row[5]}
    for column, pick in columns.items():
        values = [pick(row) for row in rows]
        figures[f"{column}_min_ohm"], figures[f"{column}_max_ohm"] = min(values), max(values)
    # lane A against lane B: the extraction does not say where a unit lies, so each column is compared in order
    for side in "pn":
        for column, pick in columns.items():
            a = sorted(pick(row) for row in rows if row[:2] == ("A", side))
            b = sorted(pick(row) for row in rows if row[:2] == ("B", side))
            figures[f"mirror_{column}_{side}_ohm"] = max((x - y for x, y in zip(a, b)), key=abs)
    for (lane, side), (r_top, r_bottom) in joined.items():
        figures[f"joined_{lane.lower()}_{side}_ohm"] = r_top + r_bottom
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wiring", description=__doc__)
    parser.add_argument("netlist", help="an RC extraction of th_lanes (signoff extract, parasitics rc)")
    args = parser.parse_args(argv)
    try:
        lines, _ = report(*table(args.netlist))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
