"""One periodic waveform of the model: a tone and what the blocks make of it, on a grid of one period.

A coherent record (the sfdr240 tone: 64 periods in 67 samples of 4 ns) repeats every period of the
tone, so each block's output is a periodic waveform: it is kept as N points of one period, and read
at any instant by Fourier interpolation, with its derivative from the same series.
"""

import numpy as np

N_GRID = 512


class Periodic:
    """A real periodic waveform given by its values on a uniform grid of one period."""

    def __init__(self, values, freq):
        self.values = np.asarray(values, float)
        self.freq = freq
        self.spectrum = np.fft.rfft(self.values) / len(self.values)

    @classmethod
    def tone(cls, amplitude, freq, phase=0.0, offset=0.0, n=N_GRID):
        t = np.arange(n) / (n * freq)
        return cls(offset + amplitude * np.sin(2 * np.pi * freq * t + phase), freq)

    def grid(self):
        n = len(self.values)
        return np.arange(n) / (n * self.freq)

    def at(self, t, derivative=0):
        """Values (or d^k/dt^k of them) at times t (s)."""
        t = np.atleast_1d(np.asarray(t, float))
        n = len(self.values)
        k = np.arange(len(self.spectrum))
        w = 2 * np.pi * self.freq * k
        c = self.spectrum * (1j * w) ** derivative
        weight = np.where((k == 0) | ((n % 2 == 0) & (k == n // 2)), 1.0, 2.0)
        return np.real(np.exp(1j * np.outer(t, w)) @ (c * weight))

    def table(self, points=16384):
        """A callable of t: linear interpolation on a fine grid of one period (0.26 ps at 240 MHz:
        some 5 nV from the Fourier series at full swing), for the many reads of the track integration."""
        t = np.arange(points) / (points * self.freq)
        values = self.at(t)
        period = 1 / self.freq
        return lambda times: np.interp(np.mod(times, period), t, values, period=period)

    def quadrature(self):
        """(du/dt) / w on the grid: the du of the describing function."""
        return self.at(self.grid(), 1) / (2 * np.pi * self.freq)

    def map(self, fn):
        return Periodic(fn(self.values), self.freq)
