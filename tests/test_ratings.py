"""The rating check: planted excursions of the ratings case found, counted and placed; a run that
does not cover its stop time, a truncated or garbled raw file and an unsaved node fail it."""

import shutil

import numpy as np
import pytest

import ratings_case
from conftest import CASES, run_module, run_ngspice
from measure.ratings import RatingsError, check, deck_times, devices, value
from rawfile import write_raw


@pytest.fixture
def run(tmp_path):
    """A run folder holding the ratings case's run.sp, cells.spice and soa.raw."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "ratings" / name, tmp_path / name)
    ratings_case.write(tmp_path / "soa.raw")
    return tmp_path


def test_netlist_flattened(run):
    found = {device.name: device for device in devices(run / "run.sp")}
    assert set(found) == {"xdut.xm1", "xdut.xm2", "xdut.xc1", "xm3"}  # the rppd carries no rating
    assert found["xdut.xm1"].nodes == ("y", "a", "0", "0")
    assert found["xdut.xm2"].model == "sg13_hv_pmos" and found["xdut.xm2"].nodes == ("y", "b", "vdd33", "vdd33")
    assert found["xdut.xc1"].nodes == ("y", "0")
    assert deck_times(run / "run.sp") == (pytest.approx(40e-9), pytest.approx(4e-9))


def test_planted_excursions(run):
    violations = check(run / "run.sp", [run / "soa.raw"])
    got = {(v.device, v.quantity): (v.worst, v.time) for v in violations}
    assert set(got) == set(ratings_case.EXPECTED)
    for key, (worst, time) in ratings_case.EXPECTED.items():
        assert got[key][0] == pytest.approx(worst, abs=1e-9)
        assert got[key][1] == pytest.approx(time, abs=1e-13)


def test_counts_add_over_raw_files(run):
    ratings_case.write(run / "clean.raw", planted=False)
    assert check(run / "run.sp", [run / "clean.raw"]) == []
    assert len(check(run / "run.sp", [run / "soa.raw", run / "clean.raw", run / "soa.raw"])) == 6


def test_cli(run):
    ratings_case.write(run / "unbiased.raw", planted=False)
    done = run_module("measure.ratings", run, "--unbiased", "unbiased.raw")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert lines.pop(0) == "devices_checked = 4"
    assert lines[0] == "violations = 3"
    assert any("VGB +1.8000 V" in line and "at 35.0000 ns: xm3 (sg13_lv_nmos)" in line for line in lines[1:4])
    assert any("VDS +1.9000 V" in line and "xdut.xm1" in line for line in lines[1:4])
    assert lines[4:] == ["violations_unbiased = 0"]


def test_stopped_short_fails(run):
    ratings_case.write(run / "soa.raw", stop=30e-9)
    with pytest.raises(RatingsError, match="ends at 3e-08 s, short of its stop time 4e-08 s"):
        check(run / "run.sp", [run / "soa.raw"])
    done = run_module("measure.ratings", run)
    assert done.returncode != 0 and "short of its stop time" in done.stderr and done.stdout == ""


def test_truncated_raw_fails(run):
    data = (run / "soa.raw").read_bytes()
    (run / "soa.raw").write_bytes(data[: len(data) - 5000])
    with pytest.raises(RatingsError, match="truncated"):
        check(run / "run.sp", [run / "soa.raw"])
    done = run_module("measure.ratings", run)
    assert done.returncode != 0 and "truncated" in done.stderr and done.stdout == ""


def test_garbled_raw_fails(run):
    data = bytearray((run / "soa.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 800: start + 808] = np.array([np.nan]).tobytes()
    (run / "soa.raw").write_bytes(bytes(data))
    done = run_module("measure.ratings", run)
    assert done.returncode != 0 and "garbled" in done.stderr and done.stdout == ""
    (run / "soa.raw").write_bytes(b"Title: * cut\nPlotname: Transient Analysis\n")
    done = run_module("measure.ratings", run)
    assert done.returncode != 0 and "garbled" in done.stderr


def test_late_start_fails(run):
    ratings_case.write(run / "soa.raw", start=4e-9)
    with pytest.raises(RatingsError, match="after the first clock cycle"):
        check(run / "run.sp", [run / "soa.raw"])


def test_coarse_steps_fail(run):
    columns = ratings_case.waveforms()
    write_raw(run / "soa.raw", {name: wave[::50] for name, wave in columns.items()})  # a point every 0.5 ns
    with pytest.raises(RatingsError, match="longer than a tenth of the clock period"):
        check(run / "run.sp", [run / "soa.raw"])


def test_unsaved_node_fails(run):
    columns = ratings_case.waveforms()
    del columns["v(g)"]
    write_raw(run / "soa.raw", columns)
    with pytest.raises(RatingsError, match="node g is not in the raw file"):
        check(run / "run.sp", [run / "soa.raw"])


def test_missing_raw_and_period(run):
    with pytest.raises(RatingsError, match="no such raw file"):
        check(run / "run.sp", [run / "absent.raw"])
    text = (run / "run.sp").read_text().replace(".param tclk=4n\n", "")
    (run / "run.sp").write_text(text)
    with pytest.raises(RatingsError, match="no param tclk"):
        check(run / "run.sp", [run / "soa.raw"])
    assert len(check(run / "run.sp", [run / "soa.raw"], period=4e-9)) == 3


def test_undefined_subcircuit_fails(run):
    (run / "cells.spice").write_text((run / "cells.spice").read_text().replace("rppd", "mystery_cell"))
    with pytest.raises(RatingsError, match="mystery_cell is defined neither"):
        devices(run / "run.sp")


def test_parameter_values():
    params = {"fclk": "250meg", "tclk": "{1/fclk}", "n": "64"}
    assert value("{(n+1)*tclk}", params) == pytest.approx(260e-9)
    assert value("4ns", {}) == pytest.approx(4e-9)
    assert value("2.5e-9", {}) == pytest.approx(2.5e-9)
    with pytest.raises(RatingsError, match="not defined"):
        value("{2*tstep}", params)


def test_node_names_match_ngspice(tmp_path):
    """A real ngspice run of stand-ins: every rated device's nodes are found under the names that
    ngspice wrote, and the planted gate excursion is the one violation."""
    run_ngspice("ratings_naming.sp", tmp_path)
    netlist = tmp_path / "ratings_naming.sp"
    found = {device.name: device.nodes for device in devices(netlist)}
    assert found == {"xtop.xbuf.xm1": ("xtop.n4", "in", "0", "0"),
                     "xtop.xbuf.xm2": ("xtop.n4", "xtop.xbuf.mid", "vddh", "vddh"),
                     "xtop.xbuf.xc1": ("xtop.n4", "0"),
                     "xtop.xm9": ("out", "xtop.n4", "0", "0")}
    violations = check(netlist, [tmp_path / "naming.raw"])
    assert [(v.device, v.quantity) for v in violations] == [("xtop.xbuf.xm1", "VGS")]
    assert violations[0].worst == pytest.approx(2.0, abs=1e-6) and violations[0].time == pytest.approx(5.5e-9, abs=1e-12)
