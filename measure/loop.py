"""Phase margin of a loop from AC data of its loop gain.

Convention: T(f) is the loop gain whose -1 point is instability (the loop is stable with margin
when T = -1 is not reached), so a negative-feedback loop has T(0) positive and real, and

    f_u : |T(f_u)| = 1, the first fall through 1, interpolated linearly in log|T| against log f
    PM  = 180 deg + phase(T(f_u)), the phase unwrapped from the lowest frequency and interpolated
          linearly against log f
    DC gain = 20 log10 |T| at the lowest frequency of the sweep

margin(freq, loopgain) -> Margin(pm_deg, ugb_Hz, dc_gain_dB)
    Raises LoopError when |T| never falls through 1 inside the sweep, or when the phase at the lowest
    frequency is not within 90 deg of 0 (T is then not a negative-feedback loop gain in this
    convention; its sign is likely flipped).

CLI, in a bench's run folder ($SIGNOFF_DIR if set, else the current folder):
    python3 -m measure.loop [--raw cmfb.raw] [--vector loopgain]
reads the complex loop gain from an ngspice .ac raw file and prints pm_deg, ugb_MHz and dc_gain_dB
as 'name = value' lines; exits non-zero, with the reason on stderr, when it can't.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.raw import RawError, load


class LoopError(Exception):
    """Loop-gain data that gives no phase margin."""


@dataclass
class Margin:
    pm_deg: float
    ugb_Hz: float
    dc_gain_dB: float


def margin(freq, loopgain):
    """Phase margin, unity-gain frequency and DC gain of complex loop-gain samples (see the module)."""
    f = np.asarray(freq, dtype=float)
    t = np.asarray(loopgain, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 2:
        raise LoopError(f"frequency and loop gain must be two equal one-dimensional arrays of 2 or more points, not {f.shape} and {t.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise LoopError("the frequency or the loop gain holds NaN or infinite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise LoopError("the frequencies must be positive and increasing")
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is exactly zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) >= 90:
        raise LoopError(f"the loop gain's phase at {f[0]:.4g} Hz is {phase[0]:.1f} deg: not a negative-feedback loop gain "
                        "whose -1 point is instability (check its sign)")
    above = magnitude > 1
    if not above[0]:
        raise LoopError(f"|T| is {magnitude[0]:.4g} at the lowest frequency {f[0]:.4g} Hz: no unity-gain crossing")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(falls) == 0:
        raise LoopError(f"|T| stays above 1 up to {f[-1]:.4g} Hz (|T| = {magnitude[-1]:.4g} there): no unity-gain crossing in the sweep")
    i = falls[0]
    logf = np.log10(f[i:i + 2])
    logm = np.log10(magnitude[i:i + 2])
    share = logm[0] / (logm[0] - logm[1])  # where log|T| reaches 0 between points i and i+1
    log_fu = logf[0] + share * (logf[1] - logf[0])
    phase_u = phase[i] + share * (phase[i + 1] - phase[i])
    return Margin(pm_deg=float(180 + phase_u), ugb_Hz=float(10 ** log_fu), dc_gain_dB=float(20 * np.log10(magnitude[0])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop", description="Phase margin of the loop gain in an .ac raw file.")
    parser.add_argument("--raw", default="cmfb.raw", help="raw file, relative to the run folder (default cmfb.raw)")
    parser.add_argument("--vector", default="loopgain", help="complex loop-gain vector (default loopgain)")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        raw = load(folder / args.raw)
        result = margin(raw.freq, raw[args.vector])
    except (RawError, LoopError) as error:
        print(f"measure.loop: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {result.pm_deg:.3f}")
    print(f"ugb_MHz = {result.ugb_Hz / 1e6:.6g}")
    print(f"dc_gain_dB = {result.dc_gain_dB:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
