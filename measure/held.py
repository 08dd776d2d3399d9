"""Held samples of the chain benches, and the figures made from them.

A lane's held value for one clock cycle is its top-plate difference, v(top_p) - v(top_n), read
100 ps before that lane's phi2 falls (architecture, blocks and ports). Lane A's phi2 is
v(xdut.phia2), lane B's v(xdut.phib2); a fall is a crossing of vdd/2 going down.

The bench's deck (run.sp in the run folder) says what it did through its .params:
    tclk   clock period (s);  tskip  no sample is taken before this time (s)
    nsamp  samples a lane;    fin, amp  the tone (Hz) and its peak amplitude per pin (V)
and writes chain.raw (or, for kick, the raw files its control section names).

Every figure anchors itself to an absolute quantity (design review R7): the held fundamental of
each lane must lie within ANCHOR_DB of the pin amplitude times the expected gain, each lane must
give its samples, and the raw file must reach the deck's stop time. A failed anchor exits non-zero,
which voids the run.

    python3 -m measure.held sfdr     sfdr_dBc = the worse lane; sfdr_a_dBc, sfdr_b_dBc, gain, hd2, hd3; hold_move_mV, the
                                     largest change of a held value from 0.3 ns after its hold switches close
                                     to its read (where the deck saves their gates and vbh); hold_move_phi2_mV
                                     the same from phi2's rise + 0.3 ns
    python3 -m measure.held bw       f3db_GHz from the held amplitudes of the deck's tones (params tone_f<i>, tone_a)
    python3 -m measure.held lanebw   the same for the lanes alone (benches/lanebw.sp): no buffer, so the low
                                     tone's held gain is anchored to LANE_GAIN, Cs/(Cs + Ctop), not EXPECTED_GAIN
    python3 -m measure.held offset   lane_mV = mean held A - mean held B (zero input)
    python3 -m measure.held kick     kick_mV: the largest change of a held lane when the other lane switches
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import spectrum
from measure.raw import RawError, load
from measure.ratings import RatingsError, deck_times, read_deck, value

READ_BEFORE_FALL = 100e-12   # s: the read point before phi2 falls
HOLD_FROM = 0.3e-9            # s: after the hold switches close, the hold transition is over and the held value must stay put
HOLD_VTH = 0.5                # V: lv nMOS Vth at L = 0.13 um (the kit's process specification); a hold switch is on from vbh + Vth
EXPECTED_GAIN = 0.69          # held differential over pin differential: centred on the corners' 0.634 (ff_hot, 240 MHz) to 0.755 (ss, 30 MHz)
BW_GAIN = 0.715               # the same at the bw bench's low tone (29.9 MHz): centred on the corners' 0.680 to 0.755
ANCHOR_DB = 2.0               # the held fundamental's allowed distance from the expected level (sfdr)
BW_ANCHOR_DB = 1.0            # the low tone's allowed distance from the expected gain (bw; design review R6)
LANE_GAIN = 0.865             # held differential over the lanes' input differential, no buffer: Cs/(Cs + Ctop), centred on
                              # lanebw's 0.855-0.878 over the corners
LANES = {"a": ("topa_p", "topa_n", "xdut.phia2"), "b": ("topb_p", "topb_n", "xdut.phib2")}


class HeldError(Exception):
    """The bench's run can't give its figure: a failed anchor, a short raw file, a missing parameter."""


def params(folder):
    """The deck's top-level .params as numbers (those that evaluate), and its stop time."""
    deck = read_deck(Path(folder) / "run.sp")
    numbers = {}
    for name, text in deck.params.items():
        try:
            numbers[name] = value(text, deck.params)
        except RatingsError:
            pass
    return numbers


def need(numbers, *names):
    missing = [name for name in names if name not in numbers]
    if missing:
        raise HeldError(f"the deck sets no .param {', '.join(missing)}")
    return [numbers[name] for name in names]


def falls(time, wave, level):
    """Times where wave crosses level going down, by linear interpolation."""
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (v0 - level) * (t1 - t0) / (v0 - v1)


def rises(time, wave, level):
    """Times where wave crosses level going up."""
    return falls(time, -wave, -level)


def held(raw, lane, tskip, nsamp, vdd):
    """nsamp held values of a lane (V, differential), read 100 ps before each phi2 fall after tskip."""
    top_p, top_n, phi2 = LANES[lane]
    time = raw.time
    edges = falls(time, raw[phi2], vdd / 2)
    edges = edges[edges - READ_BEFORE_FALL > tskip]
    if len(edges) < nsamp:
        raise HeldError(f"lane {lane.upper()}: {len(edges)} phi2 falls after {tskip * 1e9:g} ns, not {nsamp}: the lane is not switching")
    reads = edges[:nsamp] - READ_BEFORE_FALL
    return reads, np.interp(reads, time, raw[top_p] - raw[top_n])


def hold_starts(raw, lane, vdd):
    """Times at which the lane's hold switches are both on: the later of their gates rising through
    vbh + HOLD_VTH, for each hold phase; None where the bench saved no hold-switch gate."""
    gates = [f"v(xdut.xchain.xlanes.x{lane}_xh{side}_g)" for side in "pn"]
    names = set(raw.names)
    if not all(gate in names for gate in gates) or "v(xdut.xchain.xlanes.vbh)" not in names:
        return None
    time, vbh = raw.time, raw["v(xdut.xchain.xlanes.vbh)"]
    phase = rises(time, raw[LANES[lane][2]], vdd / 2)
    on = []
    for start in phase:
        later = time >= start
        crossings = []
        for gate in gates:
            above = np.nonzero(later & (raw[gate] > vbh + HOLD_VTH))[0]
            if not len(above):
                break
            crossings.append(time[above[0]])
        if len(crossings) == 2:
            on.append(max(crossings))
    return np.array(on)


def hold_move(raw, lane, reads, starts, after=HOLD_FROM):
    """Largest change of a lane's held difference (V) from after past its hold's start to each read."""
    time, wave = raw.time, raw[LANES[lane][0]] - raw[LANES[lane][1]]
    worst = 0.0
    for read in reads:
        before = starts[starts < read]
        if not len(before) or read - before[-1] < after:
            raise HeldError(f"lane {lane.upper()}: the hold before the read at {read * 1e9:.3f} ns starts less than "
                            f"{after * 1e9:g} ns before it")
        start = before[-1] + after
        inside = (time > start) & (time < read)
        window = np.concatenate(([np.interp(start, time, wave)], wave[inside]))
        worst = max(worst, np.abs(window - np.interp(read, time, wave)).max())
    return worst


def _chain(folder, name="chain.raw"):
    numbers = params(folder)
    stop = _stop(folder)
    try:
        raw = load(Path(folder) / name, stop=stop)
    except RawError as error:
        raise HeldError(str(error)) from None
    return numbers, raw


def _stop(folder):
    return deck_times(Path(folder) / "run.sp")[0]


def sfdr(folder, lanes="ab"):
    numbers, raw = _chain(folder)
    tclk, tskip, nsamp, fin, amp, vdd = need(numbers, "tclk", "tskip", "nsamp", "fin", "amp", "vdd")
    k = int(round(fin * tclk * nsamp))
    if abs(k - fin * tclk * nsamp) > 1e-6 * k or np.gcd(k, int(nsamp)) != 1:
        raise HeldError(f"fin = {fin:g} Hz is not coherent: {fin * tclk * nsamp:g} cycles in {nsamp:g} samples")
    figures, worst = {}, None
    for lane in lanes:
        reads, values = held(raw, lane, tskip, int(nsamp), vdd)
        result = spectrum.sfdr(values, k=spectrum.alias_bin(1, k, int(nsamp)))
        gain = result.amplitude / (2 * amp)
        level = 20 * np.log10(gain / EXPECTED_GAIN)
        figures |= {f"sfdr_{lane}_dBc": result.sfdr_dBc, f"gain_{lane}": gain,
                    f"hd2_{lane}_dBc": result.harmonics_dBc.get(2, np.nan), f"hd3_{lane}_dBc": result.harmonics_dBc.get(3, np.nan)}
        if abs(level) > ANCHOR_DB:
            raise HeldError(f"lane {lane.upper()}: held fundamental {result.amplitude * 1e3:.2f} mV is {level:+.2f} dB from "
                            f"the expected {EXPECTED_GAIN:g} x {2 * amp * 1e3:.1f} mV (anchor +/-{ANCHOR_DB:g} dB)")
        worst = result.sfdr_dBc if worst is None else min(worst, result.sfdr_dBc)
        phase = rises(raw.time, raw[LANES[lane][2]], vdd / 2)
        figures[f"hold_move_phi2_{lane}_mV"] = hold_move(raw, lane, reads, phase) * 1e3
        switches = hold_starts(raw, lane, vdd)
        if switches is not None:
            figures[f"hold_move_{lane}_mV"] = hold_move(raw, lane, reads, switches) * 1e3
    figures["sfdr_dBc"] = worst
    figures["hold_move_phi2_mV"] = max(figures[f"hold_move_phi2_{lane}_mV"] for lane in lanes)
    if all(f"hold_move_{lane}_mV" in figures for lane in lanes):
        figures["hold_move_mV"] = max(figures[f"hold_move_{lane}_mV"] for lane in lanes)
    return figures


def bandwidth(folder, expected=BW_GAIN):
    """-3 dB frequency of the held response, from the deck's tones tone_f0 (the lowest) .. tone_f<n>;
    the lowest tone's held gain must lie within BW_ANCHOR_DB of `expected`."""
    numbers, raw = _chain(folder)
    tclk, tskip, nsamp, tone_a, vdd = need(numbers, "tclk", "tskip", "nsamp", "tone_a", "vdd")
    n = int(nsamp)
    tones = sorted(numbers[name] for name in numbers if name.startswith("tone_f"))
    if len(tones) < 3:
        raise HeldError("the deck names fewer than three tones (params tone_f0 ..)")
    bins = []
    for f in tones:
        cycles = f * tclk * n
        if abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise HeldError(f"tone {f:g} Hz is not coherent in {n} samples")
        bins.append(spectrum.alias_bin(1, int(round(cycles)), n))
    if len(set(bins)) != len(bins) or 0 in bins:
        raise HeldError(f"the tones' aliases share bins or land on DC: {bins}")
    figures = {}
    for lane in "ab":
        _, values = held(raw, lane, tskip, n, vdd)
        x = np.fft.rfft(values - values.mean())
        gains = np.array([2 * abs(x[b]) / n / (2 * tone_a) for b in bins])
        low = 20 * np.log10(gains[0] / expected)
        if abs(low) > BW_ANCHOR_DB:
            raise HeldError(f"lane {lane.upper()}: the low tone's held gain {gains[0]:.3f} is {low:+.2f} dB from the "
                            f"expected {expected:g} (anchor +/-{BW_ANCHOR_DB:g} dB)")
        rel = 20 * np.log10(gains / gains[0])
        figures[f"f3db_{lane}_GHz"] = _crossing(np.array(tones), rel) / 1e9
        figures[f"gain_{lane}"] = gains[0]
        for f, r in zip(tones, rel):
            print(f"* lane {lane.upper()}: {f / 1e6:8.2f} MHz  {r:+7.3f} dB")
    figures["f3db_GHz"] = min(figures["f3db_a_GHz"], figures["f3db_b_GHz"])
    return figures


def _crossing(freq, rel_db, level=-3.0):
    """First frequency where the response falls through level, interpolated in log f."""
    below = np.nonzero(rel_db <= level)[0]
    if not len(below):
        raise HeldError(f"the response stays above {level:g} dB up to the highest tone, {freq[-1] / 1e9:.3f} GHz: "
                        "add a higher tone")
    i = below[0]
    if i == 0:
        raise HeldError("the lowest tone is itself below the level")
    lf = np.log10(freq[i - 1]) + (level - rel_db[i - 1]) * (np.log10(freq[i]) - np.log10(freq[i - 1])) / (rel_db[i] - rel_db[i - 1])
    return 10 ** lf


def offset(folder):
    numbers, raw = _chain(folder)
    tskip, nsamp, vdd = need(numbers, "tskip", "nsamp", "vdd")
    _, a = held(raw, "a", tskip, int(nsamp), vdd)
    _, b = held(raw, "b", tskip, int(nsamp), vdd)
    return {"lane_mV": (a.mean() - b.mean()) * 1e3, "held_a_mV": a.mean() * 1e3, "held_b_mV": b.mean() * 1e3,
            "spread_a_uV": a.std() * 1e6}


def kick(folder):
    """Kickback: a held lane's values with the other lane switching minus the same with it tied to hold.

    The deck writes kick_<case>.raw for each case (dc_pos, dc_neg, tone): each holds the chain under
    test, xdut (both lanes switching), with its top plates top<lane>_p/_n, and the reference chains,
    lane B tied (lane A's plates refa_p/_n) and lane A tied (lane B's plates refb_p/_n). Lane A is the
    held lane against the first reference, lane B against the second. At DC full scale (param vdc,
    a pin) each lane's mean held value must lie within ANCHOR_DB of EXPECTED_GAIN x 2 vdc, or the run
    is void: a lane that doesn't sample, in both chains alike so that their difference is small,
    must not pass as a small kick."""
    numbers = params(folder)
    tskip, nsamp, vdd, vdc = need(numbers, "tskip", "nsamp", "vdd", "vdc")
    expected = EXPECTED_GAIN * 2 * abs(vdc)   # the held magnitude at DC full scale
    stop = _stop(folder)
    worst, figures = 0.0, {}
    for case in ("dc_pos", "dc_neg", "tone"):
        try:
            raw = load(Path(folder) / f"kick_{case}.raw", stop=stop)
        except RawError as error:
            raise HeldError(str(error)) from None
        for lane, other in (("a", "b"), ("b", "a")):
            reads, moving = held(raw, lane, tskip, int(nsamp), vdd)
            still = np.interp(reads, raw.time, raw[f"ref{lane}_p"] - raw[f"ref{lane}_n"])
            if np.ptp(raw[f"xdut.phi{other}2"]) < vdd / 2:
                raise HeldError(f"{case}: lane {other.upper()} is not switching in the chain under test")
            if case != "tone":
                level = 20 * np.log10(max(np.abs(moving.mean()), 1e-9) / expected)
                if abs(level) > ANCHOR_DB:
                    raise HeldError(f"{case}: lane {lane.upper()} holds {moving.mean() * 1e3:.2f} mV on average, {level:+.1f} dB "
                                    f"from the expected {expected * 1e3:.0f} mV at DC full scale: not sampling")
            diff = np.abs(moving - still).max() * 1e3
            figures[f"kick_{case}_{lane}_mV"] = diff
            worst = max(worst, diff)
    figures["kick_mV"] = worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.held", description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["sfdr", "bw", "lanebw", "offset", "kick"])
    parser.add_argument("--lane", choices=["a", "b", "both"], default="both")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.what == "sfdr":
            figures = sfdr(args.folder, "ab" if args.lane == "both" else args.lane)
        elif args.what == "bw":
            figures = bandwidth(args.folder)
        elif args.what == "lanebw":
            figures = bandwidth(args.folder, expected=LANE_GAIN)
        elif args.what == "offset":
            figures = offset(args.folder)
        else:
            figures = kick(args.folder)
    except (HeldError, RatingsError, ValueError) as error:
        print(f"held: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
