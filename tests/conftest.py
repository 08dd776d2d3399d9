"""Shared helpers: the project root on sys.path, the case folder, and ngspice runs in a test's tmp folder."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(CASES)]


def ngspice_binary():
    found = shutil.which("ngspice") or ("/usr/local/bin/ngspice" if Path("/usr/local/bin/ngspice").is_file() else None)
    if found is None:
        pytest.fail("ngspice is not installed: the cases that simulate can't run")
    return found


def run_ngspice(deck, folder):
    """Copy a deck from tests/cases into folder and run 'ngspice -b' there, one thread (.spiceinit)."""
    folder = Path(folder)
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([ngspice_binary(), "-b", deck], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed on {deck}:\n{output[-2000:]}"
    assert "error" not in output.lower(), f"ngspice reported an error on {deck}:\n{output[-2000:]}"
    return output


def run_module(module, folder, *args):
    """python3 -m module in the project root with SIGNOFF_DIR=folder, as signoff runs a bench's post."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
