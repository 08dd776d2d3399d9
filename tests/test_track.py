import re

import numpy as np
import pytest

from conftest import ROOT
from measure import track
from measure.held import HeldError
from rawfile import write_raw

VDD = 1.2
INSTANT = 110e-12     # sampling instant after the clock edge
GAIN = 0.86


def bench_params():
    """The .param lines of benches/track.sp, so that the cases follow its schedule."""
    text = (ROOT / "benches" / "track.sp").read_text()
    return [line for line in text.splitlines() if line.startswith(".param")]


def numbers():
    found = {}
    for line in bench_params():
        for name, text in re.findall(r"(\w+)=(\S+)", line[6:]):
            found[name] = text
    scale = {"p": 1e-12, "n": 1e-9}

    def number(text):
        text = text.strip("{}")
        if text in found and text != found[text]:
            return number(found[text])
        if text == "tclk/2":
            return number(found["tclk"]) / 2
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)

    return {name: number(text) for name, text in found.items()}


def deck(folder, stop):
    (folder / "run.sp").write_text("* synthetic track run\n" + "\n".join(bench_params()) +
                                   f"\n.param vdd={VDD}\n.control\ntran 1p {stop}\n.endc\n")
    (folder / "run.log").write_text("No. of Data Rows : 1000\nTransient analysis time = 150\n")


def run(folder, tau_a=30e-12, tau_b=31e-12, drift=0.0, gain_b=GAIN, cut=0.0, shift_input=0.0, b_switches=True):
    """A track.raw of lanes that follow the input with one pole each and hold at their sampling instant."""
    p = numbers()
    halves, hp = int(p["halves"]), p["tclk"] / 2
    stop = p["tfirst"] + (halves - 1) * hp + p["tread"] + 0.2e-9
    deck(folder, stop)
    t = np.arange(0, stop - cut + 1e-15, 2e-12)
    steps = [(h, p["tfirst"] + h * hp, p[f"step{h}"]) for h in range(halves)]
    x = np.full_like(t, -p["swing"])
    for h, edge, lead in steps:
        if lead != p["nostep"]:
            x[(t >= edge - lead + shift_input) & (t < edge + p["back"])] = p["swing"]
    columns = {"time": t, "v(x)": x}
    for lane, first, tau, gain in (("a", 0, tau_a, GAIN), ("b", 1, tau_b, gain_b)):
        top = np.zeros_like(t)
        phi2 = np.zeros_like(t)
        for h, edge, lead in steps[first::2]:
            sample = edge + INSTANT
            if lead == p["nostep"]:
                v = -p["swing"]
            else:
                v = p["swing"] - 2 * p["swing"] * np.exp(-max(sample - (edge - lead), 0.0) / tau)
            hold = (t >= edge + 0.2e-9) & (t < edge + hp)
            top[hold] = -gain * v + 1e-3 + drift * t[hold]
            phi2[hold] = VDD if b_switches or lane == "a" else 0.0
        columns |= {f"v(top{lane}_p)": 0.6 + top / 2, f"v(top{lane}_n)": 0.6 - top / 2, f"v(xdut.phi{lane}2)": phi2}
    write_raw(folder / "track.raw", columns)


def test_one_pole_lanes_give_their_tau(tmp_path):
    run(tmp_path)
    figures = track.track(tmp_path)
    assert figures["tau_a_ps"] == pytest.approx(30.0, abs=0.05)
    assert figures["tau_b_ps"] == pytest.approx(31.0, abs=0.05)
    assert figures["tau_difference_ps"] == pytest.approx(-1.0, abs=0.05)
    assert figures["edge_a_ps"] == pytest.approx(110.0, abs=1.0)
    assert figures["gain_a"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["run_minutes"] == pytest.approx(2.5)


def test_a_slow_lane_is_fitted_in_its_own_window(tmp_path):
    run(tmp_path, tau_a=90e-12, tau_b=92e-12)
    figures = track.track(tmp_path)
    assert figures["tau_a_ps"] == pytest.approx(90.0, abs=0.1)
    assert figures["tau_b_ps"] == pytest.approx(92.0, abs=0.1)


def test_a_drifting_level_is_taken_out(tmp_path):
    run(tmp_path, drift=2e3)      # 2 uV/ns
    figures = track.track(tmp_path)
    assert figures["tau_a_ps"] == pytest.approx(30.0, abs=0.05)
    p = numbers()
    settled = [h for h in range(0, int(p["halves"]), 2) if p[f"step{h}"] == p["settled"]]
    assert figures["drift_a_uV"] == pytest.approx(2e3 * (settled[-1] - settled[0]) * p["tclk"] / 2 * 1e6, rel=1e-3)


def test_a_lane_that_does_not_sample_fails(tmp_path):
    run(tmp_path, gain_b=0.3)
    with pytest.raises(HeldError, match="held gain"):
        track.track(tmp_path)


def test_a_lane_that_does_not_switch_fails(tmp_path):
    run(tmp_path, b_switches=False)
    with pytest.raises(HeldError, match="not switching"):
        track.track(tmp_path)


def test_a_short_raw_file_fails(tmp_path):
    run(tmp_path, cut=5e-9)
    with pytest.raises(HeldError):
        track.track(tmp_path)


def test_an_input_off_its_schedule_fails(tmp_path):
    run(tmp_path, shift_input=50e-12)
    with pytest.raises(HeldError, match="disagree"):
        track.track(tmp_path)


def test_a_missing_raw_file_fails_the_command(tmp_path, capsys):
    run(tmp_path)
    (tmp_path / "track.raw").unlink()
    assert track.main(["--folder", str(tmp_path)]) == 1
    assert "track:" in capsys.readouterr().err


def test_a_garbled_raw_file_fails_the_command(tmp_path, capsys):
    run(tmp_path)
    (tmp_path / "track.raw").write_bytes(b"Title: x\nnonsense\n")
    assert track.main(["--folder", str(tmp_path)]) == 1


def test_a_missing_step_param_fails(tmp_path):
    run(tmp_path)
    text = (tmp_path / "run.sp").read_text()
    (tmp_path / "run.sp").write_text(re.sub(r"step7=\S+", "", text))
    with pytest.raises(HeldError, match="step7"):
        track.track(tmp_path)


def test_a_run_without_its_time_fails(tmp_path):
    run(tmp_path)
    (tmp_path / "run.log").write_text("No. of Data Rows : 1000\n")
    with pytest.raises(HeldError, match="rusage"):
        track.track(tmp_path)
