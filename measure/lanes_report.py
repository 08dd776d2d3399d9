"""The drawn lanes' wiring resistance and tracking time constants, C and RC extraction, as one text report."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

FIGURES = ["tau_a_ps", "tau_b_ps", "tau_difference_ps", "edge_a_ps", "edge_b_ps", "gain_a", "gain_b", "steps_a", "steps_b", "run_minutes"]


class ReportError(Exception):
    pass


def figures(path):
    """name = number lines of a post's log; every figure of FIGURES must be there."""
    if not path.is_file():
        raise ReportError(f"{path} is missing: the run did not finish")
    found = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReportError(f"{path} gives no {', '.join(missing)}: the run failed")
    return {name: float(found[name]) for name in FIGURES}


def commit(*paths):
    """The last commit of the clone, or of the paths, and whether they have changed since."""
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *paths], capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        return "unknown"
    return done.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


def report(wiring, runs, corners, gds):
    lines = [f"th_lanes wiring resistance and tracking time constant: {gds}, drawn by layout/th_lanes.py of "
             f"{commit('layout/th_lanes.py')}; clone at {commit()}", ""]
    lines += ["wire resistance, switch terminal to each MIM unit (measure.wiring on the RC extraction, ohm):"]
    text = wiring.read_text() if wiring.is_file() else ""
    if "top_max_ohm" not in text:
        raise ReportError(f"{wiring} holds no resistance table")
    lines += ["  " + line for line in text.strip().splitlines()]
    lines += ["", "tau from held samples of input steps (benches/track.sp; minutes: ngspice's transient, one core):",
              f"{'netlist':>8} {'corner':>7} {'tau_a_ps':>9} {'tau_b_ps':>9} {'a-b_ps':>8} {'edge_a':>7} {'edge_b':>7} "
              f"{'gain_a':>7} {'gain_b':>7} {'fitted':>6} {'minutes':>7}"]
    table = {}
    for label, folder in runs:
        for corner in corners:
            where = Path(folder) / "spec" / "track" / corner
            found = figures(where / "post.log")
            table[(label, corner)] = found
            lines.append(f"{label:>8} {corner:>7} {found['tau_a_ps']:9.2f} {found['tau_b_ps']:9.2f} "
                         f"{found['tau_difference_ps']:+8.3f} {found['edge_a_ps']:7.1f} {found['edge_b_ps']:7.1f} "
                         f"{found['gain_a']:7.4f} {found['gain_b']:7.4f} {int(found['steps_a']):>3}/{int(found['steps_b']):<2} "
                         f"{found['run_minutes']:7.1f}")
    if len(runs) == 2:
        (first, _), (second, _) = runs
        lines += ["", f"{second} against {first}:"]
        for corner in corners:
            a, b = table[(first, corner)], table[(second, corner)]
            lines.append(f"  {corner}: tau x{b['tau_a_ps'] / a['tau_a_ps']:.2f} (lane A), x{b['tau_b_ps'] / a['tau_b_ps']:.2f} "
                         f"(lane B); A-B {a['tau_difference_ps']:+.3f} ps -> {b['tau_difference_ps']:+.3f} ps")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lanes_report", description=__doc__)
    parser.add_argument("--wiring", required=True, help="measure.wiring's output")
    parser.add_argument("--run", action="append", required=True, metavar="LABEL=FOLDER", help="a signoff sim --out folder")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--gds", default="build/gds/th_lanes.gds")
    args = parser.parse_args(argv)
    try:
        runs = [tuple(item.split("=", 1)) for item in args.run]
        if any(len(run) != 2 for run in runs):
            raise ReportError("--run takes LABEL=FOLDER")
        text = report(Path(args.wiring), runs, args.corners.split(","), args.gds)
    except (ReportError, OSError, ValueError) as error:
        print(f"lanes_report: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
