"""Device-rating check (invariant 3): every kit device's terminal voltages against the rating table.

The rating table (architecture, "Device ratings"):

    device                 VGS, VGD; VGB while the channel is off    VDS     VDB, VSB
    sg13_lv_nmos / pmos    1.6 V                                     1.6 V   1.6 V
    sg13_hv_nmos / pmos    3.0 V                                     3.0 V   3.63 V
    cap_cmim               15 V across

The channel counts as off while neither VGS nor VGD reaches the threshold in the device's polarity
(nMOS: max(VGS, VGD) < Vth; pMOS: min(VGS, VGD) > -Vth; drain and source swap with the bias), with
Vth = 0.5 V for lv and 0.7 V for hv devices (the process specification gives lv nMOS 0.50 V, lv pMOS
-0.47 V, hv nMOS 0.70 V; the larger value counts a pMOS as off for longer). While the channel is on,
the oxide carries VGS and VGD, and VGB is not checked.

A violation is a (device, quantity) whose worst excursion over the transient exceeds its rating;
each is reported with its worst value and the time of it. Over several raw files (the bench's +FS,
-FS and +0.5 dB runs) the count is the sum of the files' counts.

The netlist is the run folder's run.sp. Its .include files are read (cells.spice and project files,
found beside the including file or else from the current folder; the kit's model files are not),
and its subcircuits flattened as ngspice names nodes (xtop.xbuf.n4, lower case; 0 and gnd are
ground; .global nodes keep their names). A device is an
instance X... of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos (d g s b) or cap_cmim
(plus minus); rppd, rhigh, rsil and the kit's other subcircuits carry no rating here.

The check fails (RatingsError) instead of counting when it can't cover the run: a raw file missing,
truncated or garbled, a node of a rated device not saved, a subcircuit not defined, no stop time or
clock period, a raw file that does not start at 0 s, does not reach the deck's stop time, holds less
than one whole clock period, or leaves a gap longer than a tenth of a clock period between points.

    check(netlist, raws, stop=None, period=None) -> list[Violation]   every plot of every raw file
    check_plot(raw, devices, source="") -> list[Violation]            one plot, no coverage check
    devices(netlist) -> list[Device]
    deck_times(netlist) -> (stop_s, period_s or None)
    read_deck(netlist) -> the deck's subcircuits, top-level instances, .global nodes, top-level
                          .params {name: text}, .control lines and .tran lines
    value(text, params) -> float    a SPICE number or {expression} of .params, in SI units

CLI, in the run folder ($SIGNOFF_DIR if set, else the current folder):
    python3 -m measure.ratings [--raw soa.raw ...] [--unbiased RAW ...] [--period T] [--stop T]
prints 'violations = N' (and 'violations_unbiased = N'), each followed by its list; exits non-zero,
with the reason on stderr, when the check can't run.
"""

import argparse
import ast
import math
import operator
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.raw import RawError, check_stop, load_plots

GROUND = {"0", "gnd"}
MAX_STEP_SHARE = 0.1  # the largest time step allowed, as a share of the clock period


@dataclass(frozen=True)
class Rating:
    polarity: int      # +1 nMOS, -1 pMOS, 0 capacitor
    vth: float         # channel threshold magnitude for the VGB condition (V)
    oxide: float       # VGS, VGD, and VGB while off (V); for cap_cmim, across the capacitor
    vds: float = 0.0
    junction: float = 0.0  # VDB, VSB


RATINGS = {
    "sg13_lv_nmos": Rating(+1, 0.5, 1.6, 1.6, 1.6),
    "sg13_lv_pmos": Rating(-1, 0.5, 1.6, 1.6, 1.6),
    "sg13_hv_nmos": Rating(+1, 0.7, 3.0, 3.0, 3.63),
    "sg13_hv_pmos": Rating(-1, 0.7, 3.0, 3.0, 3.63),
    "cap_cmim": Rating(0, 0.0, 15.0),
}
UNRATED_KIT = {"rppd", "rhigh", "rsil"}  # kit leaves without a rating row; more are read from the kit below


class RatingsError(Exception):
    """The rating check can't cover the run."""


@dataclass(frozen=True)
class Device:
    name: str    # flattened instance name, lower case: xdut.xbuf.xm4
    model: str   # the kit subcircuit
    nodes: tuple  # flattened node names: (d, g, s, b) or (plus, minus)


@dataclass(frozen=True)
class Violation:
    device: str
    model: str
    quantity: str  # VGS VGD VDS VDB VSB VGB V
    worst: float   # the signed value at the worst excursion (V)
    limit: float
    time: float    # s
    source: str    # raw file (and plot, when the file holds several)

    def line(self):
        return (f"{self.quantity} {self.worst:+.4f} V beyond {self.limit:g} V at {self.time * 1e9:.4f} ns: "
                f"{self.device} ({self.model}) in {self.source}")


# ---------------------------------------------------------------- netlist

def _lines(path, parents=(), title=True):
    """Logical lines of a netlist (continuations joined, comments dropped), .include files read in place."""
    path = Path(path)
    if not path.is_file():
        raise RatingsError(f"netlist file {path} not found")
    if path.resolve() in parents:
        raise RatingsError(f"{path} includes itself")
    joined = []
    for number, text in enumerate(path.read_text(errors="replace").split("\n")):
        if title and number == 0:
            continue
        text = re.sub(r"(\s\$(\s|$)|;|//).*", "", text).rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    for line in joined:
        words = line.split()
        first = words[0].lower()
        if first in (".include", ".inc") and len(words) > 1:
            name = os.path.expandvars(words[1].strip("'\""))
            if _is_kit(name):
                continue
            other = path.parent / name if (path.parent / name).exists() else Path(name)  # else from the current folder
            yield from _lines(other, (*parents, path.resolve()), title=False)
        elif first == ".end":
            return
        else:
            yield line


def _is_kit(name):
    root = os.environ.get("PDK_ROOT")
    return "/libs.tech/" in name or bool(root) and os.path.abspath(name).startswith(os.path.abspath(root) + os.sep)


def _words(line):
    """Words of an element line; '=' joins its sides; {..} and '..' stay whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{']+)+", line)


def _head(words):
    """The words before the first parameter (a word with '=', or params:)."""
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:index]
    return words


@dataclass
class _Deck:
    subckts: dict   # name: (ports, [(instance, nodes, subckt)])
    top: list       # [(instance, nodes, subckt)]
    globals_: set
    params: dict    # top-level .param, lower case: text (the last wins)
    control: list   # lines inside .control
    dot_tran: list  # .tran lines


def read_deck(netlist):
    """The parts of a netlist that the check needs (see _Deck)."""
    deck = _Deck({}, [], set(), {}, [], [])
    stack, control = [], False
    for line in _lines(netlist):
        words = _words(line)
        first = words[0].lower()
        if control:
            if first == ".endc":
                control = False
            else:
                deck.control.append(line)
            continue
        if first == ".control":
            control = True
        elif first == ".subckt":
            head = _head(words)
            if len(head) < 2:
                raise RatingsError(f"'{line}': a .subckt line without a name")
            name = head[1].lower()
            deck.subckts[name] = ([node.lower() for node in head[2:]], [])
            stack.append(name)
        elif first == ".ends":
            if not stack:
                raise RatingsError(f"'{line}': .ends without .subckt")
            stack.pop()
        elif first == ".global":
            deck.globals_.update(word.lower() for word in words[1:])
        elif first == ".param" and not stack:
            for name, value in re.findall(r"([A-Za-z_]\w*)=((?:\{[^}]*\}|'[^']*'|\S)+)", " ".join(words[1:])):
                deck.params[name.lower()] = value
        elif first == ".tran" and not stack:
            deck.dot_tran.append(line)
        elif first.startswith("x"):
            head = _head(words)
            if len(head) < 3:
                raise RatingsError(f"'{line}': an instance needs nodes and a subcircuit")
            item = (head[0].lower(), [node.lower() for node in head[1:-1]], head[-1].lower())
            (deck.subckts[stack[-1]][1] if stack else deck.top).append(item)
    if stack:
        raise RatingsError(f"{netlist}: .subckt {stack[-1]} has no .ends")
    return deck


def devices(netlist):
    """The rated kit devices of a netlist, flattened as ngspice names them."""
    return _devices(read_deck(netlist))


def _devices(deck):
    found = []

    def expand(instances, prefix, mapping, depth):
        if depth > 50:
            raise RatingsError(f"subcircuits nest deeper than 50 levels at {prefix}: a subcircuit instantiates itself")
        for instance, nodes, subckt in instances:
            nets = tuple(mapping.get(node) or _net(node, prefix, deck.globals_) for node in nodes)
            name = prefix + instance
            if subckt in RATINGS:
                wanted = 2 if subckt == "cap_cmim" else 4
                if len(nets) != wanted:
                    raise RatingsError(f"{name} ({subckt}) has {len(nets)} nodes, not {wanted}")
                found.append(Device(name, subckt, nets))
            elif subckt in deck.subckts:
                ports, body = deck.subckts[subckt]
                if len(ports) != len(nets):
                    raise RatingsError(f"{name} connects {len(nets)} nodes to {subckt}, which has {len(ports)} ports")
                expand(body, name + ".", dict(zip(ports, nets)), depth + 1)
            elif subckt not in UNRATED_KIT and subckt not in _kit_subckts():
                raise RatingsError(f"{name}: subcircuit {subckt} is defined neither in the netlist nor in the kit")

    expand(deck.top, "", {}, 0)
    return found


def _net(node, prefix, globals_):
    if node in GROUND:
        return "0"
    return node if node in globals_ else prefix + node


_KIT = None


def _kit_subckts():
    """The subcircuit names that the kit's ngspice model files define (none without $PDK_ROOT)."""
    global _KIT
    if _KIT is None:
        _KIT = set()
        folder = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
        for file in sorted(folder.glob("*.lib")):
            _KIT.update(name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", file.read_text(errors="replace")))
    return _KIT


# ---------------------------------------------------------------- stop time and clock period

_SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def value(text, params, seen=()):
    """A SPICE number or parameter expression (suffixes, +-*/ and powers, other parameters) in SI units."""
    text = text.strip().strip("{}'\"").strip()

    def token(match):
        if match["number"]:
            scale = match["suffix"].lower()
            factor = 1e6 if scale.startswith("meg") else 25.4e-6 if scale.startswith("mil") else _SCALE.get(scale[:1], 1.0)
            return repr(float(match["number"]) * factor)
        name = match["name"].lower()
        if name not in params or name in seen:
            raise RatingsError(f"parameter '{match['name']}' is {'circular' if name in seen else 'not defined'}")
        return f"({value(params[name], params, (*seen, name))!r})"

    pattern = r"(?P<number>(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?P<suffix>[A-Za-z]*)|(?P<name>[A-Za-z_]\w*)"
    expression = re.sub(pattern, token, text).replace("^", "**")
    try:
        return float(_evaluate(ast.parse(expression, mode="eval").body))
    except (SyntaxError, KeyError, TypeError, ZeroDivisionError, OverflowError):
        raise RatingsError(f"can't evaluate '{text}'") from None


def _evaluate(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.BinOp):
        return _OPS[type(node.op)](_evaluate(node.left), _evaluate(node.right))
    if isinstance(node, ast.UnaryOp):
        return _OPS[type(node.op)](_evaluate(node.operand))
    raise TypeError


def deck_times(netlist):
    """(stop time, clock period) of a netlist: the stop of its transient (.control 'tran' or .tran;
    RatingsError if it has none, or several different ones) and its param tclk (None without one)."""
    deck = read_deck(netlist)
    return _stop(deck, netlist), _period(deck)


def _stop(deck, netlist):
    lines = [line for line in deck.control if re.match(r"(?i)tran\s", line)] + deck.dot_tran
    if not lines:
        raise RatingsError(f"{netlist} runs no transient (no .tran, no tran in .control)")
    stops = set()
    for line in lines:
        words = [word for word in _words(line)[1:] if word.lower() != "uic"]
        if len(words) < 2:
            raise RatingsError(f"{netlist}: '{line}' has no stop time")
        stops.add(value(words[1], deck.params))
    if len(stops) > 1:
        raise RatingsError(f"{netlist} runs transients to {', '.join(f'{s:g}' for s in sorted(stops))} s; say which stop time (--stop)")
    return stops.pop()


def _period(deck):
    return value(deck.params["tclk"], deck.params) if "tclk" in deck.params else None


# ---------------------------------------------------------------- the check

def check(netlist, raws, stop=None, period=None):
    """Violations over every plot of every raw file; stop and period default to the netlist's."""
    if not raws:
        raise RatingsError("no raw file to check")
    deck = read_deck(netlist)
    found = _devices(deck)
    if not found:
        raise RatingsError(f"{netlist} holds no rated kit device")
    stop = _stop(deck, netlist) if stop is None else stop
    period = _period(deck) if period is None else period
    if period is None:
        raise RatingsError(f"{netlist} has no param tclk; give the clock period (--period)")
    if not period > 0 or not stop > 0:
        raise RatingsError(f"the stop time ({stop:g} s) and the clock period ({period:g} s) must be positive")
    violations = []
    for path in raws:
        try:
            plots = load_plots(path)
        except RawError as error:
            raise RatingsError(str(error)) from None
        for index, raw in enumerate(plots):
            source = str(Path(path).name) + (f" plot {index}" if len(plots) > 1 else "")
            _covered(raw, source, stop, period)
            violations += check_plot(raw, found, source)
    return violations


def _covered(raw, source, stop, period):
    """RatingsError unless the transient runs from 0 s to stop, over whole clock periods, with no gap."""
    try:
        check_stop(raw, stop)
    except RawError as error:
        raise RatingsError(str(error)) from None
    time = raw.time
    if time[0] > 1e-6 * period:
        raise RatingsError(f"{source}: the transient starts at {time[0]:.6g} s, after the first clock cycle (0 s)")
    whole = math.floor(stop / period * (1 + 1e-9))
    if whole < 1:
        raise RatingsError(f"{source}: the stop time {stop:.6g} s holds no whole clock period of {period:.6g} s")
    step = float(np.max(np.diff(time)))
    if step > MAX_STEP_SHARE * period:
        raise RatingsError(f"{source}: a time step of {step:.4g} s is longer than a tenth of the clock period ({period:.4g} s); "
                           "give the transient a smaller maximum step")


def check_plot(raw, found, source=""):
    """Violations of the devices in found over one transient plot."""
    time = raw.time
    zero = np.zeros_like(time)

    def volts(node):
        if node == "0":
            return zero
        try:
            return raw[node]
        except RawError:
            raise RatingsError(f"{source or raw.path}: node {node} is not in the raw file; save every node") from None

    violations = []
    for device in found:
        rating = RATINGS[device.model]
        if rating.polarity == 0:
            plus, minus = map(volts, device.nodes)
            limits = {"V": (plus - minus, rating.oxide, None)}
        else:
            d, g, s, b = map(volts, device.nodes)
            vgs, vgd = g - s, g - d
            on = (np.maximum(vgs, vgd) >= rating.vth) if rating.polarity > 0 else (np.minimum(vgs, vgd) <= -rating.vth)
            limits = {"VGS": (vgs, rating.oxide, None), "VGD": (vgd, rating.oxide, None), "VDS": (d - s, rating.vds, None),
                      "VDB": (d - b, rating.junction, None), "VSB": (s - b, rating.junction, None),
                      "VGB": (g - b, rating.oxide, ~on)}
        for quantity, (wave, limit, where) in limits.items():
            size = np.abs(wave) if where is None else np.where(where, np.abs(wave), -1.0)
            worst = int(np.argmax(size))
            if size[worst] > limit:
                violations.append(Violation(device.name, device.model, quantity, float(wave[worst]), limit, float(time[worst]), source))
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ratings", description="Device-rating check of a transient with every node saved.")
    parser.add_argument("--raw", nargs="+", default=["soa.raw"], help="raw files of the biased runs (default soa.raw); the counts add")
    parser.add_argument("--unbiased", nargs="+", default=[], help="raw files of the unbiased state, counted as violations_unbiased")
    parser.add_argument("--netlist", default="run.sp", help="the simulated netlist (default run.sp)")
    parser.add_argument("--period", type=float, help="clock period in seconds (default: param tclk of the netlist)")
    parser.add_argument("--stop", type=float, help="stop time in seconds of the biased runs (default: the netlist's transient)")
    parser.add_argument("--unbiased-stop", type=float, help="stop time in seconds of the unbiased runs (default: as --stop)")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    netlist = folder / args.netlist
    states = [("violations", args.raw, args.stop)]
    if args.unbiased:
        states.append(("violations_unbiased", args.unbiased, args.unbiased_stop or args.stop))
    try:
        results = [(figure, check(netlist, [folder / name for name in names], stop, args.period)) for figure, names, stop in states]
    except RatingsError as error:
        print(f"measure.ratings: {error}", file=sys.stderr)
        return 1
    print(f"devices_checked = {len(devices(netlist))}")
    for figure, violations in results:
        print(f"{figure} = {len(violations)}")
        for violation in violations:
            print("  " + violation.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
