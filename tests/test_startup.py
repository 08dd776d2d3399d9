"""The start-up check: the planted levels of two ramp runs read back, the worst of each figure taken
over both orders; a wrong-signed held sample fails its figure; a run that can't be measured exits 1."""

import math
import shutil

import pytest

import startup_check_case as case
from conftest import CASES, run_module
from measure import startup


@pytest.fixture
def run(tmp_path):
    """A run folder with the case's netlist, its operating point and both ramps."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "startup_check" / name, tmp_path / name)
    case.write_operating_point(tmp_path)
    for name in case.RUNS:
        case.write(tmp_path, name)
    return tmp_path


def measured(folder):
    return startup.check(folder / "run.sp", [(folder / "op.raw", [folder / "ramp33.raw", folder / "ramp12.raw"])])


def test_each_run_read_back(run):
    for got in measured(run):
        planted = case.RUNS[got.name]
        assert got.standby_uA == pytest.approx(abs(planted["standby"]) * 1e6, abs=1e-6)
        assert got.pulldown_V == pytest.approx(planted["nob"], abs=1e-9)
        assert got.ctl_err_mV == pytest.approx((planted["ctl"] - 0.700) * 1e3, abs=1e-6)
        assert got.vbh_err_mV == pytest.approx((planted["vbh"] - 0.650) * 1e3, abs=1e-6)
        assert got.cm_err_mV == pytest.approx((planted["cm"] - 0.6) * 1e3, abs=1e-6)
        assert got.settled and got.cm_settle_us == pytest.approx(case.SETTLE_US[got.name], abs=1e-6)
        assert [(s.lane, round(s.time * 1e12)) for s in got.samples] == [("b", 67895)]
        assert got.samples[0].held == pytest.approx(planted["held_b"], abs=1e-9)
        assert got.samples[0].expected == pytest.approx(-0.138, abs=1e-9)


def test_worst_over_both_orders(run):
    figures = startup.figures(measured(run))
    for name, expected in case.EXPECTED.items():
        assert figures[name] == pytest.approx(expected, abs=1e-6), name
    assert figures["cm_settle_ramp33_us"] == pytest.approx(case.SETTLE_US["ramp33"], abs=1e-6)


def test_wrong_sign_fails_the_held_figure(run):
    case.write(run, "ramp33", swap=-1.0)
    assert startup.figures(measured(run))["held_err_dB"] == pytest.approx(60.0, abs=1e-9)


def test_common_mode_not_settled(run):
    case.write(run, "ramp12", final=0.66)  # still outside the band at the clock's start
    runs = {one.name: one for one in measured(run)}
    assert not runs["ramp12"].settled and runs["ramp33"].settled
    figures = startup.figures(runs.values())
    assert figures["cm_err_mV"] == pytest.approx(60.0, abs=1e-6)
    assert math.isnan(figures["cm_settle_us"]) and math.isnan(figures["cm_settle_ramp12_us"])
    done = run_module("measure.startup", run, "--runs", "op.raw", "ramp33.raw", "ramp12.raw")
    assert done.returncode == 0 and "cm_settle_us = nan" in done.stdout.split("\n")


def test_cli(run):
    done = run_module("measure.startup", run, "--runs", "op.raw", "ramp33.raw", "ramp12.raw")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert lines[:3] == ["standby_uA = 0.8", "pulldown_V = 0.05", "ctl_err_mV = 20"]
    assert "held_err_dB = 0.724243" in lines and "cm_settle_ramp12_us = 0.0280435" in lines
    assert any(line.startswith("  ramp12: standby 0.8000 uA") for line in lines)


@pytest.mark.parametrize("spoil, says", [
    (lambda folder: (folder / "op.raw").unlink(), "no such raw file"),
    (lambda folder: case.write_operating_point(folder, plotname="Transient Analysis"), "is not an operating point"),
    (lambda folder: case.write(folder, "ramp12", stop=68e-9), "short of its stop time"),
    (lambda folder: (folder / "ramp33.raw").write_bytes((folder / "ramp33.raw").read_bytes()[:-4000]), "truncated"),
    (lambda folder: (folder / "ramp33.raw").write_bytes(b"Title: * cut\nPlotname: Transient Analysis\n"), "garbled"),
    (lambda folder: case.write(folder, "ramp12", drop=["v(xdut.ctl)"]), "no vector 'xdut.ctl'"),
    (lambda folder: case.write(folder, "ramp12", drop=["i(@n.xdut.xbuf.xmsb.nsg13_hv_nmos[ids])"]), "xmsb"),
    (lambda folder: case.write(folder, "ramp12", drop=["v(xdut.phib2)"]), "no vector 'xdut.phib2'"),
    (lambda folder: (folder / "run.sp").write_text((folder / "run.sp").read_text().replace(" tsample=65n", "")),
     "no .param tsample"),
    (lambda folder: (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("vdc=0.1", "vdc=0")),
     "vdc is 0"),
    (lambda folder: (folder / "cells.spice").write_text((folder / "cells.spice").read_text().replace("xmcp", "xmcq")),
     "0 devices xmcp in fe_buffer"),
])
def test_run_that_cannot_be_measured_fails(run, spoil, says):
    spoil(run)
    with pytest.raises((startup.StartupError, startup.RatingsError), match=says):
        measured(run)
    done = run_module("measure.startup", run, "--runs", "op.raw", "ramp33.raw", "ramp12.raw")
    assert done.returncode == 1 and done.stdout == "" and says.split("'")[0] in done.stderr


def test_no_held_sample_fails(run):
    text = (run / "run.sp").read_text().replace("tsample=65n", "tsample=67n")  # lane B's hold starts at 66.1 ns
    (run / "run.sp").write_text(text)
    with pytest.raises(startup.StartupError, match="no lane holds a sample"):
        measured(run)
