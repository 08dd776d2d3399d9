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


# ---------------------------------------------------------------- start-up runs and printed margins

import startup_case
from measure.ratings import MARGINS, margins


@pytest.fixture
def startup(tmp_path):
    """A run folder holding the start-up case's run.sp and cells.spice."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "startup" / name, tmp_path / name)
    return tmp_path


def test_ramp_rule_passes_a_whole_ramp(startup):
    startup_case.write(startup / "ramp.raw")
    assert check(startup / "run.sp", [startup / "ramp.raw"], clock="ramp") == []  # clock start from param tckon
    startup_case.write(startup / "ramp.raw", planted_vgb=True)
    violations = check(startup / "run.sp", [startup / "ramp.raw"], clock="ramp")
    assert [(v.device, v.quantity) for v in violations] == [("xbuf.xm4p", "VGB")]
    assert violations[0].worst == pytest.approx(1.8, abs=1e-9) and violations[0].time == pytest.approx(10e-9, abs=1e-13)


def test_truncated_ramp_fails(startup):
    startup_case.write(startup / "ramp.raw", stop=30e-9)  # a ramp that stopped 2 ns early
    with pytest.raises(RatingsError, match="short of its stop time 3.2e-08 s"):
        check(startup / "run.sp", [startup / "ramp.raw"], clock="ramp")
    startup_case.write(startup / "ramp.raw")
    data = (startup / "ramp.raw").read_bytes()
    (startup / "ramp.raw").write_bytes(data[: len(data) - 3000])  # bytes cut from the end
    with pytest.raises(RatingsError, match="truncated"):
        check(startup / "run.sp", [startup / "ramp.raw"], clock="ramp")
    done = run_module("measure.ratings", startup, "--ramp", "ramp.raw")
    assert done.returncode != 0 and "truncated" in done.stderr and done.stdout == ""


def test_coarse_steps_fail_a_ramp(startup):
    startup_case.write(startup / "ramp.raw", stopped_step=10e-9)  # the stopped clock's bound is 5 ns
    with pytest.raises(RatingsError, match="before the clock starts is longer than the bound with the clock stopped"):
        check(startup / "run.sp", [startup / "ramp.raw"], clock="ramp")
    startup_case.write(startup / "ramp.raw", running_step=0.5e-9)  # a tenth of the 4 ns period is 0.4 ns
    with pytest.raises(RatingsError, match="after the clock starts is longer than a tenth of the clock period"):
        check(startup / "run.sp", [startup / "ramp.raw"], clock="ramp")


def test_ramp_needs_its_clock_periods(startup):
    startup_case.write(startup / "ramp.raw")
    with pytest.raises(RatingsError, match="1 whole clock periods .* the rule asks for 2"):
        check(startup / "run.sp", [startup / "ramp.raw"], clock="ramp", clock_start=26e-9)
    with pytest.raises(RatingsError, match="not within the run"):
        check(startup / "run.sp", [startup / "ramp.raw"], clock="ramp", clock_start=40e-9)
    (startup / "run.sp").write_text((startup / "run.sp").read_text().replace(" tckon=20n", ""))
    with pytest.raises(RatingsError, match="no param tckon"):
        check(startup / "run.sp", [startup / "ramp.raw"], clock="ramp")
    # the running-clock rule refuses the same file: its steps before 20 ns are 1 ns
    with pytest.raises(RatingsError, match="longer than a tenth of the clock period"):
        check(startup / "run.sp", [startup / "ramp.raw"])


def test_stopped_rule(startup):
    startup_case.write(startup / "unb.raw", clock_start=None)
    assert check(startup / "run.sp", [startup / "unb.raw"], clock="stopped") == []
    startup_case.write(startup / "unb.raw", clock_start=None, stopped_step=8e-9)
    with pytest.raises(RatingsError, match="longer than the bound with the clock stopped"):
        check(startup / "run.sp", [startup / "unb.raw"], clock="stopped")
    startup_case.write(startup / "unb.raw", clock_start=None, stop=31e-9)
    with pytest.raises(RatingsError, match="short of its stop time"):
        check(startup / "run.sp", [startup / "unb.raw"], clock="stopped")


def test_startup_cli_counts_one_figure(startup):
    startup_case.write(startup / "ramp.raw", planted_vgb=True)
    startup_case.write(startup / "unb.raw", clock_start=None, planted_vgb=True)
    done = run_module("measure.ratings", startup, "--ramp", "ramp.raw", "--stopped", "unb.raw")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert lines[0] == "devices_checked = 10"
    assert lines[1] == "violations_startup = 2"  # one from each file, no biased figure without --raw
    assert all("xbuf.xm4p (sg13_lv_nmos)" in line for line in lines[2:4]) and len(lines) == 4
    (startup / "unb.raw").unlink()
    done = run_module("measure.ratings", startup, "--ramp", "ramp.raw", "--stopped", "unb.raw")
    assert done.returncode != 0 and "no such raw file" in done.stderr and done.stdout == ""


def test_margins_found_and_placed(startup):
    startup_case.write(startup / "ramp.raw")
    got = {margin.figure: (value, where) for margin, value, where in margins(startup / "run.sp", [startup / "ramp.raw"])}
    assert list(got) == [margin.figure for margin in MARGINS]
    for figure, (expected, item, time) in startup_case.MARGINS.items():
        assert got[figure][0] == pytest.approx(expected, abs=1e-9)
        assert got[figure][1].startswith(f"{item} at {time * 1e9:.4f} ns in ramp.raw")


def test_margins_cli_and_missing_item(startup):
    startup_case.write(startup / "soa.raw", clock_start=0.0)  # 10 ps steps from 0 s: the running-clock rule
    done = run_module("measure.ratings", startup, "--raw", "soa.raw", "--margins")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert lines[:2] == ["devices_checked = 10", "violations = 0"]
    assert lines[2::2] == ["ls_vsd_min_V = 0.3600", "m5_drain_max_V = 1.4600", "out_min_V = 0.3750", "top_min_V = 0.0700"]
    cells = (startup / "cells.spice").read_text()
    (startup / "cells.spice").write_text(cells.replace("xm5n d5n d4n d4n 0 sg13_lv_nmos w=2u l=0.13u\n", ""))
    with pytest.raises(RatingsError, match="m5_drain_max_V: .* does not hold xm5p, xm5n in each instance of fe_buffer"):
        margins(startup / "run.sp", [startup / "soa.raw"])
    (startup / "cells.spice").write_text(cells.replace(".subckt th_lanes inp inn topa_p topa_n topb_p topb_n",
                                                       ".subckt th_lanes inp inn topa_p topa_n topb_p topb_x"))
    with pytest.raises(RatingsError, match="top_min_V: xlanes \\(th_lanes\\) has no port topb_n"):
        margins(startup / "run.sp", [startup / "soa.raw"])
    done = run_module("measure.ratings", startup, "--raw", "soa.raw", "--margins")
    assert done.returncode != 0 and done.stdout == ""  # the rating check fails first: xlanes.topb_n was not saved


def test_margins_start_after_the_first_period(startup):
    """The margins leave out the first clock period (from tclk0, here 0 s, to 4 ns); the rating count does not."""
    columns = startup_case.waveforms(startup_case.times())
    columns["v(topb_n)"] = columns["v(topb_n)"] - 0.57 * startup_case.bump(columns["time"], 2e-9)  # 0.03 V at 2 ns
    write_raw(startup / "ramp.raw", columns)
    got = {margin.figure: (value, where) for margin, value, where in margins(startup / "run.sp", [startup / "ramp.raw"], start=0.0)}
    assert got["top_min_V"][0] == pytest.approx(0.03, abs=1e-9) and "at 2.0000 ns" in got["top_min_V"][1]
    got = {margin.figure: (value, where) for margin, value, where in margins(startup / "run.sp", [startup / "ramp.raw"])}
    assert got["top_min_V"][0] == pytest.approx(0.07, abs=1e-9)
    with pytest.raises(RatingsError, match="no point from 4e-08 s on"):
        margins(startup / "run.sp", [startup / "ramp.raw"], start=40e-9)
