"""The chain benches' anchors (design review R7): a dead lane, a source at the wrong level, a raw file
cut short and a lane that never switches each void the figure; a healthy synthetic chain gives it.

Each case is a synthetic run folder: run.sp with the bench's .params and its tran line, and a
chain.raw written from numpy (tests/cases/rawfile.py), with the phases and top plates that the
chain benches save."""

import numpy as np
import pytest

from measure import held
from rawfile import write_raw

TCLK, NSAMP, TSKIP, VDD = 4e-9, 67, 25e-9, 1.2
K = 8                       # cycles in NSAMP samples (coherent, prime to 67)
FIN = K / (NSAMP * TCLK)    # 29.85 MHz
AMP = 0.1783                # V peak a pin: -1 dBFS
STOP = 294.5e-9


def deck(folder, stop=STOP):
    (folder / "run.sp").write_text(
        "* synthetic chain run\n"
        f".param tclk={TCLK} tclk0=1n fin={FIN!r} amp={AMP} nsamp={NSAMP} tskip={TSKIP}\n"
        f".param vdd={VDD}\n"
        ".control\n"
        f"tran 2p {stop}\n"
        ".endc\n")


def chain(folder, gain_a=0.8, gain_b=0.8, hd3=1e-4, stop=STOP, b_switches=True, move_a=0.0, move_b=0.0, gates=None):
    """A chain.raw whose lanes hold -gain x (pin difference) at each sampling edge, with a third harmonic;
    in hold each held difference moves by move_a / move_b (V) along a ramp from 0.4 ns after the lane's edge to the
    read; gates=(p, n) saves the hold switches' gates, each stepping from 0 to 1.8 V that long after phi2 rises."""
    t = np.arange(0, stop + 1e-15, 5e-12)
    vin = lambda time: 2 * AMP * np.sin(2 * np.pi * FIN * time)

    def phase2(offset):
        # phi2 high from 100 ps after the lane's sampling edge to its next clock edge
        cycle = np.mod(t - offset, TCLK)
        return np.where((cycle > 0.1e-9) & (cycle < TCLK / 2), VDD, 0.0)

    def top(offset, gain, move):
        edges = offset + TCLK * np.floor((t - offset) / TCLK)
        x = vin(edges)
        ramp = np.clip((np.mod(t - offset, TCLK) - 0.4e-9) / 1.5e-9, 0, 1)
        return -gain * (x + hd3 * 2 * AMP * np.sin(3 * 2 * np.pi * FIN * edges)) + move * ramp

    ta, tb = 1e-9, 3e-9   # clkp and clkn rising edges
    columns = {"time": t,
               "v(topa_p)": 0.6 + top(ta, gain_a, move_a) / 2, "v(topa_n)": 0.6 - top(ta, gain_a, move_a) / 2,
               "v(topb_p)": 0.6 + top(tb, gain_b, move_b) / 2, "v(topb_n)": 0.6 - top(tb, gain_b, move_b) / 2,
               "v(xdut.phia2)": phase2(ta), "v(xdut.phib2)": phase2(tb) if b_switches else np.zeros_like(t)}
    if gates is not None:
        columns["v(xdut.xchain.xlanes.vbh)"] = np.full_like(t, 0.6)
        for lane, offset in (("a", ta), ("b", tb)):
            cycle = np.mod(t - offset, TCLK)
            for side, delay in zip("pn", gates):
                columns[f"v(xdut.xchain.xlanes.x{lane}_xh{side}_g)"] = np.where(
                    (cycle > 0.1e-9 + delay) & (cycle < TCLK / 2), 1.8, 0.0)
    write_raw(folder / "chain.raw", columns)


def test_healthy_chain_gives_its_sfdr(tmp_path):
    deck(tmp_path)
    chain(tmp_path, hd3=10 ** (-70 / 20))
    figures = held.sfdr(tmp_path)
    assert figures["sfdr_dBc"] == pytest.approx(70, abs=0.5)
    assert figures["gain_a"] == pytest.approx(0.8, rel=0.01)


@pytest.mark.parametrize("planted, says", [
    ({"gain_b": 1e-3}, "lane B"),                                          # a dead lane
    ({"gain_a": 0.8 * 10 ** (-6 / 20), "gain_b": 0.8 * 10 ** (-6 / 20)}, "expected"),   # source at -7 dBFS
    ({"stop": 200e-9}, "truncated"),                                       # raw file short of its stop time
    ({"b_switches": False}, "not switching"),                              # a lane that never switches
])
def test_failed_anchor_voids_the_sfdr(tmp_path, planted, says):
    deck(tmp_path)
    chain(tmp_path, **planted)
    with pytest.raises(held.HeldError, match=says):
        held.sfdr(tmp_path)


def test_cli_exits_non_zero_on_a_failed_anchor(tmp_path, capsys):
    deck(tmp_path)
    chain(tmp_path, gain_a=1e-3)
    assert held.main(["sfdr", "--folder", str(tmp_path)]) == 1
    assert "lane A" in capsys.readouterr().err


def kick_case(folder, case, gain_a=0.8, ref_shift=0.0, vdc=0.2, name=None):
    """kick_<name or case>.raw, held at the DC level of case (dc_pos or dc_neg): the chain under test
    holds -gain x the pin difference, lane A's reference that plus ref_shift."""
    t = np.arange(0, 58e-9 + 1e-15, 5e-12)
    sign = 1 if case == "dc_pos" else -1
    level_a = -gain_a * 2 * 2 * vdc * sign / 2
    level_b = -0.8 * 2 * 2 * vdc * sign / 2
    cycle = lambda offset: np.where((np.mod(t - offset, TCLK) > 0.1e-9) & (np.mod(t - offset, TCLK) < TCLK / 2), VDD, 0.0)
    columns = {"time": t,
               "v(topa_p)": 0.6 + level_a / 2 + 0 * t, "v(topa_n)": 0.6 - level_a / 2 + 0 * t,
               "v(topb_p)": 0.6 + level_b / 2 + 0 * t, "v(topb_n)": 0.6 - level_b / 2 + 0 * t,
               "v(refa_p)": 0.6 + (level_a + ref_shift) / 2 + 0 * t, "v(refa_n)": 0.6 - (level_a + ref_shift) / 2 + 0 * t,
               "v(refb_p)": 0.6 + level_b / 2 + 0 * t, "v(refb_n)": 0.6 - level_b / 2 + 0 * t,
               "v(xdut.phia2)": cycle(1e-9), "v(xdut.phib2)": cycle(3e-9)}
    write_raw(folder / f"kick_{name or case}.raw", columns)


def kick_deck(folder):
    (folder / "run.sp").write_text(
        "* synthetic kick run\n"
        f".param tclk={TCLK} tclk0=1n vdc=0.2 nsamp=8 tskip=25n\n.param vdd={VDD}\n"
        ".control\ntran 5p 58n\n.endc\n")


def test_kick_reads_the_difference_against_the_tied_chain(tmp_path):
    kick_deck(tmp_path)
    for case in ("dc_pos", "dc_neg"):
        kick_case(tmp_path, case, ref_shift=0.3e-3)
    kick_case(tmp_path, "dc_pos", ref_shift=0.3e-3, name="tone")
    figures = held.kick(tmp_path)
    assert figures["kick_mV"] == pytest.approx(0.3, rel=0.01)


def test_kick_fails_a_lane_dead_in_both_chains(tmp_path):
    """The planted fault's case: lane A never samples, in the chain under test and in its reference
    alike, so their difference is small; the DC anchor must void the run all the same."""
    kick_deck(tmp_path)
    for case in ("dc_pos", "dc_neg"):
        kick_case(tmp_path, case, gain_a=0.03)
    kick_case(tmp_path, "dc_pos", gain_a=0.03, name="tone")
    with pytest.raises(held.HeldError, match="lane A .*not sampling"):
        held.kick(tmp_path)


# ---- lanebw: the lanes alone (benches/lanebw.sp), held tones anchored to Cs/(Cs + Ctop), no buffer
BW_TONES = [4, 25, 61, 98, 122, 162, 198, 245, 302, 363, 486]       # cycles in 31 samples, as benches/lanebw.sp
BW_NSAMP = 31


def bw_deck(folder):
    tones = " ".join(f"tone_f{i}={j * 250e6 / BW_NSAMP!r}" for i, j in enumerate(BW_TONES))
    (folder / "run.sp").write_text(
        "* synthetic lanes-alone bandwidth run\n"
        f".param tclk={TCLK} tclk0=1n nsamp={BW_NSAMP} tskip=13e-9 tone_a=0.01\n"
        f".param {tones}\n"
        f".param vdd={VDD}\n"
        ".control\n"
        f"tran 2p {STOP}\n"
        ".endc\n")


def bw_chain(folder, gain, f3db):
    """chain.raw whose lanes hold -gain x |H(f)| x each tone, H a single pole at f3db."""
    t = np.arange(0, STOP + 1e-15, 5e-12)
    freqs = [j * 250e6 / BW_NSAMP for j in BW_TONES]

    def phase2(offset):
        cycle = np.mod(t - offset, TCLK)
        return np.where((cycle > 0.1e-9) & (cycle < TCLK / 2), VDD, 0.0)

    def top(offset):
        edges = offset + TCLK * np.floor((t - offset) / TCLK)
        return -gain * sum(2 * 0.01 * np.sin(2 * np.pi * f * edges) / np.sqrt(1 + (f / f3db) ** 2) for f in freqs)

    ta, tb = 1e-9, 3e-9
    write_raw(folder / "chain.raw", {"time": t,
                                     "v(topa_p)": 0.6 + top(ta) / 2, "v(topa_n)": 0.6 - top(ta) / 2,
                                     "v(topb_p)": 0.6 + top(tb) / 2, "v(topb_n)": 0.6 - top(tb) / 2,
                                     "v(xdut.phia2)": phase2(ta), "v(xdut.phib2)": phase2(tb)})


def test_lanebw_reads_the_pole_of_the_lanes_alone(tmp_path):
    bw_deck(tmp_path)
    bw_chain(tmp_path, gain=0.86, f3db=2.0e9)
    figures = held.bandwidth(tmp_path, expected=held.LANE_GAIN)
    assert figures["f3db_GHz"] == pytest.approx(2.0, rel=0.05)
    assert figures["gain_a"] == pytest.approx(0.86, rel=0.01)
    assert held.main(["lanebw", "--folder", str(tmp_path)]) == 0


def test_lanebw_anchor_refuses_the_chain_gain(tmp_path):
    # a held gain of 0.6 (a lane losing charge) is 3.1 dB off Cs/(Cs + Ctop): the run is void
    bw_deck(tmp_path)
    bw_chain(tmp_path, gain=0.6, f3db=2.0e9)
    with pytest.raises(held.HeldError, match="expected 0.86"):
        held.bandwidth(tmp_path, expected=held.LANE_GAIN)


@pytest.mark.parametrize("move_a, move_b", [(0.2e-3, 0.05e-3), (0.05e-3, 0.2e-3)])
def test_hold_move_is_the_larger_lanes_change_in_hold(tmp_path, move_a, move_b):
    deck(tmp_path)
    chain(tmp_path, move_a=move_a, move_b=move_b, gates=(0.15e-9, 0.25e-9))
    figures = held.sfdr(tmp_path)
    # the later gate is on at 0.35 ns past the edge, so the window opens at 0.65 ns of the 0.4-1.9 ns ramp
    assert figures["hold_move_a_mV"] == pytest.approx(move_a * 1e3 * 1.25 / 1.5, rel=0.02)
    assert figures["hold_move_b_mV"] == pytest.approx(move_b * 1e3 * 1.25 / 1.5, rel=0.02)
    assert figures["hold_move_mV"] == pytest.approx(0.2 * 1.25 / 1.5, rel=0.02)
    # from phi2's rise (0.1 ns past the edge) + 0.3 ns, the whole ramp
    assert figures["hold_move_phi2_mV"] == pytest.approx(0.2, rel=0.02)


def test_hold_move_of_a_steady_hold_is_zero(tmp_path):
    deck(tmp_path)
    chain(tmp_path, gates=(0.2e-9, 0.2e-9))
    assert held.sfdr(tmp_path)["hold_move_mV"] < 1e-6


def test_hold_move_needs_the_hold_gates(tmp_path):
    deck(tmp_path)
    chain(tmp_path, move_a=0.2e-3)
    assert "hold_move_mV" not in held.sfdr(tmp_path)


def test_a_hold_switch_that_never_closes_fails(tmp_path):
    deck(tmp_path)
    chain(tmp_path, gates=(0.2e-9, 3e-9))
    with pytest.raises(held.HeldError, match="hold"):
        held.sfdr(tmp_path)


@pytest.mark.parametrize("gain", [0.634, 0.755])
def test_sfdr_anchor_takes_the_corners_gains(tmp_path, gain):
    deck(tmp_path)
    chain(tmp_path, gain_a=gain, gain_b=gain)
    assert held.sfdr(tmp_path)["gain_a"] == pytest.approx(gain, rel=0.01)


@pytest.mark.parametrize("offset_db", [-2.1, 2.1])
def test_sfdr_anchor_is_two_db_either_side(tmp_path, offset_db):
    gain = held.EXPECTED_GAIN * 10 ** (offset_db / 20)
    deck(tmp_path)
    chain(tmp_path, gain_a=gain, gain_b=gain)
    with pytest.raises(held.HeldError, match="anchor"):
        held.sfdr(tmp_path)


@pytest.mark.parametrize("gain, passes", [(0.680, True), (0.755, True),
                                          (0.715 * 10 ** (-1.1 / 20), False), (0.715 * 10 ** (1.1 / 20), False)])
def test_bw_anchor_takes_the_corners_low_tone_gains(tmp_path, gain, passes):
    bw_deck(tmp_path)
    bw_chain(tmp_path, gain=gain, f3db=2.0e9)
    if passes:
        assert held.bandwidth(tmp_path)["gain_a"] == pytest.approx(gain, rel=0.01)
    else:
        with pytest.raises(held.HeldError, match="anchor"):
            held.bandwidth(tmp_path)
