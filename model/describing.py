"""A block's weakly nonlinear response to one tone, as the model writes it (a describing function).

For an input u(t) = U cos(w t + phi), with du = (du/dt) / w (the input's quadrature, same amplitude),

    y = c0 + a u + b du + c2 u^2 + d2 u du + c3 u^3 + d3 u^2 du                       (1)

a and b are the block's gain and phase at w (y1 = U (a - j b) in phasors against u's); c2, c3 are
the static second- and third-order terms and d2, d3 the same orders at speed: the part of the
second and third harmonics in quadrature with the static one, which a resistance or a current that
moves with the signal against a capacitance gives (i = C dv/dt). In phasors against u's,
    y2 = U^2 (c2 - j d2) / 2,   y3 = U^3 (c3 - j d3) / 4.
A DC sweep sees c2, c3 only; a tone at w sees all, and the terms hold at that w, not between.

fit(u, du, y, terms) -> coefficients: least squares of (1) over the samples given (a waveform's
points, or a lane's held samples against its input at each instant); terms left out are 0.
"""

import numpy as np

TERMS = ("c0", "a", "b", "c2", "d2", "c3", "d3")
ODD = ("c0", "a", "b", "c3", "d3")     # a differential block without its sides' mismatch


def basis(u, du):
    u, du = np.asarray(u, float), np.asarray(du, float)
    return np.stack([np.ones_like(u), u, du, u * u, u * du, u ** 3, u * u * du], axis=1)


def fit(u, du, y, terms=TERMS):
    """Coefficients of (1), and the rms of what (1) leaves (V). terms: those fitted (the rest are 0)."""
    keep = [i for i, t in enumerate(TERMS) if t in terms]
    m = basis(u, du)[:, keep]
    coef, *_ = np.linalg.lstsq(m, np.asarray(y, float), rcond=None)
    resid = np.asarray(y, float) - m @ coef
    out = dict.fromkeys(TERMS, 0.0)
    out.update({TERMS[i]: float(c) for i, c in zip(keep, coef)})
    return out, float(np.sqrt(np.mean(resid ** 2)))


def apply(coef, u, du, terms=TERMS):
    """y of (1), with only the named terms (the others left out)."""
    m = basis(u, du)
    return sum(coef[t] * m[:, i] for i, t in enumerate(TERMS) if t in terms)


def harmonics_dB(coef, amplitude):
    """Second and third harmonic of (1) for an input of that amplitude, dB against the fundamental."""
    fund = amplitude * abs(complex(coef["a"], -coef["b"]))
    h2 = amplitude ** 2 / 2 * abs(complex(coef["c2"], -coef["d2"]))
    h3 = amplitude ** 3 / 4 * abs(complex(coef["c3"], -coef["d3"]))
    db = lambda x: 20 * np.log10(x / fund) if x > 0 else -np.inf
    return db(h2), db(h3)
