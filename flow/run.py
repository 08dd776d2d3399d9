#!/usr/bin/env python3
"""ti_correct through OpenROAD-flow-scripts on IHP SG13G2: the flow as a command bench.

    python3 flow/run.py [RUN_DIR] [VAR=value ...] [--until STEP]

RUN_DIR is the run folder (default $SIGNOFF_DIR, else build/flow). The flow's Makefile is called from there
with DESIGN_CONFIG = flow/config.mk and WORK_HOME = RUN_DIR, so every output (objects, logs, reports,
results) lands in RUN_DIR/{objects,logs,reports,results}/ihp-sg13g2/ti_correct/base, never in the sources
or in $FLOW_HOME. Steps: synthesis, floorplan, placement, CTS, global routing, detailed routing, and the
final report (with the GDS). The flow's `make lvs` is left out: as installed it judges nothing (the
platform names no LVS deck; the target writes "LVS not supported on this platform" and exits 0).
Each run starts afresh (the flow's four folders and logs are emptied first). VAR=value words go to
every make call (trials while designing; the bench passes none); --until STEP stops after that step
and prints no figures.

It then reads the flow's own metrics (the JSON files the steps write into the log folder) and prints
`name = number` lines:
    setup_slack_ns_CORNER, hold_slack_ns_CORNER   worst slack at each corner the final report gives
    setup_slack_ns, hold_slack_ns                 the worst over those corners
    drc_violations                                detailed routing's DRC count
    antenna_violations                            antenna-violating nets after detailed routing
    cell_area_um2, cell_count                     standard cells of the final design (fill cells excluded)
A failed step, a missing metrics file or a figure that can't be read exits non-zero: a check that can't
run is never a pass or a zero.
"""
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "ti_correct", "base"
# OpenROAD's threads (the machine is shared; CI gives each bench two cores)
NUM_CORES = "2"
# make targets in order: (name in the output, target); `route` is detailed routing after `grt`
STEPS = [("synth", "synth"), ("floorplan", "floorplan"), ("place", "place"), ("cts", "cts"),
         ("global_route", "grt"), ("detailed_route", "route"), ("final_report", "finish")]


class FlowError(Exception):
    pass


def arguments():
    args, folder, extra, until = sys.argv[1:], None, [], None
    while args:
        word = args.pop(0)
        if word == "--until":
            until = args.pop(0) if args else ""
            if until not in [name for name, _ in STEPS]:
                raise FlowError(f"--until takes one of {', '.join(name for name, _ in STEPS)}")
        elif "=" in word:
            extra.append(word)
        elif folder is None:
            folder = word
        else:
            raise FlowError(f"unexpected argument {word!r}")
    return folder, extra, until


def run_folder(given):
    given = given or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    run = pathlib.Path(given).resolve()
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
    # the run folder holds outputs only: never the sources (other than build/) and never the flow's install
    if run == ROOT or (ROOT in run.parents and (ROOT / "build") not in [run, *run.parents]):
        raise FlowError(f"run folder {run} lies in the project's sources; give one under build/ or outside")
    if run == flow_home or flow_home in run.parents or pathlib.Path("/opt") in run.parents:
        raise FlowError(f"run folder {run} lies under /opt; give one outside it")
    run.mkdir(parents=True, exist_ok=True)
    # a fresh run every time: make would take an earlier run's results for up to date (it does not
    # track config.mk), and an earlier run's metrics must never stand for this one's
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run / sub, ignore_errors=True)
    for log in run.glob("make_*.log"):
        log.unlink()
    return run, flow_home


def make(run, flow_home, target, log, extra):
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}",
           f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}", *extra, target]
    with open(log, "w") as out:
        out.write(" ".join(cmd) + "\n")
        out.flush()
        return subprocess.run(cmd, cwd=run, stdout=out, stderr=subprocess.STDOUT).returncode


def main():
    folder, extra, until = arguments()
    run, flow_home = run_folder(folder)
    print(f"# ti_correct, OpenROAD flow on {PLATFORM}: run folder {run}")
    print("# left out: the flow's `make lvs`, which judges nothing as installed "
          "(the platform names no LVS deck)")
    start = time.time()
    for name, target in STEPS:
        log = run / f"make_{name}.log"
        t0 = time.time()
        rc = make(run, flow_home, target, log, extra)
        print(f"# step {name}: exit {rc}, {time.time() - t0:.0f} s (log {log.name})", flush=True)
        if rc != 0:
            tail = log.read_text(errors="replace").splitlines()[-25:]
            print("\n".join("#   " + line for line in tail))
            raise FlowError(f"step {name} (make {target}) failed with exit {rc}")
        if name == until:
            print(f"# stopped after {name} (--until): no figures")
            return 0
    print(f"# flow: {time.time() - start:.0f} s wall")
    for line in figures(run):
        print(line)
    return 0


def metrics(path):
    if not path.is_file():
        raise FlowError(f"missing metrics file {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as err:
        raise FlowError(f"unreadable metrics file {path}: {err}")


def number(table, key, source):
    if key not in table:
        raise FlowError(f"{source.name} has no {key}")
    try:
        value = float(table[key])
    except (TypeError, ValueError):
        raise FlowError(f"{source.name}: {key} = {table[key]!r} is no number")
    if not math.isfinite(value):
        raise FlowError(f"{source.name}: {key} = {value}")
    return value


def figures(run):
    """The bench's figures from the flow's own metrics, as `name = number` lines (and # notes)."""
    logs = run / "logs" / PLATFORM / DESIGN / VARIANT
    reports = run / "reports" / PLATFORM / DESIGN / VARIANT
    final, route = logs / "6_report.json", logs / "5_2_route.json"
    fin, rte = metrics(final), metrics(route)
    lines = []
    # worst slack at each corner (final_corners.tcl, on the final report's OpenRCX parasitics)
    corners = [key.split("corner:")[1] for key in fin if key.startswith("finish__timing__setup__ws__corner:")]
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"{final.name} gives setup slack for the corners {corners}, not slow and fast")
    for check in ("setup", "hold"):
        worst = {c: number(fin, f"finish__timing__{check}__ws__corner:{c}", final) for c in ("slow", "fast")}
        for corner, slack in worst.items():
            lines.append(f"{check}_slack_ns_{corner} = {slack:.3f}")
        overall = number(fin, f"finish__timing__{check}__ws", final)
        if abs(overall - min(worst.values())) > 0.0015:
            raise FlowError(f"{check}: the flow's worst slack {overall} is not the worst of its "
                            f"corners {worst}")
        lines.append(f"{check}_slack_ns = {min(worst.values()):.3f}")
    lines.append(f"drc_violations = {number(rte, 'detailedroute__route__drc_errors', route):.0f}")
    lines.append(f"antenna_violations = {number(rte, 'detailedroute__antenna__violating__nets', route):.0f}")
    # standard cells without the fill cells (the flow counts those apart)
    lines.append(f"cell_area_um2 = {number(fin, 'finish__design__instance__area__stdcell', final):.1f}")
    lines.append(f"cell_count = {number(fin, 'finish__design__instance__count__stdcell', final):.0f}")
    # where setup fails (final_corners.tcl): register (bus bits together), endpoints failing, worst slack
    failing = reports / "6_setup_failing.rpt"
    if not failing.is_file():
        raise FlowError(f"missing report {failing}")
    rows = [line.split() for line in failing.read_text().splitlines() if line.strip()]
    for corner in ("slow", "fast"):
        here = sorted((r for r in rows if r[0] == corner), key=lambda r: float(r[3]))
        if here:
            total = sum(int(r[2]) for r in here)
            listed = ", ".join(f"{r[1]} {r[2]} ({r[3]})" for r in here)
            lines.append(f"# setup fails at {corner} on {total} endpoints: {listed}")
    lines.append(f"# reports: {reports}/6_corners.rpt (worst paths at each corner)")
    return lines


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        print(f"# FAILED: {err}")
        sys.exit(1)
