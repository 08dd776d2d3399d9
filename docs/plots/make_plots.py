"""Generator of the PNG plots in docs/plots, from the run folders that `signoff run signoff/ullage.toml`
leaves in build/signoff/ullage/spec (the plots are generated files; rerun this after a sign-off run).

    python3 docs/plots/make_plots.py [build/signoff/ullage/spec]

cmfb_loop.png      CMFB loop gain, magnitude and phase, at every corner (bench cmfb)
sfdr240_tt.png     held-sample spectrum of both lanes, 238.8 MHz, -1 dBFS, tt (bench sfdr240)
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure import held, loop  # noqa: E402
from measure.raw import load  # noqa: E402

OUT = Path(__file__).resolve().parent


def cmfb_loop(spec):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        raw = load(spec / "cmfb" / corner / "cmfb.raw")
        f, t = raw.freq, raw["loopgain"]
        m = loop.margin(f, t)
        top.semilogx(f, 20 * np.log10(np.abs(t)), label=f"{corner}: PM {m.pm_deg:.1f} deg at {m.ugb_Hz / 1e6:.2f} MHz")
        bottom.semilogx(f, np.degrees(np.unwrap(np.angle(t))))
    top.axhline(0, color="k", lw=0.5)
    top.set_ylabel("|T| (dB)")
    top.set_ylim(-60, 70)
    top.legend(fontsize=7)
    bottom.axhline(-180, color="k", lw=0.5)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(1e3, 1e10)
    fig.suptitle("CMFB loop gain, schematic (bench cmfb, signoff run)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "cmfb_loop.png", dpi=90)


def sfdr240(spec):
    folder = spec / "sfdr240" / "tt"
    numbers = held.params(folder)
    raw = load(folder / "chain.raw")
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for lane in "ab":
        _, values = held.held(raw, lane, numbers["tskip"], int(numbers["nsamp"]), numbers["vdd"])
        p = np.abs(np.fft.rfft(values)) ** 2
        db = 10 * np.log10(p / p.max())
        bins = np.arange(len(p)) * 250e6 / len(values) / 1e6
        ax.plot(bins, db, "o-" if lane == "a" else "s--", ms=3, lw=0.8, label=f"lane {lane.upper()}")
    ax.set_xlabel("alias frequency (MHz), 67 held samples at 250 MS/s a lane")
    ax.set_ylabel("dBc")
    ax.set_ylim(-120, 5)
    ax.legend(fontsize=8)
    ax.set_title("held spectrum, 238.8 MHz, -1 dBFS, tt, schematic (bench sfdr240)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "sfdr240_tt.png", dpi=90)


if __name__ == "__main__":
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/ullage/spec"
    cmfb_loop(spec)
    sfdr240(spec)
