"""The model's noise terms: the switches' kT/C, the buffer's track-mode noise, and the sampling jitter.

    kT/C      sigma_ktc^2 = 2 k T / Cs       differential: one capacitor a side (T from the corner)
    buffer    sigma_buf                      the noise bench's buffer part (termination, buffer and CMFB
                                             into the track load, integrated across the capacitors)
    held      sigma_held = g sqrt(sigma_buf^2 + sigma_ktc^2)     g: the lane's held gain
    jitter    t_k + N(0, JITTER_RMS)         on each sampling instant

The noise bench computes kT/C by its own .noise of an RC at the corner's temperature; check() sets
the model's 2kT/Cs against it, and the model's total against the bench's vn_uVrms: the noise terms
are checked on their own, and left out of sfdr_err (review D2).
"""

import numpy as np

from model.track import CS

K_B = 1.380649e-23
# s rms: the sampling clock's aperture jitter. No block run gives it (the chain's transients have no
# noise, and the clock's own jitter comes from the chip's clock source): 0.2 ps is an assumption, the
# figure at which jitter alone limits the SNR at 240 MHz to 70 dB, above the 10-bit SAR's 62 dB.
JITTER_RMS = 0.2e-12


def ktc_uVrms(temp_c, cs=CS):
    return 1e6 * np.sqrt(2 * K_B * (temp_c + 273.15) / cs)


def held_sigma(gain, buffer_uVrms, temp_c, cs=CS):
    return abs(gain) * 1e-6 * np.hypot(buffer_uVrms, ktc_uVrms(temp_c, cs))


def check(bench, temp_c):
    """The model's kT/C and total against the noise bench's split (ratios, dB)."""
    ktc = ktc_uVrms(temp_c)
    total = np.hypot(bench["buffer_uVrms"], ktc)
    return {"ktc_uVrms": ktc, "ktc_err_dB": 20 * np.log10(ktc / bench["ktc_diff_uVrms"]),
            "noise_uVrms": total, "noise_err_dB": 20 * np.log10(total / bench["vn_uVrms"])}
