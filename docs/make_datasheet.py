"""Generator of the datasheet's table (docs/datasheet.md): every sign-off row at every corner, with its
limit and margin, from one sign-off run.

    python3 docs/make_datasheet.py RUN --commit 2bb3f5f [--date 2026-12-20] [--lanes LANES] [--datasheet docs/datasheet.md]

RUN is the folder that `signoff run signoff/ullage.toml` leaves (build/signoff/ullage: spec/values.csv,
spec/<bench>/<corner>/, netlists/, report.json); LANES the one of `signoff run signoff/lanes.toml`
(default: RUN's sibling lanes/). The run is named "the sign-off run of COMMIT, DATE" (DATE defaults to
the day RUN's report.json was written). The limits come from the locked signoff/ullage.limits.toml and
signoff/lanes.limits.toml and the project's rows in signoff/ullage.toml, read with tomllib.

The table replaces what stands between the two marker comments BEGIN and END in the datasheet; the
rest of the datasheet is hand-written. Margin = distance to the limit in the row's unit, positive where
the row is met (a row with a minimum and a maximum takes the nearer). A row or corner that the run does
not hold is printed "not run", never dropped. Rows with mismatch samples show the statistic that the row
judges (every sample, or the sigma) and the worst sample; a sigma row's samples are read from the run
folders (spec/<bench>/<corner>_sample_<n>/), since values.csv holds only the statistic.
"""

import argparse
import csv
import datetime
import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- BEGIN generated table: docs/make_datasheet.py; do not edit by hand -->"
END = "<!-- END generated table -->"
LEAVES = ("fe_buffer", "cmfb", "th_lanes", "clkgen")   # the blocks under ullage_top (signoff/ullage.toml, [library])
SHORT = {"fe_buffer": "buffer", "cmfb": "CMFB", "clkgen": "clkgen"}


def load_toml(path):
    with open(ROOT / path, "rb") as f:
        return tomllib.load(f)


def rows():
    """(group, source file, row) for every row: the specification's, the lanes', the project's."""
    spec = load_toml("signoff/ullage.limits.toml")
    lanes = load_toml("signoff/lanes.limits.toml")
    project = load_toml("signoff/ullage.toml")
    corners = [c["name"] for c in spec["corner"]]
    lane_corners = [c["name"] for c in lanes["corner"]]
    out = []
    for row in spec["spec"]:
        out.append(("spec", "signoff/ullage.limits.toml", row, row.get("corners", corners)))
    for row in lanes["spec"]:
        out.append(("lanes", "signoff/lanes.limits.toml", row, row.get("corners", lane_corners)))
    for row in project.get("spec", []):
        out.append(("project", "signoff/ullage.toml", row, row.get("corners", corners)))
    return out


def read_values(path):
    """values.csv as {row: [(where, value, unit, netlist)]}; an absent file is an empty run."""
    table = {}
    if not path.is_file():
        return table
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            table.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"], line["netlist"]))
    return table


def report_items(run):
    """{row: report.json's spec item} (status, text, pending), where the run wrote one."""
    path = run / "report.json"
    if not path.is_file():
        return {}
    spec = json.loads(path.read_text()).get("checks", {}).get("spec", {})
    return {item["name"]: item for item in spec.get("items", [])}


def margin(row, value):
    """Distance to the limit, positive where met; the nearer side for a row with both."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{g(row['min'])} to {g(row['max'])} {unit}"
    if "min" in row:
        return f">= {g(row['min'])} {unit}"
    return f"<= {g(row['max'])} {unit}"


def g(number, digits=4):
    """A figure as printed: four significant digits, no exponent for the ranges met here."""
    if number == 0:
        return "0"
    text = f"{number:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def bench_folders(run, bench):
    folder = run / "spec" / bench
    return sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []


def netlist(run, bench):
    """What the bench simulated, from its first run folder's cells.spice: the lanes extracted or not,
    the other blocks from their schematics, or a lumped lane load where no lanes are instantiated."""
    folders = bench_folders(run, bench)
    if not folders or not (folders[0] / "cells.spice").is_file():
        return "-"
    text = (folders[0] / "cells.spice").read_text(errors="replace")
    present = [cell for cell in LEAVES if re.search(rf"^\.subckt\s+{cell}\b", text, re.M | re.I)]
    extracted = re.search(r"^\*\s*th_lanes, extracted", text, re.M) is not None
    schematic = [SHORT[cell] for cell in present if cell != "th_lanes"]
    if "th_lanes" in present:
        lanes = "lanes extracted" if extracted else "lanes' schematic"
        return lanes + (f"; {', '.join(schematic)} schematic" if schematic else "")
    return f"{', '.join(schematic)} schematic; lumped lane load" if schematic else "-"


def sample_figures(run, row, corner):
    """{sample: value} of a row's figure from its run folders (<corner>_sample_<n>), for sigma rows."""
    bench, name = row["figure"].split(".", 1)
    found = {}
    for folder in bench_folders(run, bench):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
        if not match:
            continue
        value = None
        for log in ("run.log", "post.log"):
            path = folder / log
            if path.is_file():
                for number in re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text(errors="replace"),
                                         re.M | re.I):
                    value = float(number)
        if value is not None:
            found[int(match.group(1))] = value
    return found


def status(row, m):
    word = "met" if m >= 0 else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def lines_for(run, values, items, row, corners):
    """Table lines of one row: (corner, figure, margin, status)."""
    name, unit = row["name"], row.get("unit", "")
    have = values.get(name, [])
    samples, statistic = row.get("samples"), row.get("statistic")
    out = []
    for corner in corners:
        if samples and statistic:
            stat = [v for w, v, _, _ in have if w.startswith(f"{corner},")]
            if not stat:
                out.append((corner, "not run", "-", not_run(items, name)))
                continue
            value = stat[-1]
            each = sample_figures(run, row, corner)
            worst = ""
            if each:
                n = max(each, key=lambda k: abs(each[k]))
                worst = f"; largest sample in magnitude {g(each[n])} {unit} (sample {n} of {len(each)} read)"
            out.append((f"{corner}, {statistic} of {samples} samples", f"{statistic} {g(value)} {unit}{worst}",
                        g(margin(row, value)), status(row, margin(row, value))))
        elif samples:
            each = {}
            for w, v, _, _ in have:
                match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", w)
                if match:
                    each[int(match.group(1))] = v
            if not each:
                out.append((corner, "not run", "-", not_run(items, name)))
                continue
            n = min(each, key=lambda k: margin(row, each[k]))
            ran = f"{len(each)} of {samples}" if len(each) != samples else f"all {samples}"
            low, high = min(each.values()), max(each.values())
            out.append((f"{corner}, every sample ({ran})",
                        f"worst {g(each[n])} {unit} (sample {n}); range {g(low)}-{g(high)}",
                        g(margin(row, each[n])), status(row, margin(row, each[n]))))
        else:
            at = [v for w, v, _, _ in have if w == corner]
            if not at:
                out.append((corner, "not run", "-", not_run(items, name)))
                continue
            value = at[-1]
            out.append((corner, f"{g(value)} {unit}", g(margin(row, value)), status(row, margin(row, value))))
    return out


def not_run(items, name):
    """'not run', with the reason that the run's report or signoff/pending gives for the row."""
    item = items.get(name)
    if item and item.get("pending"):
        return "not run (pending: " + item["pending"].split(" (")[0] + ")"
    pending = ROOT / "signoff" / "pending"
    if pending.is_file():
        for line in pending.read_text().splitlines():
            if not line.strip() or line.startswith("#"):
                continue
            key = line.split()[0]
            # the row's own key, or a part not yet built whose text says "rows ... NAME" in one clause
            if key.endswith(f":spec:{name}") or re.search(rf"\brows?\b[^.;]*(?<![\w-]){re.escape(name)}(?![\w-])", line):
                return f"not run (pending: `{key}` in signoff/pending)"
    return "not run"


def table(run, lanes, title):
    values, items = read_values(run / "spec" / "values.csv"), report_items(run)
    lane_values, lane_items = read_values(lanes / "spec" / "values.csv"), report_items(lanes)
    groups = {"spec": ("The specification's rows", "signoff/ullage.limits.toml, locked"),
              "lanes": ("The drawn lanes alone", "signoff/lanes.limits.toml, locked; `signoff run signoff/lanes.toml`"),
              "project": ("The project's rows", "signoff/ullage.toml: design-review findings; stretch rows print and gate nothing")}
    prose = [
            f"*Generated by `docs/make_datasheet.py` from {title}: `{rel(run)}/spec/values.csv` and "
            f"`{rel(lanes)}/spec/values.csv`, with the limits of signoff/ullage.limits.toml, signoff/lanes.limits.toml "
            "and signoff/ullage.toml. Made again by `make datasheet`; edits between the markers are overwritten.*",
            "Margin is the distance to the limit in the row's unit, positive where the row is met. \"not run\" "
            "is a row or corner that this run does not hold. The netlist column says what the row's bench "
            "simulated, read from its run folder: *lanes extracted* is th_lanes as drawn (Magic's C extraction of "
            "`layout/th_lanes.py`, each device's fingers as one instance; "
            f"{lanes_netlist(run)}), with the blocks named after it from their "
            "schematics (fe_buffer, cmfb and clkgen are not drawn; signoff words such statuses "
            "\"met on the schematic\"); *lumped lane load* is a bench with no lanes in it."]
    text = [BEGIN, ""]
    for paragraph in prose:
        text += textwrap.wrap(paragraph, 105, break_on_hyphens=False, break_long_words=False) + [""]
    for key in ("spec", "lanes", "project"):
        heading, source = groups[key]
        text += [f"**{heading}** ({source})", "",
                 "| row | corner | figure | limit | margin | status | netlist |",
                 "|---|---|---|---|---|---|---|"]
        for group, _, row, corners in rows():
            if group != key:
                continue
            source_run, v, it = (lanes, lane_values, lane_items) if key == "lanes" else (run, values, items)
            bench = row["figure"].split(".")[0]
            net = netlist(source_run, bench)
            for i, (corner, figure, m, st) in enumerate(lines_for(source_run, v, it, row, corners)):
                first = f"`{row['name']}`: {row.get('about', '')}" if i == 0 else ""
                text.append(f"| {first} | {corner} | {figure} | {limit_text(row) if i == 0 else ''} | {m} | {st} | "
                            f"{net if i == 0 else ''} |")
        text.append("")
    text.append(END)
    return "\n".join(text)


def lanes_netlist(run):
    head = run / "netlists" / "th_lanes.spice"
    report = run / "report.json"
    said = ""
    if head.is_file():
        said = "the run's netlists/th_lanes.spice: \"" + head.read_text(errors="replace").splitlines()[0].lstrip("* ") + "\""
    if report.is_file():
        inputs = json.loads(report.read_text()).get("inputs", {})
        named = [k for k in inputs if k.startswith("build/extracted/")]
        if named:
            said += (", " if said else "") + "from " + ", ".join(f"`{k}`" for k in named)
    return said or "the run names no netlist"


def rel(path):
    """A run folder as the project names it: from build/ on (a run of a clean clone elsewhere, such as
    CI's, is named by the same relative path), else as given."""
    parts = path.resolve().parts
    if "build" in parts:
        return "/".join(parts[len(parts) - 1 - parts[::-1].index("build"):])
    return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 docs/make_datasheet.py", description=__doc__.split("\n")[0])
    parser.add_argument("run", type=Path, help="the sign-off run folder of signoff/ullage.toml (build/signoff/ullage)")
    parser.add_argument("--commit", required=True, help="the commit that the run was made from")
    parser.add_argument("--date", help="the run's date (default: the day its report.json was written)")
    parser.add_argument("--lanes", type=Path, help="the run folder of signoff/lanes.toml (default: RUN/../lanes)")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "docs" / "datasheet.md")
    args = parser.parse_args(argv)
    run = args.run
    if not (run / "spec" / "values.csv").is_file():
        print(f"make_datasheet: {run}/spec/values.csv is missing: not a sign-off run folder", file=sys.stderr)
        return 1
    lanes = args.lanes or run.parent / "lanes"
    date = args.date
    if not date:
        stamp = (run / "report.json") if (run / "report.json").is_file() else (run / "spec" / "values.csv")
        date = datetime.datetime.fromtimestamp(stamp.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    title = f"the sign-off run of {args.commit}, {date}"
    sheet = args.datasheet.read_text()
    if BEGIN not in sheet or END not in sheet:
        print(f"make_datasheet: {args.datasheet} lacks the marker comments", file=sys.stderr)
        return 1
    head, rest = sheet.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    args.datasheet.write_text(head + table(run, lanes, title) + tail)
    print(f"make_datasheet: wrote the table of {title} into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
