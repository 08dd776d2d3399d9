"""The two lanes interleaved at 500 MS/s, before and after the offset and gain correction.

Lane A samples on clkp's rising edges, lane B on clkn's, half a period later; each lane has its own
offset, gain, bandwidth (its R_on in (2)) and sampling delay (skew). A tone coherent in 1024 samples
of a lane (983 periods: 239.99 MHz) keeps the estimator's means and magnitudes exact over its blocks.
The held samples go through an ideal 10-bit SAR (model/correct.py quantize), then through ti_correct's
arithmetic (model/correct.py run, estimator mode, blocks of 2^N_LOG2 samples a lane); the record is
the last RECORD pairs, interleaved A, B, A, B: its spectrum at 500 MS/s gives the SFDR, with the
interleaving image at fs/2 - fin among the spurs.

    image of a skew dt:          -20 log10(pi fin dt)     (planted in tests/test_model.py)
    image of a gain mismatch e:  -20 log10(e / 2)
"""

import numpy as np

from measure import spectrum
from model import chain, correct

FS_LANE = 250e6
TCLK = 1 / FS_LANE
CYCLES = 983                 # tone periods in 1024 samples of a lane: fin = 983 / 1024 x 250 MHz
FIN = CYCLES / 1024 * FS_LANE
N_LOG2 = 10                  # the estimator's block: 1024 samples a lane (the tone's own period in a lane's
                             # samples, so its means and magnitudes are exact; ti_correct synthesises 16)
RECORD = 2048                # pairs in the record (4096 interleaved samples)
SEED = 20261220


def record_cycles():
    """The tone's periods in the interleaved record of 2 RECORD samples (its rfft bin)."""
    return CYCLES * RECORD // 1024


def lanes_held(lanes, y, noise_sigma=0.0, jitter_rms=0.0, seed=SEED, count=None):
    """Each lane's held samples of the buffer's output y (Periodic at FIN), count a lane."""
    rng = np.random.default_rng(seed)
    count = count or (3 << N_LOG2) + RECORD
    out = {}
    for lane, first in (("a", 0.0), ("b", TCLK / 2)):
        p = lanes[lane]
        t = chain.instants(first, count, TCLK, p["delay"], jitter_rms, rng)
        h = chain.held(y, p, t)
        if noise_sigma:
            h = h + rng.normal(0.0, noise_sigma, count)
        out[lane] = h
    return out


def sfdr(codes_a, codes_b):
    """SFDR (dBc) of the interleaved record (the last RECORD pairs)."""
    x = np.empty(2 * RECORD)
    x[0::2] = codes_a[-RECORD:]
    x[1::2] = codes_b[-RECORD:]
    return spectrum.sfdr(x, k=spectrum.alias_bin(1, record_cycles(), 2 * RECORD))


def ti_sfdr(held):
    """(before, after): the interleaved SFDR of the SAR's codes, and of ti_correct's output."""
    codes_a, codes_b = correct.quantize(held["a"]), correct.quantize(held["b"])
    before = sfdr(codes_a, codes_b)
    out_a, out_b = correct.run(codes_a, codes_b, N_LOG2)
    after = sfdr(out_a, out_b)
    return before, after
