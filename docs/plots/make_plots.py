"""Generator of the PNG plots in docs/plots, from the run folders that `signoff run signoff/ullage.toml`
leaves in build/signoff/ullage/spec (the plots are generated files; rerun this after a sign-off run).

    python3 docs/plots/make_plots.py [build/signoff/ullage/spec] --commit COMMIT [--date DATE]

The run is named "sign-off run of COMMIT, DATE" (DATE: the day the run's report.json was written, unless
given), or as --name says.

cmfb_loop.png        CMFB loop gain, magnitude and phase, at every corner (bench cmfb)
sfdr240_tt.png       held-sample spectrum of both lanes, 238.8 MHz, -1 dBFS, tt (bench sfdr240)
sfdr240_ff_hot.png   the same at ff_hot, the row's worst corner
bw_held.png          held tracking response of both lanes at every corner, from the bw bench's tones
sfdr_vs_fin.png      single-lane SFDR against input frequency, tt and ff_hot, from sfdr_vs_fin.csv (written by
                     docs/plots/sfdr_sweep.py from its own runs and the sign-off run's)
ti_sfdr.png          interleaved SFDR at 240 MHz over the model bench's 30 mismatch samples, before and after
                     ti_correct's offset and gain correction (bench model, its sample runs)
The layout's PNG, th_lanes_layout.png, is layout/plot_layout.py's.

Each plot names its run in its title; about 6 x 4 in at 100 dpi, under 100 kB.
"""

import argparse
import csv
import datetime
import re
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
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
DPI = 100


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=DPI)
    plt.close(fig)
    print(f"make_plots: {name} {(OUT / name).stat().st_size // 1024} kB")


def cmfb_loop(spec, run):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner in CORNERS:
        path = spec / "cmfb" / corner / "cmfb.raw"
        if not path.is_file():
            continue
        raw = load(path)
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
    top.set_title(f"CMFB loop gain, buffer and CMFB schematic, lumped lane load (bench cmfb),\n{run}", fontsize=8)
    save(fig, "cmfb_loop.png")


def sfdr240(spec, run, corner):
    folder = spec / "sfdr240" / corner
    if not (folder / "chain.raw").is_file():
        print(f"make_plots: no {folder}/chain.raw, sfdr240_{corner}.png not made", file=sys.stderr)
        return
    numbers = held.params(folder)
    raw = load(folder / "chain.raw")
    fig, ax = plt.subplots(figsize=(6, 3.6))
    n = int(numbers["nsamp"])
    for lane in "ab":
        _, values = held.held(raw, lane, numbers["tskip"], n, numbers["vdd"])
        p = np.abs(np.fft.rfft(values)) ** 2
        db = 10 * np.log10(p / p.max())
        bins = np.arange(len(p)) * 250e6 / len(values) / 1e6
        ax.plot(bins, db, "o-" if lane == "a" else "s--", ms=3, lw=0.8, label=f"lane {lane.upper()}")
    ax.set_xlabel(f"alias frequency (MHz), {n} held samples at 250 MS/s a lane")
    ax.set_ylabel("dBc")
    ax.set_ylim(-120, 5)
    ax.legend(fontsize=8)
    ax.set_title(f"held spectrum, {numbers['fin'] / 1e6:.1f} MHz, -1 dBFS, {corner}, lanes extracted (bench sfdr240),\n{run}",
                 fontsize=8)
    save(fig, f"sfdr240_{corner}.png")


def bw_held(spec, run):
    """The bw bench's held response, read from its post script's lines '* lane A: F MHz  R dB'."""
    fig, ax = plt.subplots(figsize=(6, 4))
    for colour, corner in zip(("C0", "C1", "C2", "C3"), CORNERS):
        path = spec / "bw" / corner / "post.log"
        if not path.is_file():
            continue
        text = path.read_text()
        f3db = re.search(r"^f3db_GHz = ([-+0-9.eE]+)", text, re.M)
        for lane, style in (("A", "o-"), ("B", "x--")):
            points = np.array([[float(f), float(r)] for f, r in
                               re.findall(rf"^\* lane {lane}:\s+([0-9.]+) MHz\s+([-+0-9.]+) dB", text, re.M)])
            if not len(points):
                continue
            label = f"{corner}, lane {lane}" + (f": f3dB {float(f3db.group(1)):.2f} GHz" if f3db and lane == "A" else "")
            ax.semilogx(points[:, 0] / 1e3, points[:, 1], style, color=colour, ms=3, lw=0.8, label=label)
    ax.axhline(-3, color="k", lw=0.5)
    ax.set_xlabel("input frequency (GHz), eleven coherent tones, 10 mV peak a pin")
    ax.set_ylabel("held amplitude against the 29.9 MHz tone (dB)")
    ax.set_ylim(-7, 0.5)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title(f"held tracking response, lanes extracted (bench bw), {run}", fontsize=8)
    save(fig, "bw_held.png")


def sfdr_vs_fin(csv_path, corners=("tt", "ff_hot")):
    """SFDR against input frequency from docs/plots/sfdr_vs_fin.csv (docs/plots/sfdr_sweep.py)."""
    if not csv_path.is_file():
        raise SystemExit(f"make_plots: no {csv_path} (docs/plots/sfdr_sweep.py writes it)")
    with open(csv_path, newline="") as f:
        lines = list(csv.DictReader(line for line in f if not line.startswith("#")))
    fig, ax = plt.subplots(figsize=(6, 4.3))
    runs = {}   # run: {corner: [MHz]}, the caption's record of where each point comes from
    for colour, corner in zip(("C0", "C3"), corners):
        mine = sorted((line for line in lines if line["corner"] == corner), key=lambda line: float(line["fin_MHz"]))
        if not mine:
            continue
        f = [float(line["fin_MHz"]) for line in mine]
        for lane, style in (("a", "o-"), ("b", "s--")):
            ax.plot(f, [float(line[f"sfdr_{lane}_dBc"]) for line in mine], style, color=colour, ms=4, lw=0.9,
                    label=f"{corner}, lane {lane.upper()}")
        for line in mine:
            runs.setdefault(line["run"], {}).setdefault(corner, []).append(f"{float(line['fin_MHz']):.1f}")
    ax.axhline(60, color="k", lw=0.6, ls=":")
    ax.text(32, 60.6, "sfdr_240m row: 60 dBc", fontsize=7)
    ax.axhline(66, color="grey", lw=0.6, ls=":")
    ax.text(32, 66.6, "sfdr_30m row: 66 dBc (tt)", fontsize=7, color="grey")
    ax.set_xlim(20, 255)
    ax.set_ylim(55, 90)
    ax.set_xlabel("input frequency (MHz), coherent tones k x 250 MHz / 67")
    ax.set_ylabel("single-lane SFDR, -1 dBFS (dBc)")
    ax.legend(fontsize=7, loc="lower left", ncol=2)
    ax.set_title("single-lane SFDR against input frequency, lanes extracted (benches sfdr30, sfdr240)", fontsize=8)
    caption = "\n".join(f"{run}: " + "; ".join(f"{corner} {', '.join(f)} MHz" for corner, f in points.items())
                        for run, points in runs.items())
    fig.text(0.01, 0.005, caption, fontsize=6, va="bottom")
    fig.tight_layout(rect=(0, 0.04 + 0.025 * len(runs), 1, 1))
    fig.savefig(OUT / "sfdr_vs_fin.png", dpi=DPI)
    plt.close(fig)
    print(f"make_plots: sfdr_vs_fin.png {(OUT / 'sfdr_vs_fin.png').stat().st_size // 1024} kB")


def ti_sfdr(spec, run):
    """Interleaved SFDR over the mismatch samples, before and after offset and gain correction: the
    figures ti_sfdr_raw_dBc and ti_sfdr_dBc that the model bench's sample runs printed (spec/model/
    tt_sample_<n>/command.log)."""
    rows = []
    for log in sorted((spec / "model").glob("tt_sample_*/command.log"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1])):
        text = log.read_text()
        found = [re.search(rf"^{name} = (\S+)$", text, re.M) for name in ("ti_sfdr_raw_dBc", "ti_sfdr_dBc")]
        if not all(found):
            raise SystemExit(f"make_plots: {log} prints no ti_sfdr figures")
        rows.append((int(log.parent.name.rsplit("_", 1)[1]), float(found[0].group(1)), float(found[1].group(1))))
    if not rows:
        raise SystemExit(f"make_plots: {spec / 'model'} holds no mismatch samples of the model bench")
    sample, before, after = zip(*rows)
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(sample, before, "o", ms=4, label="before correction (the SAR's codes)")
    ax.plot(sample, after, "s", ms=4, label="after ti_correct's offset and gain correction")
    ax.axhline(55, color="k", lw=0.6, ls=":")
    ax.text(1, 55.5, "ti_sfdr row: 55 dBc (stretch)", fontsize=7)
    ax.set_xlabel("mismatch sample (tt)")
    ax.set_ylabel("interleaved SFDR, 240 MHz (dBc)")
    ax.legend(fontsize=7)
    ax.set_title(f"interleaved SFDR on the model, {len(rows)} mismatch samples, {run}", fontsize=8)
    save(fig, "ti_sfdr.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 docs/plots/make_plots.py", description=__doc__.split("\n")[0])
    parser.add_argument("spec", nargs="?", type=Path, default=ROOT / "build/signoff/ullage/spec",
                        help="a sign-off run's spec folder")
    parser.add_argument("--commit", help="the commit that the run was made from")
    parser.add_argument("--date", help="the run's date (default: the day its report.json was written)")
    parser.add_argument("--name", help="the run's name for the titles, in place of --commit and --date")
    args = parser.parse_args()
    name = args.name
    if not name:
        if not args.commit:
            parser.error("name the run: --commit (and --date), or --name")
        date = args.date
        if not date:
            stamp = args.spec.parent / "report.json"
            stamp = stamp if stamp.is_file() else args.spec / "values.csv"
            date = datetime.datetime.fromtimestamp(stamp.stat().st_mtime, datetime.timezone.utc).date().isoformat()
        name = f"sign-off run of {args.commit}, {date}"
    cmfb_loop(args.spec, name)
    sfdr240(args.spec, name, "tt")
    sfdr240(args.spec, name, "ff_hot")
    bw_held(args.spec, name)
    sfdr_vs_fin(OUT / "sfdr_vs_fin.csv")
    ti_sfdr(args.spec, name)
