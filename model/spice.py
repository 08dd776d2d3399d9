"""The model's block runs: its decks (model/decks/*.sp) through ngspice, on signoff's corner or sample.

A command bench gets its corner from signoff: $SIGNOFF_HEADER (models, temperature, seed, the
corner's .params) and $SIGNOFF_NETLIST (the cells, the lanes extracted where drawn). A deck names
them by the placeholders @HEADER@ and @NETLIST@ (added after its title line when it doesn't), and
the project's root by @ROOT@. Each run gets a folder of its own under $SIGNOFF_DIR, keeps its
deck (run.sp) and log (run.log), and fails (SpiceError) on a non-zero exit, an ngspice error line,
or a raw file that it was to write and didn't.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
ERROR = re.compile(r"^(Error|ERROR)\b|error:|simulation\(s\) aborted|Timestep too small|doAnalyses: ", re.M)


class SpiceError(Exception):
    """A block run failed: the model has no parameters from it."""


def environment():
    """signoff's corner: the header, the netlist and the run folder (all required)."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    return {n: os.environ[n] for n in names}


def deck_text(text, header, netlist, params=None, fill=None):
    """A deck's text with its includes and placeholders filled (fill: more @NAME@ placeholders);
    params overrides .param lines."""
    for name, value in (fill or {}).items():
        text = text.replace(f"@{name}@", str(value))
    lines = text.replace("@ROOT@", str(ROOT)).splitlines()
    body = "\n".join(lines[1:])
    if "@HEADER@" not in body:
        body = ".include @HEADER@\n.include @NETLIST@\n" + body
    body = body.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
    # the project's decks include their set-up files by paths from the root
    body = re.sub(r"^\.include\s+(?!/)(\S+)", lambda m: f".include {ROOT / m.group(1)}", body, flags=re.M)
    if params:
        body = body.replace("\n.control", "\n" + "\n".join(f".param {k}={v}" for k, v in params.items()) + "\n.control", 1)
    return lines[0] + "\n" + body + "\n"


def run(name, text, folder, env, raws=(), params=None, fill=None):
    """Run one deck in folder/name; return (folder, log text). raws: files it must write."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    deck = where / "run.sp"
    deck.write_text(deck_text(text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params, fill))
    if re.search(r"@[A-Z]+@", deck.read_text()):
        raise SpiceError(f"{name}: a placeholder is left unfilled in {deck}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=where, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (where / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode} (log: {where / 'run.log'})")
    found = ERROR.search(log)
    if found:
        line = log[found.start():].splitlines()[0]
        raise SpiceError(f"{name}: {line.strip()} (log: {where / 'run.log'})")
    for raw in raws:
        if not (where / raw).is_file():
            raise SpiceError(f"{name}: wrote no {raw} (log: {where / 'run.log'})")
    return where, log


def deck(name):
    return (DECKS / name).read_text()
