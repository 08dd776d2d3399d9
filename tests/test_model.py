"""The behavioural model's own cases: a planted skew, a planted offset and gain error, a planted third-order term."""

import numpy as np

from measure import spectrum
from model import chain, correct, describing, interleave
from model.tone import Periodic


def lane(delay=100e-12, gain=-0.86, offset=0.0):
    """A lane with a constant on-resistance (no distortion of its own)."""
    return dict(poly_p=np.array([0.0, 0.0, 16.0]), poly_n=np.array([0.0, 0.0, 16.0]), rtop_p=20.0, rtop_n=20.0,
                gain=gain, offset=offset, delay=delay)


def linear_buffer(freq, amp=0.1783, gain=0.86):
    return chain.buffer_out({"c0": 0.0, "a": gain, "b": 0.0, "c2": 0.0, "d2": 0.0, "c3": 0.0, "d3": 0.0}, amp, freq)


def interleaved(held):
    x = np.empty(2 * interleave.RECORD)
    x[0::2] = held["a"][-interleave.RECORD:]
    x[1::2] = held["b"][-interleave.RECORD:]
    return x


def test_skew_image_is_pi_f_dt():
    """Only a skew dt between the lanes: the image at fs/2 - fin lies at 20 log10(pi fin dt) dBc."""
    dt = 2.0e-12
    y = linear_buffer(interleave.FIN)
    held = interleave.lanes_held({"a": lane(100e-12 + dt), "b": lane(100e-12)}, y)
    x = interleaved(held)
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    k = interleave.record_cycles()
    image = interleave.RECORD - k
    measured = 10 * np.log10(power[image] / power[k])
    predicted = 20 * np.log10(np.pi * interleave.FIN * dt)
    assert abs(measured - predicted) < 0.1, (measured, predicted)


def test_correction_removes_offset_and_gain_error():
    """A planted 4 mV offset (6.9 codes) and 2 % gain error: before the correction the image at
    fs/2 - fin and the offset's tone at fs/2 stand some 40 dB above the floor. After it the image lies
    below the largest spur of the same lanes without the planted errors (the floor of the held noise and
    the 10-bit codes), and the lanes' offset difference below 1/16 code, the resolution of ti_correct's
    offset words. The rest of the corrected record's spurs are the codes' requantisation after the gain
    scaling, which the clean lanes (gain word 1.0) don't have; they are left to the SFDR figure."""
    y = linear_buffer(interleave.FIN)
    sigma = 200e-6
    clean = interleave.lanes_held({"a": lane(), "b": lane()}, y, noise_sigma=sigma, seed=1)
    planted = interleave.lanes_held({"a": lane(offset=4e-3), "b": lane(gain=-0.86 * 1.02)}, y, noise_sigma=sigma, seed=1)
    _, floor = interleave.ti_sfdr(clean)
    before, after = interleave.ti_sfdr(planted)
    codes_a, codes_b = correct.quantize(planted["a"]), correct.quantize(planted["b"])
    out_a, out_b = correct.run(codes_a, codes_b, interleave.N_LOG2)
    k, n = interleave.record_cycles(), interleave.RECORD

    def image_and_offset(a, b):
        x = np.empty(2 * n)
        x[0::2], x[1::2] = a[-n:], b[-n:]
        power = np.abs(np.fft.rfft(x - x.mean())) ** 2
        return 10 * np.log10(power[n - k] / power[k]), a[-n:].mean() - b[-n:].mean()

    image, offset = image_and_offset(codes_a, codes_b)
    assert image > -floor.sfdr_dBc + 30 and abs(offset) > 6, (image, offset)
    image, offset = image_and_offset(out_a, out_b)
    assert image < -floor.sfdr_dBc and abs(offset) < 1 / 16, (image, offset, floor.sfdr_dBc)
    assert before.sfdr_dBc < 45 and after.sfdr_dBc > before.sfdr_dBc + 25, (before.sfdr_dBc, after.sfdr_dBc)


def test_third_order_term_gives_its_hd3():
    """y = a u + c3 u^3: HD3 = c3 U^2 / (4 a) (plus the fundamental's own 3 c3 U^3 / 4), both by the
    model's chain and by describing.harmonics_dB; and a held record of it gives that HD3 after sampling."""
    coef = {"c0": 0.0, "a": 0.86, "b": 0.0, "c2": 0.0, "d2": 0.0, "c3": -0.02, "d3": 0.0}
    amp = 0.1783
    u_peak = 2 * amp
    fund = 0.86 * u_peak + 0.75 * coef["c3"] * u_peak ** 3
    predicted = 20 * np.log10(abs(coef["c3"]) * u_peak ** 3 / 4 / fund)
    y = chain.buffer_out(coef, amp, 238.80597014925374e6)
    x = np.fft.rfft(y.values) / len(y.values)
    assert abs(20 * np.log10(abs(x[3]) / abs(x[1])) - predicted) < 0.01
    _, hd3 = describing.harmonics_dB(coef, u_peak)
    assert abs(hd3 - predicted) < 0.1
    # held: 67 samples of 4 ns, 64 periods (the sfdr240 record), third harmonic on its aliased bin
    t = 1e-9 + 4e-9 * np.arange(67)
    held = y.at(t)
    result = spectrum.sfdr(held, k=spectrum.alias_bin(1, 64, 67))
    assert abs(result.harmonics_dBc[3] - predicted) < 0.01


def test_quadrature_term_is_a_phase_not_a_level():
    """d3 u^2 du gives the same HD3 level as c3 u^3 of the same size, 90 degrees from it."""
    base = {"c0": 0.0, "a": 0.86, "b": 0.0, "c2": 0.0, "d2": 0.0, "c3": 0.0, "d3": 0.0}
    u = Periodic.tone(0.3566, 238.8e6)
    ys = describing.apply(base | {"c3": -0.02}, u.values, u.quadrature())
    yd = describing.apply(base | {"d3": -0.02}, u.values, u.quadrature())
    hs, hd = np.fft.rfft(ys)[3], np.fft.rfft(yd)[3]
    assert abs(abs(hs) - abs(hd)) < 1e-6 * abs(hs)
    assert abs(abs(np.angle(hs / hd)) - np.pi / 2) < 1e-6
