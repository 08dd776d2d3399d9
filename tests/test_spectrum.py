"""The SFDR routine recovers planted spurs; the coherent-bin helper keeps the tone on one bin."""

from math import gcd

import numpy as np
import pytest

from measure.spectrum import alias_bin, coherent_bin, sfdr

N, FS = 64, 250e6


def tone(k, n=N, amplitude=0.4, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


@pytest.mark.parametrize("n", [64, 1024])
def test_planted_third_harmonic(n):
    k = coherent_bin(30e6, FS, n)
    x = tone(k, n) + 0.4 * 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * k * np.arange(n) / n + 1.1)
    x += np.random.default_rng(1).normal(0, 0.4e-6, n)  # a floor near -110 dBc a bin at most
    result = sfdr(x)
    assert result.k == k
    assert result.sfdr_dBc == pytest.approx(70, abs=0.1)
    assert result.spur_bin == alias_bin(3, k, n)
    assert result.harmonics_dBc[3] == pytest.approx(-70, abs=0.1)
    assert result.harmonics_dBc[2] < -95
    assert result.amplitude == pytest.approx(0.4, rel=1e-4)


def test_undersampled_tone_and_its_harmonic():
    k = coherent_bin(240e6, FS, N)  # a lane sampling a 240 MHz input at 250 MS/s
    assert gcd(k, N) == 1 and abs(k * FS / N - 240e6) <= FS / N
    bin_1, bin_3 = alias_bin(1, k, N), alias_bin(3, k, N)
    x = tone(k) + 0.4 * 10 ** (-63.5 / 20) * np.sin(2 * np.pi * 3 * k * np.arange(N) / N)
    result = sfdr(x, k=bin_1)
    assert result.k == bin_1 and result.spur_bin == bin_3
    assert result.sfdr_dBc == pytest.approx(63.5, abs=0.1)


def test_largest_spur_is_not_a_harmonic():
    k = 7
    x = tone(k) + 0.4 * 10 ** (-80 / 20) * np.sin(2 * np.pi * 3 * k * np.arange(N) / N)
    x += 0.4 * 10 ** (-66 / 20) * np.cos(2 * np.pi * 12 * np.arange(N) / N)
    result = sfdr(x)
    assert result.spur_bin == 12 and result.sfdr_dBc == pytest.approx(66, abs=0.1)
    assert result.harmonics_dBc[3] == pytest.approx(-80, abs=0.1)


def test_dc_is_not_a_spur():
    x = tone(5) + 0.3 + 0.4 * 10 ** (-75 / 20) * np.sin(2 * np.pi * 10 * np.arange(N) / N)
    assert sfdr(x).sfdr_dBc == pytest.approx(75, abs=0.1)


def test_coherent_bins_are_prime_to_n():
    for f in (1e6, 30e6, 100e6, 124e6, 240e6, 1.2e9):
        k = coherent_bin(f, FS, N)
        assert gcd(k, N) == 1 and alias_bin(1, k, N) not in (0, N // 2)
        assert abs(k - f * N / FS) <= 2


def test_bad_records_fail():
    with pytest.raises(ValueError, match="NaN"):
        sfdr(np.r_[tone(7)[:-1], np.nan])
    with pytest.raises(ValueError, match="at least 8"):
        sfdr(tone(1, n=4))
    with pytest.raises(ValueError, match="not inside"):
        sfdr(tone(7), k=32)
    with pytest.raises(ValueError, match="no floor"):
        sfdr(np.tile([1.0, 0.0, -1.0, 0.0], N // 4))  # bin N/4 alone, every other bin exactly zero
