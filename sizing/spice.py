"""Running ngspice on the kit's models: run folders with their own .spiceinit, batch runs, wrdata reading."""
import glob
import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = sorted(glob.glob(str(PDK / "libs.tech" / "ngspice" / "osdi" / "*.osdi")))

# sizing corner name -> (kit MOS corner, temperature in C, 1.2 V supply in V); the supplies match
# the specification's corners (tt 1.2 V 27 C, ss_cold 1.14 V -40 C, ff_hot 1.26 V 85 C)
CORNERS = {
    "tt": ("mos_tt", 27.0, 1.20),
    "ss_cold": ("mos_ss", -40.0, 1.14),
    "ff_hot": ("mos_ff", 85.0, 1.26),
}


def model_lines(corner, hv=False):
    mos, temp, _ = CORNERS[corner]
    lines = [f".lib {MODELS / 'cornerMOSlv.lib'} {mos}"]
    if hv:
        lines.append(f".lib {MODELS / 'cornerMOShv.lib'} {mos}")
    lines.append(f".temp {temp}")
    return "\n".join(lines)


def run_deck(folder: Path, deck: str, name="deck.sp", timeout=600):
    """Write deck and .spiceinit into folder, run `ngspice -b` there; raise on an ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {f}" for f in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / name).write_text(deck)
    p = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                       timeout=timeout)
    log = p.stdout + p.stderr
    (folder / (name + ".log")).write_text(log)
    bad = [l for l in log.splitlines() if l.lower().startswith("error") or "timestep too small" in l]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3]} (rc {p.returncode})")
    return log


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: (names, columns)."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return names, data
