"""model/correct.py: the estimator removes a planted lane mismatch to the quantisation floor, rail codes
saturate, register mode applies the registers, and the pieces (SAR, divider, schedule) do what the RTL's
header says. The RTL itself is held to this model bit for bit by benches/ti_correct.py."""

from fractions import Fraction

import numpy as np
import pytest

from measure.spectrum import coherent_bin, sfdr
from model import correct

WINDOW = 4096          # pairs: one block at N_LOG2 12, so each block holds whole cycles in each lane


def interleaving_bins(codes_a, codes_b, k):
    """(image at fs/2 - fin, offset spur at fs/2, SFDR), in dBc of the interleaved record's last WINDOW
    pairs; bin powers |X|^2 as measure.spectrum.sfdr takes them."""
    record = np.empty(2 * WINDOW)
    record[0::2], record[1::2] = codes_a[-WINDOW:], codes_b[-WINDOW:]
    power = np.abs(np.fft.rfft(record)) ** 2
    with np.errstate(divide="ignore"):
        return (10 * np.log10(power[WINDOW - k] / power[k]), 10 * np.log10(power[WINDOW] / power[k]),
                sfdr(record, k).sfdr_dBc)


def test_planted_mismatch_removed_to_the_quantisation_floor():
    """A -1 dBFS tone near 100 MHz, lane B 3 mV off and 2 % high (lane A 0.4 mV off), four blocks of 4096.

    The floor: with matched lanes the record is one ideal 10-bit quantiser's, and on a coherent tone its
    error is periodic, so it sits in harmonics and their aliases rather than spreading flat: its largest
    spur (-82.4 dBc on this tone) is the floor. After correction both interleaving bins must lie below
    it. The corrected SFDR itself stays some 5 dB under the ideal one (77.7 against 82.4 dBc here):
    lane B is scaled and rounded back to 10 bits, a second quantisation whose error follows the tone."""
    k = coherent_bin(100e6, 500e6, 2 * WINDOW)
    n = 4 * WINDOW
    codes_a, codes_b = correct.tone_codes(n, k / (2 * WINDOW), -1, (0.4e-3, 3.4e-3), (1.0, 1.02))
    ideal_a, ideal_b = correct.tone_codes(n, k / (2 * WINDOW), -1)
    floor = -interleaving_bins(ideal_a, ideal_b, k)[2]
    assert -84 < floor < -80

    before = interleaving_bins(codes_a, codes_b, k)
    assert before[0] > -45 and before[1] > -45, "the planted mismatch must show before correction"

    out_a, out_b = correct.run(codes_a, codes_b, 12)
    image, offset, after_sfdr = interleaving_bins(out_a, out_b, k)
    assert image < floor and offset < floor, f"image {image:.1f}, fs/2 {offset:.1f} dBc against the floor {floor:.1f}"
    assert after_sfdr > 75
    assert np.array_equal(out_a, codes_a), "lane A is the reference: it passes unchanged"

    words = correct.estimate(codes_a, codes_b, 12)[-1]
    assert words["gain_b"] / correct.GAIN_ONE == pytest.approx(1 / 1.02, abs=2e-4)
    lsb_mv = correct.FULL_SCALE_VPP / 1024 * 1e3
    offset_codes = (words["mean_b"] - words["mean_a"]) / 16
    assert offset_codes == pytest.approx(3.0 / lsb_mv, abs=0.1)


def test_rail_codes_saturate_and_never_wrap():
    """Register mode: gain 1.9 with +100 codes of offset on lane A, gain 0.3 with -300 on lane B, then
    the ports' extreme words: every code 0..1023 gives exactly clamp(round half up of the rational
    value), so the rails give 0 and 1023 and nothing past them wraps."""
    codes = np.arange(1024)
    for regs in ({"off_a": 1600, "off_b": -4800, "gain_a": 31130, "gain_b": 4915},
                 {"off_a": -8192, "off_b": 8191, "gain_a": 32767, "gain_b": 32767},
                 {"off_a": 8191, "off_b": -8192, "gain_a": 0, "gain_b": 1}):
        out_a, out_b = correct.run(codes, codes[::-1], 12, regs)
        for out, x, off, gain in ((out_a, codes, regs["off_a"], regs["gain_a"]),
                                  (out_b, codes[::-1], regs["off_b"], regs["gain_b"])):
            exact = [min(max(int(((Fraction(int(v)) - 512 - Fraction(off, 16)) * Fraction(gain, 16384)
                                  + 512 + Fraction(1, 2)) // 1), 0), 1023) for v in x]
            assert np.array_equal(out, exact)
            assert out.min() >= 0 and out.max() <= 1023
    out_a, out_b = correct.run(np.array([0, 1023, 0, 1023]), np.array([1023, 0, 1023, 0]), 12,
                               {"off_a": 1600, "off_b": 0, "gain_a": 31130, "gain_b": 32767})
    assert list(out_a) == [0, 1023, 0, 1023] and list(out_b) == [1023, 0, 1023, 0]


def test_register_mode_applies_the_registers_from_the_first_sample():
    """The registers hold from sample 0 on, whatever the estimator finds behind them."""
    rng = np.random.default_rng(3)
    codes_a, codes_b = rng.integers(0, 1024, 3000), rng.integers(200, 800, 3000)
    regs = {"off_a": -37, "off_b": 250, "gain_a": 16000, "gain_b": 17000}
    out_a, out_b = correct.run(codes_a, codes_b, 6, regs)
    lane_a, lane_b = correct.register_coeffs(regs)
    assert np.array_equal(out_a, correct.correct(codes_a, lane_a))
    assert np.array_equal(out_b, correct.correct(codes_b, lane_b))
    expected_b = np.clip(np.floor((codes_b - 512 - 250 / 16) * 17000 / 16384 + 512 + 0.5), 0, 1023)
    assert np.array_equal(out_b, expected_b)
    estimator_a, _ = correct.run(codes_a, codes_b, 6)
    assert not np.array_equal(estimator_a, out_a)


def test_schedule_before_and_after_the_first_block():
    """Estimator mode: block 0 and the first APPLY_DELAY samples of block 1 pass unchanged (reset words);
    block 0's words apply from sample 2^N + APPLY_DELAY on."""
    n_log2, length = 6, 64
    rng = np.random.default_rng(5)
    codes_a, codes_b = rng.integers(300, 700, 4 * length), rng.integers(100, 600, 4 * length)
    out_a, out_b = correct.run(codes_a, codes_b, n_log2)
    start = length + correct.APPLY_DELAY
    assert np.array_equal(out_a[:start], codes_a[:start]) and np.array_equal(out_b[:start], codes_b[:start])
    word = correct.estimate(codes_a, codes_b, n_log2)[0]
    lane_b = {"cen": word["mean_b"], "gain": word["gain_b"], "ref": word["mean_a"]}
    assert np.array_equal(out_b[start:2 * length + correct.APPLY_DELAY],
                          correct.correct(codes_b[start:2 * length + correct.APPLY_DELAY], lane_b))


def test_divider_is_floor_division_with_overflow_and_rounding():
    rng = np.random.default_rng(9)
    for m_a, m_b in [(1, 1), (5, 3), (2, 1), (3, 2), (2**29, 2**29 + 1), *rng.integers(1, 2**30, (200, 2))]:
        m_a, m_b = int(m_a), int(m_b)
        quotient = correct.divide(m_a, m_b)
        if m_a >= 2 * m_b:
            assert quotient >> 16 == 1
            assert correct.gain_word(m_a, m_b, 123) == correct.GAIN_MAX
        else:
            assert quotient == (m_a << 15) // m_b
            assert correct.gain_word(m_a, m_b, 123) == min((quotient + 1) >> 1, correct.GAIN_MAX)
    assert correct.gain_word(0, 5, 123) == 123 and correct.gain_word(5, 0, 123) == 123


def test_a_dead_lane_holds_the_gain():
    """Lane B stuck at one code: from its second block on M_B = 0, and the gain keeps its last word."""
    codes_a, _ = correct.tone_codes(512, 0.0371, -3)
    words = correct.estimate(codes_a, np.full(512, 300), 6)
    assert all(w["m_b"] == 0 for w in words[1:])
    assert len({w["gain_b"] for w in words}) == 1
    assert all(w["mean_b"] == 300 * 16 for w in words)


def test_quantize_is_an_ideal_ten_bit_sar():
    lsb = correct.FULL_SCALE_VPP / 1024
    assert correct.FULL_SCALE_VPP == pytest.approx(0.592)
    volts = np.array([0.0, lsb * 0.49, lsb * 0.5, -lsb * 0.51, 0.296, -0.296, 1.0, -1.0, 511.6 * lsb])
    assert list(correct.quantize(volts)) == [512, 512, 513, 511, 1023, 0, 1023, 0, 1023]
