"""The model's chain: the held samples of each lane for a tone at the pins.

    pin differential   u(t) = 2 A sin(w t)                       A = 0.1783 V a pin (-1 dBFS)
    buffer             y = B[u]                                  (1) with the buffer run's coefficients
    lanes' ports       e_p = vcm + y / 2,  e_n = vcm - y / 2      vcm = 0.6 V (the out_cm row holds it)
    track              w = w_p - w_n from (2)                     R_bot(v), R_top from the lanes' run, and the
                                                                  buffer's output resistance at the tone
    held sample        h_k = L[w](t_k)                            (1) with the lane's tone-run coefficients
    sampling instant   t_k = t_clock,k + delay_lane (+ jitter)    delay from the lanes' run (both clkgens)
    noise              + n_k, sigma^2 = g^2 (v_buffer^2 + 2kT/Cs)  the noise bench's split; off for sfdr_err

held(...) returns h_k; terms= leaves out the terms of (1) not named, so that each term's part shows.
"""

import numpy as np

from model import describing, track
from model.tone import Periodic

VCM = 0.6


def buffer_out(buffer_coef, pin_amp, freq, terms=describing.TERMS):
    u = Periodic.tone(2 * pin_amp, freq)
    return Periodic(describing.apply(buffer_coef, u.values, u.quadrature(), terms), freq)


def held(y, lane, instants, lane_coef=None, terms=describing.TERMS):
    """h_k of one lane at the instants, for the buffer's output y (Periodic): the ports at vcm +/- y / 2,
    w and its slope from (2), then the lane's describing function of w (lane_coef), or, for the
    interleaving runs whose lane runs have no tone, the lane's DC gain and offset: gain w + offset."""
    port_p = y.map(lambda v: VCM + v / 2).table()
    port_n = y.map(lambda v: VCM - v / 2).table()
    return held_from_ports(port_p, port_n, y.freq, lane, instants, lane_coef, terms)


def held_from_ports(port_p, port_n, freq, lane, instants, lane_coef=None, terms=describing.TERMS):
    rsrc = lane.get("rsrc", track.R_SRC)
    w, slope = track.track_at(port_p, port_n, instants, lane["poly_p"], lane["poly_n"],
                              lane["rtop_p"] + rsrc, lane["rtop_n"] + rsrc)
    if lane_coef is None:
        return lane["offset"] + lane["gain"] * w
    return describing.apply(lane_coef, w, slope / (2 * np.pi * freq), terms)


def instants(first, count, tclk, delay, jitter_rms=0.0, rng=None):
    t = first + delay + tclk * np.arange(count)
    if jitter_rms:
        t = t + rng.normal(0.0, jitter_rms, count)
    return t
