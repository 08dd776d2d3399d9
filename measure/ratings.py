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
clock period, a raw file that does not start at 0 s or does not reach the deck's stop time, or a
time step longer than its rule allows. The rules, by what the clock does in the run:
- running (the biased runs): the clock runs from 0 s; the stop time holds at least one whole clock
  period and no step is longer than a tenth of the period.
- ramp (a supply ramp): the clock is stopped until clock_start (param tckon) and then runs; no step
  is longer than MAX_STOPPED_STEP (5 ns) before clock_start nor than a tenth of the period after it,
  and at least MIN_CLOCKED_PERIODS (2) whole periods lie between clock_start and the stop time.
- stopped (the unbiased state): no step is longer than MAX_STOPPED_STEP anywhere.

    check(netlist, raws, stop=None, period=None, clock="running", clock_start=None) -> list[Violation]
                                    every plot of every raw file, under the rule of clock
    check_plot(raw, devices, source="") -> list[Violation]            one plot, no coverage check
    margins(netlist, raws, start=None) -> [(Margin, value, where)]    the MARGINS figures (below)
    devices(netlist) -> list[Device]
    instances(netlist) -> list[Instance]
    deck_times(netlist) -> (stop_s, period_s or None)
    read_deck(netlist) -> the deck's subcircuits, top-level instances, .global nodes, top-level
                          .params {name: text}, .control lines and .tran lines
    value(text, params) -> float    a SPICE number or {expression} of .params, in SI units

The margins (review of the first chain, C5) are node figures of the chain, found by subcircuit and
local name so that they survive a change of hierarchy or an extracted th_lanes: the level shifters'
source VSD (level_shift xms), M5's drain (fe_buffer xm5p, xm5n), the outputs (the sources of
fe_buffer's xm4p, xm4n) and the top plates (the ports topa_p, topa_n, topb_p, topb_n of th_lanes),
each the lowest or highest value from one clock period after the clock's first edge on.

CLI, in the run folder ($SIGNOFF_DIR if set, else the current folder):
    python3 -m measure.ratings [--raw soa.raw ...] [--margins] [--unbiased RAW ...]
                               [--ramp RAW ...] [--stopped RAW ...] [--period T] [--stop T]
prints 'violations = N' for the --raw files (the default soa.raw, or none when --ramp or --stopped
is given), 'violations_unbiased = N' for --unbiased files (the running rule), and
'violations_startup = N' for the --ramp and --stopped files together, each followed by its list;
with --margins, each margin figure and where it was found. Exits non-zero, with the reason on
stderr, when the check can't run.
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
MAX_STEP_SHARE = 0.1  # the largest time step allowed while the clock runs, as a share of the clock period
MAX_STOPPED_STEP = 5e-9  # the largest time step allowed while the clock is stopped (s): a 200th of a 1 us supply ramp
MIN_CLOCKED_PERIODS = 2  # whole clock periods that a supply ramp must run after its clock starts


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
    parent: str = ""  # the subcircuit whose body holds the device ("" at the top level)
    local: str = ""   # its instance name there: xm4


@dataclass(frozen=True)
class Instance:
    name: str    # flattened instance name of a project subcircuit: xdut.xlanes
    subckt: str  # its subcircuit: th_lanes
    ports: dict  # port name: flattened node name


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


def instances(netlist):
    """The instances of the netlist's own subcircuits, flattened as ngspice names them."""
    return _flatten(read_deck(netlist))[1]


def _devices(deck):
    return _flatten(deck)[0]


def _flatten(deck):
    """(rated devices, instances of the netlist's own subcircuits), flattened as ngspice names them."""
    found, placed = [], []

    def expand(instances, prefix, mapping, depth, parent):
        if depth > 50:
            raise RatingsError(f"subcircuits nest deeper than 50 levels at {prefix}: a subcircuit instantiates itself")
        for instance, nodes, subckt in instances:
            nets = tuple(mapping.get(node) or _net(node, prefix, deck.globals_) for node in nodes)
            name = prefix + instance
            if subckt in RATINGS:
                wanted = 2 if subckt == "cap_cmim" else 4
                if len(nets) != wanted:
                    raise RatingsError(f"{name} ({subckt}) has {len(nets)} nodes, not {wanted}")
                found.append(Device(name, subckt, nets, parent, instance))
            elif subckt in deck.subckts:
                ports, body = deck.subckts[subckt]
                if len(ports) != len(nets):
                    raise RatingsError(f"{name} connects {len(nets)} nodes to {subckt}, which has {len(ports)} ports")
                placed.append(Instance(name, subckt, dict(zip(ports, nets))))
                expand(body, name + ".", dict(zip(ports, nets)), depth + 1, subckt)
            elif subckt not in UNRATED_KIT and subckt not in _kit_subckts():
                raise RatingsError(f"{name}: subcircuit {subckt} is defined neither in the netlist nor in the kit")

    expand(deck.top, "", {}, 0, "")
    return found, placed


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

CLOCKS = ("running", "ramp", "stopped")


def check(netlist, raws, stop=None, period=None, clock="running", clock_start=None):
    """Violations over every plot of every raw file; stop, period and clock_start default to the
    netlist's (its transient's stop, params tclk and tckon). clock says what each run covers:
    'running' (the clock runs from 0 s), 'ramp' (the clock is stopped until clock_start, then runs)
    or 'stopped' (the clock is stopped throughout); see _covered and _covered_startup."""
    if clock not in CLOCKS:
        raise RatingsError(f"clock must be one of {', '.join(CLOCKS)}, not {clock!r}")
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
    if clock == "ramp" and clock_start is None:
        if "tckon" not in deck.params:
            raise RatingsError(f"{netlist} has no param tckon; give the time the clock starts (--clock-start)")
        clock_start = value(deck.params["tckon"], deck.params)
    violations = []
    for path in raws:
        for raw, source in _plots(path):
            if clock == "running":
                _covered(raw, source, stop, period)
            else:
                _covered_startup(raw, source, stop, period, clock_start if clock == "ramp" else None)
            violations += check_plot(raw, found, source)
    return violations


def _plots(path):
    """(plot, its name for the listing) of each plot of a raw file; RatingsError if it can't be read."""
    try:
        plots = load_plots(path)
    except RawError as error:
        raise RatingsError(str(error)) from None
    return [(raw, str(Path(path).name) + (f" plot {index}" if len(plots) > 1 else "")) for index, raw in enumerate(plots)]


def _covered(raw, source, stop, period):
    """RatingsError unless the transient runs from 0 s to stop, over whole clock periods, with no gap."""
    _reaches(raw, source, stop, period)
    whole = math.floor(stop / period * (1 + 1e-9))
    if whole < 1:
        raise RatingsError(f"{source}: the stop time {stop:.6g} s holds no whole clock period of {period:.6g} s")
    _steps(raw.time, source, MAX_STEP_SHARE * period, "a tenth of the clock period")


def _reaches(raw, source, stop, period):
    try:
        check_stop(raw, stop)
    except RawError as error:
        raise RatingsError(str(error)) from None
    if raw.time[0] > 1e-6 * period:
        raise RatingsError(f"{source}: the transient starts at {raw.time[0]:.6g} s, after the first clock cycle (0 s)")


def _steps(time, source, bound, what, where=""):
    if len(time) < 2:
        return
    step = float(np.max(np.diff(time)))
    if step > bound * (1 + 1e-9):
        raise RatingsError(f"{source}: a time step of {step:.4g} s{where} is longer than {what} ({bound:.4g} s); "
                           "give the transient a smaller maximum step")


def _covered_startup(raw, source, stop, period, clock_start):
    """The rule for a run whose clock is stopped at first (a supply ramp) or throughout (the unbiased
    state): RatingsError unless the transient runs from 0 s to stop; every step taken while the clock
    is stopped (before clock_start, or everywhere when clock_start is None) is at most
    MAX_STOPPED_STEP; and, when the clock starts, it starts before stop, at least
    MIN_CLOCKED_PERIODS whole clock periods lie between clock_start and stop, and from clock_start on
    no step is longer than a tenth of the clock period (the rule of a running clock)."""
    _reaches(raw, source, stop, period)
    time = raw.time
    if clock_start is None:
        _steps(time, source, MAX_STOPPED_STEP, "the bound with the clock stopped")
        return
    if not 0 <= clock_start < stop:
        raise RatingsError(f"{source}: the clock starts at {clock_start:.6g} s, not within the run (0 to {stop:.6g} s)")
    whole = math.floor((stop - clock_start) / period * (1 + 1e-9))
    if whole < MIN_CLOCKED_PERIODS:
        raise RatingsError(f"{source}: {whole} whole clock periods of {period:.6g} s between the clock's start "
                           f"({clock_start:.6g} s) and the stop time ({stop:.6g} s); the rule asks for {MIN_CLOCKED_PERIODS}")
    split = int(np.searchsorted(time, clock_start * (1 - 1e-12), side="left"))  # first point at or after the start
    _steps(time[: split + 1], source, MAX_STOPPED_STEP, "the bound with the clock stopped", " before the clock starts")
    _steps(time[split:], source, MAX_STEP_SHARE * period, "a tenth of the clock period", " after the clock starts")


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


# ---------------------------------------------------------------- margins printed (review of the first chain, C5)

@dataclass(frozen=True)
class Margin:
    figure: str     # printed name
    worst: str      # "min" or "max": the figure is the lowest or the highest value over the runs
    subckt: str     # the subcircuit whose devices or ports give the waves
    items: tuple    # local device names (with terminals) or port names
    terminals: str  # "d", "s": a device terminal against ground; "s-d": source minus drain; "port": a port node
    about: str


MARGINS = (
    Margin("ls_vsd_min_V", "min", "level_shift", ("xms",), "s-d",
           "the level shifters' hv pMOS sources: VSD (budget 0.4 V)"),
    Margin("m5_drain_max_V", "max", "fe_buffer", ("xm5p", "xm5n"), "d",
           "M5's drain, its junction against the bulk at ground (lv rating 1.6 V)"),
    Margin("out_min_V", "min", "fe_buffer", ("xm4p", "xm4n"), "s",
           "the buffer's outputs, M3a's drain (saturated down to 0.35 V)"),
    Margin("top_min_V", "min", "th_lanes", ("topa_p", "topa_n", "topb_p", "topb_n"), "port",
           "the top plates, ports of th_lanes (they survive extraction)"),
)


def margins(netlist, raws, start=None):
    """[(Margin, value, where)] over every plot of every raw file from start (s) on: each MARGINS
    figure's lowest or highest value, and the node or device, time and file of it. start defaults to
    one clock period after the clock's first edge (params tclk0, 0 without it, and tclk): the first
    period after the operating point charges the bootstrap capacitors (design note start-up-samples),
    a state of the bench, not of the product, which the ramp bench covers from power-up; the rating
    count (check) still covers every point. RatingsError when the netlist lacks an item of a figure
    (a figure that can't be read is never left out), a raw file lacks a node, or no point is left.
    The raw files are checked as check() checks them; call check() first."""
    deck = read_deck(netlist)
    found, placed = _flatten(deck)
    if start is None:
        if "tclk" not in deck.params:
            raise RatingsError(f"{netlist} has no param tclk; give the time the margins start from")
        start = (value(deck.params["tclk0"], deck.params) if "tclk0" in deck.params else 0.0) + _period(deck)
    results = []
    for margin in MARGINS:
        waves = []  # (label, node, minus node or None)
        for instance in (one for one in placed if one.subckt == margin.subckt):
            if margin.terminals == "port":
                for port in margin.items:
                    if port not in instance.ports:
                        raise RatingsError(f"{margin.figure}: {instance.name} ({margin.subckt}) has no port {port}")
                    waves.append((f"{port} of {instance.name}", instance.ports[port], None))
        for device in (one for one in found if one.parent == margin.subckt and one.local in margin.items):
            d, _, s, _ = device.nodes
            wave = {"d": (d, None), "s": (s, None), "s-d": (s, d)}[margin.terminals]
            waves.append((device.name, *wave))
        count = sum(one.subckt == margin.subckt for one in placed)
        if not count or len(waves) != count * len(margin.items):
            raise RatingsError(f"{margin.figure}: {netlist} does not hold {', '.join(margin.items)} in each instance of "
                               f"{margin.subckt} ({len(waves)} found in {count} instances)")
        best = None
        for path in raws:
            for raw, source in _plots(path):
                kept = raw.time >= start * (1 - 1e-12)
                if not np.any(kept):
                    raise RatingsError(f"{source}: no point from {start:.6g} s on, where the margins start")
                for label, plus, minus in waves:
                    wave = (_node(raw, plus, source) - (0 if minus is None else _node(raw, minus, source)))[kept]
                    index = int(np.argmin(wave) if margin.worst == "min" else np.argmax(wave))
                    candidate = (float(wave[index]), f"{label} at {raw.time[kept][index] * 1e9:.4f} ns in {source}")
                    if best is None or (candidate[0] < best[0] if margin.worst == "min" else candidate[0] > best[0]):
                        best = candidate
        results.append((margin, *best))
    return results


def _node(raw, node, source):
    if node == "0":
        return np.zeros_like(raw.time)
    try:
        return raw[node]
    except RawError:
        raise RatingsError(f"{source or raw.path}: node {node} is not in the raw file; save every node") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ratings", description="Device-rating check of a transient with every node saved.")
    parser.add_argument("--raw", nargs="+", help="raw files of the biased runs, clock running from 0 s (default soa.raw, "
                        "or none with --ramp or --stopped); the counts add")
    parser.add_argument("--unbiased", nargs="+", default=[], help="raw files of the unbiased state under the biased runs' rule, counted as violations_unbiased")
    parser.add_argument("--ramp", nargs="+", default=[], help="raw files of supply ramps (clock stopped until --clock-start), counted in violations_startup")
    parser.add_argument("--stopped", nargs="+", default=[], help="raw files with the clock stopped throughout (the unbiased state), counted in violations_startup")
    parser.add_argument("--margins", action="store_true", help="also print the MARGINS figures over the --raw files")
    parser.add_argument("--margins-from", type=float, help="the time the margins start from (default: one clock period after param tclk0)")
    parser.add_argument("--netlist", default="run.sp", help="the simulated netlist (default run.sp)")
    parser.add_argument("--period", type=float, help="clock period in seconds (default: param tclk of the netlist)")
    parser.add_argument("--stop", type=float, help="stop time in seconds of the biased runs (default: the netlist's transient)")
    parser.add_argument("--unbiased-stop", type=float, help="stop time in seconds of the unbiased and start-up runs (default: as --stop)")
    parser.add_argument("--clock-start", type=float, help="the time the clock starts in the --ramp runs (default: param tckon of the netlist)")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    netlist = folder / args.netlist
    startup = bool(args.ramp or args.stopped)
    raws = args.raw if args.raw is not None else [] if startup else ["soa.raw"]
    if args.margins and not raws:
        parser.error("--margins reads the --raw files: give them")
    try:
        results = []
        if raws:
            results.append(("violations", check(netlist, [folder / name for name in raws], args.stop, args.period)))
        if args.unbiased:
            results.append(("violations_unbiased", check(netlist, [folder / name for name in args.unbiased],
                                                         args.unbiased_stop or args.stop, args.period)))
        if startup:
            stop = args.unbiased_stop or args.stop
            found = []
            if args.ramp:
                found += check(netlist, [folder / name for name in args.ramp], stop, args.period, "ramp", args.clock_start)
            if args.stopped:
                found += check(netlist, [folder / name for name in args.stopped], stop, args.period, "stopped")
            results.append(("violations_startup", found))
        printed = margins(netlist, [folder / name for name in raws], args.margins_from) if args.margins else []
    except RatingsError as error:
        print(f"measure.ratings: {error}", file=sys.stderr)
        return 1
    print(f"devices_checked = {len(devices(netlist))}")
    for figure, violations in results:
        print(f"{figure} = {len(violations)}")
        for violation in violations:
            print("  " + violation.line())
    for margin, worst, where in printed:
        print(f"{margin.figure} = {worst:.4f}")
        print(f"  {margin.worst} {worst:+.4f} V: {where} ({margin.about})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
