"""ti_correct's arithmetic in numpy, bit for bit the RTL's (rtl/ti_correct.sv; its header is the text).

Every value is an integer. Codes are 10-bit offset binary, 0..1023, mid-scale 512. Centres, means and
offsets are in code/16 (4 fraction bits: 8192 is 512.0); gains are Q1.14 (16384 is 1.0). Per lane:

    d = 16 x - cen
    p = d g + ref 2^14 + 2^17
    y = clamp(p >> 18, 0, 1023)          >> is floor (numpy's shift of int64): with 2^17, round half up

    register mode:  cen = 8192 + off_L    g = gain_L                        ref = 8192
    estimator mode: cen = mean_L          g = 1.0 (lane A), gain_B (lane B)  ref = mean_A

The estimator takes blocks of L = 2^n_log2 samples a lane, counted from the first sample after reset;
in block b

    S = sum x                    mean = floor((16 S + L/2) / L)
    M = sum |16 x - mean(b-1)|   (mean(-1) = 8192, the reset word)
    gain_B = M_A / M_B           17 restoring steps of a serial divider (one overflow bit, then Q1.15),
                                 rounded half up to Q1.14, saturated at GAIN_MAX from a ratio of 2 on,
                                 and held when M_A or M_B is 0

and its words reach the sample path from sample (b + 1) L + APPLY_DELAY on. Before that (block 0 and
the first APPLY_DELAY samples of block 1) the reset words pass every code unchanged.

    quantize(volts, full_scale_vpp)             volts -> codes, an ideal 10-bit SAR
    tone_codes(n, cycles, amplitude_dbfs, ...)  two lanes of a tone with planted mismatch
    estimate(codes_a, codes_b, n_log2)          the words of each whole block
    divide(m_a, m_b), gain_word(m_a, m_b, prev) the serial divider and its rounding
    correct(codes, coeffs)                      the sample path of one lane
    run(codes_a, codes_b, n_log2, regs=None)    out_a, out_b as the RTL emits them
    readback(codes_a, codes_b, n_log2)          est_valid, est_off_a, est_off_b, est_gain_b at the end
"""

import numpy as np

# 0.8 V peak-to-peak differential at the pins (the specification's full scale) times the chain's held
# gain of 0.74 (buffer about 0.86 x the lanes' Cs/(Cs + Ctop) about 0.86):
# the SAR sees 0.592 V peak-to-peak differential at full scale.
FULL_SCALE_VPP = 0.8 * 0.74

BITS = 10
CODE_MAX = (1 << BITS) - 1        # 1023
MID = 1 << (BITS - 1)             # 512
OFF_FRAC = 4                      # fraction bits of centres, means and offsets
MID_Q = MID << OFF_FRAC           # 8192: 512.0 in code/16
OFF_MIN, OFF_MAX = -(1 << 13), (1 << 13) - 1   # the 14-bit signed offset ports
GAIN_FRAC = 14
GAIN_ONE = 1 << GAIN_FRAC         # 16384: 1.0 in Q1.14
GAIN_MAX = (1 << 15) - 1          # 32767: 1.99994, the gain's saturation
DIVIDER_STEPS = 17                # one overflow bit, then 16 bits of Q1.15
LATENCY = 5                       # cycles: a pair taken in on edge k leaves after edge k + 5
APPLY_DELAY = 39                  # block b's words apply from sample (b + 1) L + 39: M runs two edges
                                  # behind S and is read one edge later (3), the divider's 17 steps of
                                  # two cycles (34), its commit (1) and the mode mux's register (1)
N_LOG2_RANGE = (6, 20)            # the RTL's range of N_LOG2


def quantize(volts, full_scale_vpp=FULL_SCALE_VPP):
    """An ideal 10-bit SAR: code = round(v / LSB) + 512, clipped to 0..1023, LSB = full scale / 1024.

    volts is the differential input of the SAR; round half up."""
    lsb = full_scale_vpp / (1 << BITS)
    codes = np.floor(np.asarray(volts, dtype=float) / lsb + 0.5).astype(np.int64) + MID
    return np.clip(codes, 0, CODE_MAX)


def tone_codes(n, cycles, amplitude_dbfs, offsets_v=(0.0, 0.0), gains=(1.0, 1.0), full_scale_vpp=FULL_SCALE_VPP):
    """Two lanes' codes of a tone of `cycles` cycles an interleaved sample (f / 500 MHz; lane A takes
    the even samples, lane B the odd ones), amplitude in dB of the full scale's peak, each lane with
    its own offset (V, at the SAR) and gain. Returns (codes_a, codes_b), n codes each."""
    t = np.arange(2 * n)
    volts = 10 ** (amplitude_dbfs / 20) * full_scale_vpp / 2 * np.sin(2 * np.pi * cycles * t)
    lane_a = gains[0] * volts[0::2] + offsets_v[0]
    lane_b = gains[1] * volts[1::2] + offsets_v[1]
    return quantize(lane_a, full_scale_vpp), quantize(lane_b, full_scale_vpp)


def correct(codes, coeffs):
    """One lane's sample path: y = clamp((d g + ref 2^14 + 2^15) >> 16, 0, 1023), d = 4 x - cen.

    coeffs = {"cen": ..., "gain": ..., "ref": ...}, each a scalar or one value a sample."""
    shift = OFF_FRAC + GAIN_FRAC
    x = np.asarray(codes, dtype=np.int64)
    d = (x << OFF_FRAC) - np.asarray(coeffs["cen"], dtype=np.int64)
    p = d * np.asarray(coeffs["gain"], dtype=np.int64) + (np.asarray(coeffs["ref"], dtype=np.int64) << GAIN_FRAC) + (1 << (shift - 1))
    return np.clip(p >> shift, 0, CODE_MAX)


def divide(m_a, m_b):
    """The serial divider: 17 restoring steps of the remainder R (M_A at the start) against 2 M_B,
    R = (R - 2 M_B if the bit is 1, else R) << 1. Returns the 17 bits: bit 16 set means M_A >= 2 M_B
    (overflow); otherwise bits 15..0 are floor(M_A 2^15 / M_B), the ratio in Q1.15."""
    remainder, quotient = int(m_a), 0
    for _ in range(DIVIDER_STEPS):
        bit = remainder >= 2 * int(m_b)
        if bit:
            remainder -= 2 * int(m_b)
        remainder <<= 1
        quotient = (quotient << 1) | int(bit)
    return quotient


def gain_word(m_a, m_b, previous):
    """Lane B's gain in Q1.14 from the magnitude sums: (Q + 1) >> 1, saturated at GAIN_MAX; the
    previous word when either sum is 0."""
    if m_a == 0 or m_b == 0:
        return previous
    quotient = divide(m_a, m_b)
    if quotient >> 16:
        return GAIN_MAX
    return min(((quotient & 0xFFFF) + 1) >> 1, GAIN_MAX)


def estimate(codes_a, codes_b, n_log2):
    """The words of each whole block of 2^n_log2 samples, in order: a list of
    {"mean_a", "mean_b", "gain_b", "m_a", "m_b"} (means and M in code/16, gain in Q1.14)."""
    if not N_LOG2_RANGE[0] <= n_log2 <= N_LOG2_RANGE[1]:
        raise ValueError(f"n_log2 = {n_log2} is outside the RTL's {N_LOG2_RANGE[0]}..{N_LOG2_RANGE[1]}")
    length = 1 << n_log2
    a = np.asarray(codes_a, dtype=np.int64)
    b = np.asarray(codes_b, dtype=np.int64)
    previous_a, previous_b, gain_b = MID_Q, MID_Q, GAIN_ONE
    words = []
    for start in range(0, min(len(a), len(b)) - length + 1, length):
        xa, xb = a[start:start + length], b[start:start + length]
        mean_a = ((int(xa.sum()) << OFF_FRAC) + length // 2) >> n_log2
        mean_b = ((int(xb.sum()) << OFF_FRAC) + length // 2) >> n_log2
        m_a = int(np.abs((xa << OFF_FRAC) - previous_a).sum())
        m_b = int(np.abs((xb << OFF_FRAC) - previous_b).sum())
        gain_b = gain_word(m_a, m_b, gain_b)
        words.append({"mean_a": mean_a, "mean_b": mean_b, "gain_b": gain_b, "m_a": m_a, "m_b": m_b})
        previous_a, previous_b = mean_a, mean_b
    return words


def register_coeffs(regs):
    """Register mode's words: regs = {"off_a", "off_b" (code/16, signed), "gain_a", "gain_b" (Q1.14)}."""
    for lane in "ab":
        if not OFF_MIN <= regs[f"off_{lane}"] <= OFF_MAX or not 0 <= regs[f"gain_{lane}"] <= GAIN_MAX:
            raise ValueError(f"register words out of their ports' range: {regs}")
    return ({"cen": MID_Q + regs["off_a"], "gain": regs["gain_a"], "ref": MID_Q},
            {"cen": MID_Q + regs["off_b"], "gain": regs["gain_b"], "ref": MID_Q})


def estimator_coeffs(n, words, n_log2):
    """Estimator mode's words for each of n samples: the reset words, then block b's from sample
    (b + 1) 2^n_log2 + APPLY_DELAY on."""
    cen_a = np.full(n, MID_Q, dtype=np.int64)
    cen_b = np.full(n, MID_Q, dtype=np.int64)
    gain_b = np.full(n, GAIN_ONE, dtype=np.int64)
    for block, word in enumerate(words):
        start = ((block + 1) << n_log2) + APPLY_DELAY
        cen_a[start:], cen_b[start:], gain_b[start:] = word["mean_a"], word["mean_b"], word["gain_b"]
    return ({"cen": cen_a, "gain": GAIN_ONE, "ref": cen_a},
            {"cen": cen_b, "gain": gain_b, "ref": cen_a})


def run(codes_a, codes_b, n_log2, regs=None):
    """out_a, out_b for each input pair, as the RTL emits them: out[i] leaves LATENCY cycles after the
    edge that takes pair i in (pair 0 is taken on the first edge after reset). regs = None is
    estimator mode; otherwise register mode with regs' words, held from reset on (the estimator still
    runs behind them: readback())."""
    a = np.asarray(codes_a, dtype=np.int64)
    b = np.asarray(codes_b, dtype=np.int64)
    if a.shape != b.shape or a.ndim != 1:
        raise ValueError("run needs two one-dimensional code streams of one length")
    if np.any((a < 0) | (a > CODE_MAX) | (b < 0) | (b > CODE_MAX)):
        raise ValueError("codes outside 0..1023")
    if regs is None:
        lane_a, lane_b = estimator_coeffs(len(a), estimate(a, b, n_log2), n_log2)
    else:
        estimate(a, b, n_log2)   # the range check of n_log2, as the RTL's elaboration does
        lane_a, lane_b = register_coeffs(regs)
    return correct(a, lane_a), correct(b, lane_b)


def readback(codes_a, codes_b, n_log2):
    """(est_valid, est_off_a, est_off_b, est_gain_b) once the last whole block has been committed
    (APPLY_DELAY cycles after it, before another block ends)."""
    words = estimate(codes_a, codes_b, n_log2)
    if not words:
        return 0, 0, 0, GAIN_ONE
    last = words[-1]
    return 1, last["mean_a"] - MID_Q, last["mean_b"] - MID_Q, last["gain_b"]
