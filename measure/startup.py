"""Start-up of the chain from power-up, from the ramp bench's runs (review of the extracted chain, F7).

At the clock's start (param tckon), after the supplies' ramps, the bias's arrival and the standby's
fade with the clock stopped, each ramp run must show the chain biased as in its operating point:

    standby_uA    fe_buffer's standby current, XMSB's drain current (about 30 uA with the bias absent)
    pulldown_V    the VGS of ctl's pull-down, fe_buffer's XMCP (its gate is nob)
    ctl_err_mV    ctl against its level in the biased operating point at the same supplies
    vbh_err_mV    th_lanes' vbh against the same operating point
    cm_err_mV     the buffer's output common mode against 0.6 V
    cm_settle_us  from ibias's arrival (param tib) to the output common mode's last entry into
                  0.6 V +/- CM_BAND; nan when it is outside the band at the clock's start
    held_err_dB   the held sample of the DC step (pins 0.6 V +/- vdc from param tin) against
                  -EXPECTED_GAIN x 2 vdc: a lane's first hold that starts after param tsample and
                  ends within the run, read as measure.held reads one

Each figure is the worst over the runs; cm_settle_<run>_us is printed for each run as well. A run
that can't be measured (a raw file missing, short, garbled or without a node, an operating point
that is not one, a parameter missing, no held sample) fails the whole check: exit 1.

    python3 -m measure.startup --runs OP RAMP [RAMP ...] [--runs OP RAMP ...] [--dir D]
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.held import EXPECTED_GAIN, LANES, READ_BEFORE_FALL, falls
from measure.raw import RawError, load
from measure.ratings import RatingsError, deck_times, devices, instances, read_deck, value

CM_TARGET = 0.6   # V
CM_BAND = 0.03    # V
RATIO_FLOOR = 1e-3  # a held sample of the wrong sign, or smaller than this share of the expected, reads -60 dB
STANDBY = ("fe_buffer", "xmsb")
PULLDOWN = ("fe_buffer", "xmcp")


class StartupError(Exception):
    """The start-up check can't measure a run."""


@dataclass(frozen=True)
class Probes:
    ctl: str
    outp: str
    outn: str
    vbh: str
    pulldown_gate: str
    pulldown_source: str
    standby: str  # the drain-current vector of the standby switch


@dataclass(frozen=True)
class Sample:
    lane: str
    time: float      # the read (s)
    held: float      # V, differential
    expected: float  # V

    @property
    def error_dB(self):
        return float(20 * np.log10(max(self.held / self.expected, RATIO_FLOOR)))


@dataclass(frozen=True)
class Run:
    name: str
    standby_uA: float
    pulldown_V: float
    ctl_err_mV: float
    vbh_err_mV: float
    cm_err_mV: float
    cm_settle_us: float
    settled: bool
    samples: tuple

    def line(self):
        held = ", ".join(f"lane {s.lane.upper()} {s.held * 1e3:+.2f} mV against {s.expected * 1e3:+.2f} "
                         f"({s.error_dB:+.2f} dB)" for s in self.samples)
        settle = f"{self.cm_settle_us:.3f} us" if self.settled else "not by the clock's start"
        return (f"{self.name}: standby {self.standby_uA:.4f} uA, pull-down VGS {self.pulldown_V:.4f} V, "
                f"ctl {self.ctl_err_mV:+.2f} mV, vbh {self.vbh_err_mV:+.2f} mV, output CM {self.cm_err_mV:+.2f} mV, "
                f"settled {settle}; held {held}")


def probes(netlist):
    """The vectors of the checked nodes, found by subcircuit and local name in the simulated netlist."""
    placed = instances(netlist)
    found = devices(netlist)

    def only(subckt):
        matches = [one for one in placed if one.subckt == subckt]
        if len(matches) != 1:
            raise StartupError(f"{netlist} holds {len(matches)} instances of {subckt}, not one")
        return matches[0]

    def device(subckt, local):
        matches = [one for one in found if one.parent == subckt and one.local == local]
        if len(matches) != 1:
            raise StartupError(f"{netlist} holds {len(matches)} devices {local} in {subckt}, not one")
        return matches[0]

    buffer, lanes = only("fe_buffer"), only("th_lanes")
    _, gate, source, _ = device(*PULLDOWN).nodes
    switch = device(*STANDBY)
    # the kit's MOS wrapper names its PSP instance N<model>
    return Probes(buffer.ports["ctl"], buffer.ports["outp"], buffer.ports["outn"], f"{lanes.name}.vbh",
                  gate, source, f"i(@n.{switch.name}.n{switch.model}[ids])")


def _wave(raw, name):
    if name == "0":
        return np.zeros(len(raw))
    try:
        return raw[name]
    except RawError as error:
        raise StartupError(str(error)) from None


def operating_point(path, probe):
    """(ctl, vbh) of a biased operating point's raw file."""
    try:
        raw = load(path)
    except RawError as error:
        raise StartupError(str(error)) from None
    if "operating point" not in raw.plotname.lower() or len(raw) != 1:
        raise StartupError(f"{path}: plot '{raw.plotname}' of {len(raw)} points is not an operating point")
    return float(_wave(raw, probe.ctl)[0]), float(_wave(raw, probe.vbh)[0])


def rises(time, wave, level):
    return falls(time, -wave, -level)


def held_samples(raw, tsample, vdc):
    """Each lane's first hold that starts after tsample and ends within the run, read 100 ps before
    its end; the threshold is half of vdd12 at the read."""
    samples = []
    for lane, (top_p, top_n, phi2) in LANES.items():
        wave = _wave(raw, phi2)
        level = float(np.max(_wave(raw, "vdd12"))) / 2
        starts = rises(raw.time, wave, level)
        ends = falls(raw.time, wave, level)
        starts = starts[starts > tsample]
        if not len(starts):
            continue
        ends = ends[ends > starts[0]]
        if not len(ends):
            continue
        read = ends[0] - READ_BEFORE_FALL
        held = float(np.interp(read, raw.time, _wave(raw, top_p) - _wave(raw, top_n)))
        # bottom-plate sampling: the top plates hold the pin difference inverted (sampler_lane)
        samples.append(Sample(lane, float(read), held, -EXPECTED_GAIN * 2 * vdc))
    if not samples:
        raise StartupError(f"{raw.path}: no lane holds a sample that starts after {tsample:.6g} s and ends in the run")
    return tuple(samples)


def measure(path, levels, probe, times):
    """One ramp run's figures; levels: (ctl, vbh) of its operating point; times: the deck's params."""
    try:
        raw = load(path, stop=times["stop"])
    except RawError as error:
        raise StartupError(str(error)) from None
    time = raw.time
    clock, bias = times["tckon"], times["tib"]
    if not 0 < bias < clock < time[-1]:
        raise StartupError(f"{path}: the bias's arrival ({bias:.6g} s) and the clock's start ({clock:.6g} s) "
                           f"must fall in that order within the run (to {time[-1]:.6g} s)")

    def at(wave):
        return float(np.interp(clock, time, wave))

    cm = (_wave(raw, probe.outp) + _wave(raw, probe.outn)) / 2
    settle, settled = _settle(time, cm, bias, clock)
    return Run(Path(path).stem,
               standby_uA=abs(at(_wave(raw, probe.standby))) * 1e6,
               pulldown_V=at(_wave(raw, probe.pulldown_gate) - _wave(raw, probe.pulldown_source)),
               ctl_err_mV=(at(_wave(raw, probe.ctl)) - levels[0]) * 1e3,
               vbh_err_mV=(at(_wave(raw, probe.vbh)) - levels[1]) * 1e3,
               cm_err_mV=(at(cm) - CM_TARGET) * 1e3,
               cm_settle_us=settle * 1e6, settled=settled,
               samples=held_samples(raw, times["tsample"], times["vdc"]))


def _settle(time, cm, bias, clock):
    """(time from bias to the common mode's last entry into the band, or nan; whether it is in the band at clock)."""
    inside = np.abs(cm - CM_TARGET) <= CM_BAND
    span = np.nonzero((time >= bias) & (time <= clock))[0]
    if not len(span):
        raise StartupError("no point between the bias's arrival and the clock's start")
    outside = span[~inside[span]]
    if not len(outside):
        return 0.0, True
    last = int(outside[-1])
    if last == span[-1]:
        return float("nan"), False
    # where the common mode crosses back into the band between the last point outside and the next
    edge = CM_TARGET + np.sign(cm[last] - CM_TARGET) * CM_BAND
    share = (cm[last] - edge) / (cm[last] - cm[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - bias), True


def deck_params(netlist):
    """The times and the DC step that the check needs, from the deck's .params and its transient."""
    deck = read_deck(netlist)
    numbers = {}
    for name in ("tib", "tckon", "tsample", "vdc"):
        if name not in deck.params:
            raise StartupError(f"{netlist} sets no .param {name}")
        numbers[name] = value(deck.params[name], deck.params)
    if numbers["vdc"] == 0:
        raise StartupError(f"{netlist}: vdc is 0, and a held sample of no input anchors nothing")
    numbers["stop"] = deck_times(netlist)[0]
    return numbers


def check(netlist, groups):
    """[Run] over groups [(op raw, [ramp raws])] of one supply set each."""
    if not groups:
        raise StartupError("no run to check")
    probe = probes(netlist)
    times = deck_params(netlist)
    runs = []
    for op, ramps in groups:
        if not ramps:
            raise StartupError(f"{op}: no ramp run at its supplies")
        levels = operating_point(op, probe)
        runs += [measure(path, levels, probe, times) for path in ramps]
    return runs


def figures(runs):
    """{figure: value}: the worst over the runs, then each run's settling time."""
    held = [abs(sample.error_dB) for run in runs for sample in run.samples]
    found = {"standby_uA": max(run.standby_uA for run in runs),
             "pulldown_V": max(run.pulldown_V for run in runs),
             "ctl_err_mV": max(abs(run.ctl_err_mV) for run in runs),
             "vbh_err_mV": max(abs(run.vbh_err_mV) for run in runs),
             "cm_err_mV": max(abs(run.cm_err_mV) for run in runs),
             "held_err_dB": max(held),
             "cm_settle_us": max(run.cm_settle_us for run in runs) if all(run.settled for run in runs) else float("nan")}
    for run in runs:
        found[f"cm_settle_{run.name}_us"] = run.cm_settle_us
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.startup", description=__doc__.split("\n")[0])
    parser.add_argument("--runs", nargs="+", action="append", required=True, metavar="RAW",
                        help="a supply set: its biased operating point's raw file, then its ramp runs' (repeat for each set)")
    parser.add_argument("--netlist", default="run.sp", help="the simulated netlist (default run.sp)")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    groups = [(folder / names[0], [folder / name for name in names[1:]]) for names in args.runs]
    try:
        runs = check(folder / args.netlist, groups)
    except (StartupError, RatingsError) as error:
        print(f"measure.startup: {error}", file=sys.stderr)
        return 1
    for name, number in figures(runs).items():
        print(f"{name} = {number:.6g}")
    for run in runs:
        print("  " + run.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
