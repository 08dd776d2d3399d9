"""Keep wire resistance on the sampling loop's nets of an RC extraction; join every other net into one node."""
import sys
from collections import OrderedDict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.merge_fingers import merge  # noqa: E402

# the nets of both lanes' track loops: source, bottom plates, top plates, vcm
LOOP = ["inp", "inn", "vcm", "xa_bp", "xa_bn", "xb_bp", "xb_bn", "topa_p", "topa_n", "topb_p", "topb_n"]


class ReduceError(Exception):
    pass


def net_of(node):
    return node.split("__")[0]


def joined(lines, loop=LOOP):
    """The netlist's lines with every node outside `loop` named by its net; parallel wire capacitors summed."""
    seen = set()
    kept, capacitors = [], OrderedDict()
    resistors = 0

    def name(node):
        net = net_of(node)
        seen.add(net)
        return node if net in loop else net

    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            kept.append(line.rstrip("\n"))
            continue
        if tokens[0].startswith("+"):
            raise ReduceError(f"continuation lines are not read: {line.strip()[:60]}")
        kind = tokens[0][0].upper()
        if kind == "C":
            if len(tokens) != 4:
                raise ReduceError(f"unreadable capacitor: {line.strip()[:80]}")
            a, b = sorted((name(tokens[1]), name(tokens[2])))
            if a != b:
                capacitors[(a, b)] = capacitors.get((a, b), 0.0) + float(tokens[3])
            continue
        if kind == "R":
            if len(tokens) != 4:
                raise ReduceError(f"unreadable resistor: {line.strip()[:80]}")
            a, b = name(tokens[1]), name(tokens[2])
            if a == b:
                continue
            kept.append(f"{tokens[0]} {a} {b} {tokens[3]}")
            resistors += 1
            continue
        if kind == "X":
            nodes, rest = [], []
            for token in tokens[1:]:
                if rest or "=" in token or token.startswith(("sg13_", "cap_", "rppd", "rhigh", "rsil")):
                    rest.append(token)
                else:
                    nodes.append(name(token))
            # the wires no longer hold a collapsed resistor's contacts: its model takes them back
            if rest[0] in ("rppd", "rhigh", "rsil") and not any(net_of(node) in loop for node in nodes[:2]):
                rest = [token for token in rest if token != "postsim=1"]
            kept.append(" ".join([tokens[0], *nodes, *rest]))
            continue
        raise ReduceError(f"an element this script does not read: {line.strip()[:80]}")
    missing = [net for net in loop if net not in seen]
    if missing:
        raise ReduceError(f"the netlist has no net {', '.join(missing)}")
    ends = [i for i, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ReduceError("the netlist is not one subcircuit")
    wires = [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(capacitors.items())]
    return kept[:ends[0]] + wires + kept[ends[0]:], resistors, len(capacitors)


def main(source, target):
    with open(source) as f:
        lines, resistors, capacitors = joined(f.readlines())
    text, fingers, devices = merge(lines)
    with open(target, "w") as f:
        f.write(f"* {Path(source).name}: wire resistance on {' '.join(LOOP)} only, fingers merged\n")
        f.write("\n".join(text) + "\n")
    print(f"loop_resistance: {resistors} resistors, {capacitors} capacitors, "
          f"{fingers} transistors -> {devices} instances, wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/loop_resistance.py RC_NETLIST OUTPUT")
    try:
        main(sys.argv[1], sys.argv[2])
    except (ReduceError, ValueError) as error:
        raise SystemExit(f"loop_resistance: {error}")
