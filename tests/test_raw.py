"""The raw reader: real ngspice files read right; truncated, garbled and short files fail with the reason."""

import numpy as np
import pytest
from scipy import signal

from conftest import run_ngspice
from measure.raw import RawError, load, load_plots


R, C = 1e3, 1e-12  # both RC sections of rc.sp: in -R- out -C- 0, out -R- xs.n -C- 0


def two_section(s):
    """out / in of rc.sp at complex frequency s."""
    load = R + 1 / (s * C)
    shunt = 1 / (s * C + 1 / load)
    return shunt / (R + shunt)


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_ngspice("rc.sp", folder)
    return folder


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_transient_read(rc, name):
    raw = load(rc / name, stop=20e-9)
    assert raw.time[0] == 0 and raw.time[-1] == pytest.approx(20e-9)
    assert not raw.complex
    # the two RC sections as a state-space model, driven by the file's own input vector
    a = np.array([[-2, 1], [1, -1]]) / (R * C)
    b = np.array([[1], [0]]) / (R * C)
    model = signal.StateSpace(a, b, np.eye(2), np.zeros((2, 1)))
    grid = np.linspace(0, 20e-9, 20001)  # lsim takes evenly spaced times; the pulse is linear between its corners
    _, _, states = signal.lsim(model, np.interp(grid, raw.time, raw["in"]), grid)
    assert np.max(np.abs(np.interp(grid, raw.time, raw["out"]) - states[:, 0])) < 2e-3
    assert np.max(np.abs(np.interp(grid, raw.time, raw["xs.n"]) - states[:, 1])) < 2e-3
    assert np.max(np.abs(raw["out"])) > 0.9
    assert raw["V(OUT)"] is raw["out"] and raw["v(out)"] is raw["out"]
    assert "xs.n" in raw and "XS.N" in raw and "xs.nothing" not in raw
    assert raw["i(vin)"] is raw["vin#branch"]


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_ac_read(rc, name):
    raw = load(rc / name)
    assert raw.complex and raw.freq[0] == pytest.approx(1e6) and raw.freq[-1] == pytest.approx(10e9)
    expected = two_section(2j * np.pi * raw.freq)
    assert np.max(np.abs(raw["out"] / raw["in"] - expected)) < 1e-6
    with pytest.raises(RawError, match="not a transient"):
        raw.time


def test_binary_and_ascii_agree(rc):
    binary, text = load(rc / "rc_tran.raw"), load(rc / "rc_tran_ascii.raw")
    assert binary.names == text.names
    assert np.allclose(binary["mid"], text["mid"], rtol=1e-12, atol=1e-15)


def test_missing_vector(rc):
    with pytest.raises(RawError, match="no vector 'nowhere'"):
        load(rc / "rc_tran.raw")["nowhere"]


def test_short_of_stop_time(rc):
    with pytest.raises(RawError, match="short of its stop time"):
        load(rc / "rc_tran.raw", stop=25e-9)


def test_missing_and_empty(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        load(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        load(tmp_path / "empty.raw")


@pytest.mark.parametrize("cut", [1, 8, 1000])
def test_truncated_binary(rc, tmp_path, cut):
    data = (rc / "rc_tran.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-cut])
    with pytest.raises(RawError, match="truncated: plot 1 .* of the 2032 its header says"):
        load(tmp_path / "cut.raw")


def test_truncated_ascii(rc, tmp_path):
    text = (rc / "rc_tran_ascii.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(RawError, match="truncated"):
        load(tmp_path / "cut.raw")


@pytest.mark.parametrize("damage, says", [
    (lambda data: data.replace(b"No. Points: 2032", b"No. Points: 2040", 1), "truncated"),   # header says more points
    (lambda data: data + b"\0" * 24, "wrong byte count"),                                    # bytes after the last plot
    (lambda data: data.replace(b"No. Variables: 6", b"No. Variables: six", 1), "garbled"),    # an unreadable header
    (lambda data: bytes(range(256)) * 8, "garbled"),                                           # no raw file at all
])
def test_damaged_binary(rc, tmp_path, damage, says):
    (tmp_path / "bad.raw").write_bytes(damage((rc / "rc_tran.raw").read_bytes()))
    with pytest.raises(RawError, match=says):
        load(tmp_path / "bad.raw")


def test_nan_data(rc, tmp_path):
    data = bytearray((rc / "rc_tran.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    point = 100 * 6 * 8  # point 100, vector 3 (v(out))
    data[start + point + 3 * 8: start + point + 4 * 8] = np.array([np.nan]).tobytes()
    (tmp_path / "nan.raw").write_bytes(bytes(data))
    with pytest.raises(RawError, match="garbled: vector 'v\\(out\\)' holds 1 NaN"):
        load(tmp_path / "nan.raw")


def test_garbled_ascii_value(rc, tmp_path):
    text = (rc / "rc_tran_ascii.raw").read_text()
    head, _, values = text.partition("Values:\n")
    lines = values.split("\n")
    lines[40] = "\tnot-a-number"
    (tmp_path / "bad.raw").write_text(head + "Values:\n" + "\n".join(lines))
    with pytest.raises(RawError):
        load(tmp_path / "bad.raw")


def test_several_plots(rc, tmp_path):
    both = (rc / "rc_tran.raw").read_bytes() + (rc / "rc_ac.raw").read_bytes()
    (tmp_path / "both.raw").write_bytes(both)
    plots = load_plots(tmp_path / "both.raw")
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"]
    with pytest.raises(RawError, match="2 plots"):
        load(tmp_path / "both.raw")
    assert load(tmp_path / "both.raw", plot=1).complex
