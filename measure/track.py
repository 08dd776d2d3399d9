"""Tracking time constant of each lane from held samples of input steps (benches/track.sp)."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.held import LANE_GAIN, HeldError, need, params
from measure.raw import RawError, load
from measure.ratings import RatingsError, deck_times

LANES = {"a": ("topa_p", "topa_n", "xdut.phia2"), "b": ("topb_p", "topb_n", "xdut.phib2")}
# the residual's share of the full step that the fit uses: below the fast poles, above the settling error
SHARE_HIGH = 0.35
SHARE_LOW = 0.003
MARGIN = 0.1e-9     # between a read and the next step
LEVEL = 0.02        # of the swing: the input checked against the schedule
GAIN_TOLERANCE = 0.1


def schedule(numbers):
    """[(half, lane, edge, lead or None)], the settled lead, and the read delay, from the deck's params."""
    tclk, tfirst, tread, halves, nostep, settled = need(numbers, "tclk", "tfirst", "tread", "halves", "nostep", "settled")
    rows = []
    for h in range(int(halves)):
        (lead,) = need(numbers, f"step{h}")
        rows.append((h, "ab"[h % 2], tfirst + h * tclk / 2, None if lead == nostep else lead))
    return rows, settled, tread


def check_input(raw, rows, swing, rise):
    """The input x as the schedule says: -swing before each step and at every edge with none, +swing after."""
    x = raw["x"]
    for h, _, edge, lead in rows:
        points = [(edge, -swing)] if lead is None else [(edge - lead - rise, -swing), (edge - lead + 2 * rise, swing)]
        for when, level in points:
            found = np.interp(when, raw.time, x)
            if abs(found - level) > LEVEL * swing:
                raise HeldError(f"half {h}: the input is {found * 1e3:.2f} mV at {when * 1e9:.3f} ns, not {level * 1e3:.1f} "
                                "mV: the deck's waveform and its step params disagree")


def fit(leads, shares):
    """tau (s) and the edge's offset (s) from ln(share) = -(lead + offset) / tau, over the shares in the window."""
    use = (shares > SHARE_LOW) & (shares < SHARE_HIGH)
    if use.sum() < 3:
        raise HeldError(f"{use.sum()} steps leave a residual between {SHARE_LOW:g} and {SHARE_HIGH:g} of the step, "
                        "not three: the step leads don't suit this tau")
    slope, intercept = np.polyfit(leads[use], np.log(shares[use]), 1)
    if slope >= 0:
        raise HeldError("the residual grows with the step's lead")
    tau = -1 / slope
    return tau, intercept * tau, int(use.sum())


def lane_figures(raw, rows, settled, tread, lane, swing, vdd):
    top_p, top_n, phi2 = LANES[lane]
    if np.ptp(raw[phi2]) < vdd / 2:
        raise HeldError(f"lane {lane.upper()} is not switching")
    held = raw[top_p] - raw[top_n]
    starts = {h: edge - lead for h, _, edge, lead in rows if lead is not None}
    reads = []
    for h, which, edge, lead in rows:
        if which != lane:
            continue
        when = edge + tread
        if h + 1 in starts and starts[h + 1] < when + MARGIN:
            continue
        if when > raw.time[-1]:
            raise HeldError(f"half {h}: the read at {when * 1e9:.3f} ns is past the run's end")
        reads.append((when, lead, float(np.interp(when, raw.time, held))))
    low = [(t, v) for t, lead, v in reads if lead is None]
    high = [(t, v) for t, lead, v in reads if lead is not None and lead >= settled]
    steps = [(t, lead, v) for t, lead, v in reads if lead is not None and lead < settled]
    if len(low) < 2 or len(high) < 2 or len(steps) < 3:
        raise HeldError(f"lane {lane.upper()}: {len(low)} unstepped, {len(high)} settled and {len(steps)} stepped reads; "
                        "at least two, two and three are needed")
    # the settled level drifts slowly: a line through the settled reads
    t_high, v_high = np.array(high).T
    line = np.polyfit(t_high, v_high, 1)
    level_low = np.mean([v for _, v in low])
    full = np.polyval(line, np.mean(t_high)) - level_low
    gain = -full / (2 * swing)
    if abs(gain / LANE_GAIN - 1) > GAIN_TOLERANCE:
        raise HeldError(f"lane {lane.upper()}: held gain {gain:.3f}, not within {GAIN_TOLERANCE:.0%} of {LANE_GAIN}: not sampling")
    times, leads, values = (np.array(column) for column in zip(*steps))
    shares = (np.polyval(line, times) - values) / full
    tau, offset, used = fit(leads, shares)
    drift = (np.polyval(line, t_high[-1]) - np.polyval(line, t_high[0])) * 1e6
    for lead, share in sorted(zip(leads, shares)):
        print(f"* lane {lane.upper()}: step {lead * 1e12:+7.1f} ps before the edge, residual {share:.5f}")
    return {f"tau_{lane}_ps": tau * 1e12, f"edge_{lane}_ps": -offset * 1e12, f"gain_{lane}": gain,
            f"drift_{lane}_uV": drift, f"steps_{lane}": used}


def minutes(folder):
    """ngspice's transient time (rusage trantime in the deck), from its log."""
    log = Path(folder) / "run.log"
    found = re.findall(r"^Transient analysis time = (\S+)", log.read_text(), re.M) if log.is_file() else []
    if not found:
        raise HeldError(f"{log} gives no transient analysis time: the deck's rusage trantime is missing")
    return float(found[-1]) / 60


def track(folder):
    numbers = params(folder)
    swing, rise, vdd = need(numbers, "swing", "rise", "vdd")
    rows, settled, tread = schedule(numbers)
    try:
        raw = load(Path(folder) / "track.raw", stop=deck_times(Path(folder) / "run.sp")[0])
    except RawError as error:
        raise HeldError(str(error)) from None
    check_input(raw, rows, swing, rise)
    figures = {}
    for lane in "ab":
        figures |= lane_figures(raw, rows, settled, tread, lane, swing, vdd)
    figures["tau_ps"] = max(figures["tau_a_ps"], figures["tau_b_ps"])
    figures["tau_difference_ps"] = figures["tau_a_ps"] - figures["tau_b_ps"]
    figures["run_minutes"] = minutes(folder)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.track", description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = track(args.folder)
    except (HeldError, RatingsError, RawError, ValueError) as error:
        print(f"track: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
