"""The phase-margin routine fits known loops; the CLI reads an ngspice .ac raw file."""

import numpy as np
import pytest

from conftest import run_module, run_ngspice
from measure.loop import LoopError, margin

A0, P1, P2 = 1000.0, 1e3, 2e6  # the loop of tests/cases/loop_two_pole.sp


def two_pole(f, a0=A0, p1=P1, p2=P2):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def closed_form(a0=A0, p1=P1, p2=P2):
    """Unity-gain frequency and phase margin of a0 / ((1 + jf/p1)(1 + jf/p2)): with x = f^2,
    x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0."""
    x = max(np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2]).real)
    fu = np.sqrt(x)
    return fu, 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))


@pytest.mark.parametrize("a0, p1, p2", [(1000, 1e3, 2e6), (3e4, 10, 1e6), (100, 1e4, 3e5)])
def test_two_pole(a0, p1, p2):
    f = np.logspace(np.log10(p1) - 2, 9, 20 * round(11 - np.log10(p1)) + 1)  # 20 points a decade, as an .ac dec 20
    result = margin(f, two_pole(f, a0, p1, p2))
    fu, pm = closed_form(a0, p1, p2)
    assert result.pm_deg == pytest.approx(pm, abs=0.5)
    assert result.ugb_Hz == pytest.approx(fu, rel=0.01)
    assert result.dc_gain_dB == pytest.approx(20 * np.log10(a0), abs=0.01)


def test_phase_unwrapped_past_180():
    """A third pole takes the phase past -180 deg above the crossing; the margin comes out below 0."""
    f = np.logspace(0, 9, 181)
    t = two_pole(f, 1e5, 10, 1e5) / (1 + 1j * f / 1e5)
    result = margin(f, t)
    assert result.pm_deg < 0
    fu = result.ugb_Hz
    exact = 180 - np.degrees(np.arctan(fu / 10) + 2 * np.arctan(fu / 1e5))
    assert result.pm_deg == pytest.approx(exact, abs=0.5)


def test_no_crossing_fails():
    f = np.logspace(0, 9, 181)
    with pytest.raises(LoopError, match="no unity-gain crossing"):
        margin(f, two_pole(f, a0=0.5))
    with pytest.raises(LoopError, match="stays above 1"):
        margin(f[:60], two_pole(f[:60]))


def test_flipped_sign_fails():
    f = np.logspace(0, 9, 181)
    with pytest.raises(LoopError, match="check its sign"):
        margin(f, -two_pole(f))


def test_cli_on_ngspice_ac(tmp_path):
    run_ngspice("loop_two_pole.sp", tmp_path)
    done = run_module("measure.loop", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    fu, pm = closed_form()
    assert float(figures["pm_deg"]) == pytest.approx(pm, abs=0.5)
    assert float(figures["ugb_MHz"]) == pytest.approx(fu / 1e6, rel=0.01)
    assert float(figures["dc_gain_dB"]) == pytest.approx(60, abs=0.01)


def test_cli_fails_without_its_vector(tmp_path):
    run_ngspice("loop_two_pole.sp", tmp_path)
    done = run_module("measure.loop", tmp_path, "--vector", "absent")
    assert done.returncode != 0 and "no vector 'absent'" in done.stderr and done.stdout == ""
    (tmp_path / "cmfb.raw").unlink()
    done = run_module("measure.loop", tmp_path)
    assert done.returncode != 0 and "no such raw file" in done.stderr
