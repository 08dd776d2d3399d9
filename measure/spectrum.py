"""Coherent-sampling spectrum of held samples: SFDR, harmonic levels, fundamental amplitude.

With N samples at fs and a tone at f = k fs / N, k prime to N, the tone falls on bin k alone and
no window is used. Power of bin j: P_j = |X_j|^2, X = rfft(x), j = 0 .. N/2.

    SFDR = 10 log10(P_k / max P_j),  j != 0 (DC), j != k        [dBc]
    harmonic h sits at bin b = h k mod N, folded to N - b above N/2; its level is 10 log10(P_b / P_k)
    fundamental amplitude A = 2 |X_k| / N (peak, in the samples' unit)

sfdr(samples, k=None, harmonics=9) -> Spectrum
coherent_bin(f_wanted, fs, n) -> k     the cycle count prime to n nearest to f_wanted n / fs
alias_bin(h, k, n) -> b               the rfft bin of harmonic h of a tone of k cycles in n samples
"""

from dataclasses import dataclass, field
from math import gcd

import numpy as np


@dataclass
class Spectrum:
    """The result of sfdr(): levels in dBc, bins of an rfft of n samples."""
    sfdr_dBc: float          # fundamental over the largest other bin, DC excluded
    k: int                   # fundamental bin
    amplitude: float         # fundamental peak amplitude, 2 |X_k| / N
    spur_bin: int            # the bin of the largest other bin
    n: int                   # number of samples
    harmonics_dBc: dict = field(default_factory=dict)  # {h: level of the aliased bin of harmonic h}, h = 2 ..
    harmonic_bins: dict = field(default_factory=dict)  # {h: its bin}; a harmonic folding onto DC or bin k is left out


def alias_bin(h, k, n):
    """The rfft bin where harmonic h of bin k lands after sampling n points: h k mod n, folded."""
    b = (h * k) % n
    return n - b if b > n // 2 else b


def sfdr(samples, k=None, harmonics=9):
    """Spectrum of one record of coherently sampled values (see the module's docstring).

    k is the fundamental's bin; without it, the largest bin other than DC is taken. Raises
    ValueError for fewer than 8 samples, non-finite values, a k outside 0 < k < N/2, or a record
    with no power outside DC and the fundamental (no spur to compare with)."""
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if x.ndim != 1 or n < 8:
        raise ValueError(f"SFDR needs a one-dimensional record of at least 8 samples, not shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError("SFDR: the samples hold NaN or infinite values")
    spectrum = np.fft.rfft(x)
    power = np.abs(spectrum) ** 2
    if k is None:
        k = 1 + int(np.argmax(power[1:]))
    k = int(k)
    if not 0 < k < n / 2:
        raise ValueError(f"SFDR: the fundamental bin {k} is not inside 0 < k < N/2 = {n / 2:g}")
    if power[k] <= 0:
        raise ValueError(f"SFDR: bin {k} holds no power")
    others = power.copy()
    others[[0, k]] = -1.0
    spur = int(np.argmax(others))
    if others[spur] <= 0:
        raise ValueError("SFDR: every bin but DC and the fundamental is exactly zero; there is no floor to compare with")
    levels, bins = {}, {}
    for h in range(2, harmonics + 1):
        b = alias_bin(h, k, n)
        if b not in (0, k):
            bins[h] = b
            levels[h] = float(_db(power[b] / power[k]))
    return Spectrum(sfdr_dBc=float(-_db(power[spur] / power[k])), k=k, amplitude=float(2 * abs(spectrum[k]) / n),
                    spur_bin=spur, n=n, harmonics_dBc=levels, harmonic_bins=bins)


def coherent_bin(f_wanted, fs, n):
    """The cycle count k prime to n nearest to f_wanted n / fs: the tone k fs / n is coherent.

    k may exceed n/2 when f_wanted is above fs/2 (a lane undersampling its input); the tone then
    lands on rfft bin alias_bin(1, k, n), and its harmonics where alias_bin(h, k, n) says. Ties go
    to the lower k."""
    if n < 4 or fs <= 0 or f_wanted <= 0:
        raise ValueError(f"coherent_bin needs n >= 4 and positive frequencies, not n={n}, fs={fs}, f={f_wanted}")
    centre = f_wanted * n / fs
    for distance in range(n + 1):
        for k in (int(np.floor(centre)) - distance, int(np.ceil(centre)) + distance):
            if k > 0 and gcd(k, n) == 1 and alias_bin(1, k, n) not in (0, n / 2):
                return k
    raise ValueError(f"coherent_bin: no cycle count prime to {n} near {centre:g}")


def _db(ratio):
    return 10 * np.log10(ratio) if ratio > 0 else -np.inf
