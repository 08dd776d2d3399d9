"""A lane in track: each side's sampling capacitor charged through its switches, R_on moving with the signal.

Each side s (p, n) of a lane, from its port at voltage e_s(t) (the buffer's output), through the bottom
switch R_bot,s(v) and the top-plate switch R_top,s to vcm, into the sampling capacitor Cs:

    Cs dw_s/dt = (e_s - w_s) / (R_bot,s(w_s) + R_top,s)                                   (2)

w_s is the capacitor's voltage plus vcm (the top plate sits at vcm through R_top), so w_p - w_n is what
the lane holds at its sampling instant, times Cs / (Cs + Ctop) and inverted (the lane's gain, which the
lane's own describing function carries). R_bot,s(v) is the bottom switch's on-resistance against its
side's voltage, a quadratic through the lane run's five DC levels (the bootstrap keeps V_GS nearly
constant, so what moves R_on is the body effect and the boosted gate's charge sharing). The top switch
sits at vcm: one value a side. The port's own capacitances and the bottom plate's parasitic are left
out (the trunk and the plate carry some 0.1-0.2 pF beside Cs's 0.5 pF; they move the bandwidth a little
and the distortion less, since their charge is not sampled).

(2) is integrated, for each sampling instant t_k, over the WINDOW before it (RK4, 1 ps steps), from
w = e at the window's start: WINDOW is some 20 track time constants, so the start is forgotten and
only the port's waveform just before the instant counts, as for a lane that has tracked since its
switches closed (1.6 ns and more). track_at() returns w_p - w_n at the instants and its time
derivative, (e - w) / tau, which the lane's describing function takes as its quadrature.
"""

import numpy as np

from model.tone import N_GRID, Periodic

CS = 0.5e-12        # F: the sampling capacitor (architecture: 0.5 pF a side; cap_cmim 18.2 um square)
STEP = 1e-12        # s: RK4 step, some 1/20 of the track time constant (about 20 ps)
WINDOW = 0.4e-9     # s: integrated before each instant, some 20 track time constants
R_SRC = 25.0        # ohm: the source a lane is driven from where no buffer run gives it (a mismatch sample):
                    # the buffer's output-resistance budget (architecture, budgets). At a corner the model
                    # takes the buffer's output resistance at the tone from the buffer run (25.0-29.8 ohm)


def ron_fit(volts, ohms):
    """Quadratic R_on(v) through the lane run's levels: coefficients for np.polyval."""
    return np.polyfit(np.asarray(volts, float), np.asarray(ohms, float), 2)


def tau(poly_bot, r_top, v, cs=CS):
    return (np.polyval(poly_bot, v) + r_top) * cs


def track_at(port_p, port_n, instants, poly_p, poly_n, rtop_p, rtop_n, cs=CS):
    """w_p - w_n of (2) at each instant, and its time derivative. port_p, port_n: callables giving each
    side's port voltage at an array of times."""
    t_end = np.asarray(instants, float)
    steps = int(round(WINDOW / STEP))
    polys, rtop = (poly_p, poly_n), (rtop_p, rtop_n)
    out, slope_end = [], []
    for side, port in enumerate((port_p, port_n)):
        e = lambda t: port(t)
        slope = lambda w, ee: (ee - w) / ((np.polyval(polys[side], w) + rtop[side]) * cs)
        t = t_end - WINDOW
        w = e(t)
        for _ in range(steps):
            e0, e1, e2 = e(t), e(t + STEP / 2), e(t + STEP)
            k1 = slope(w, e0)
            k2 = slope(w + STEP / 2 * k1, e1)
            k3 = slope(w + STEP / 2 * k2, e1)
            k4 = slope(w + STEP * k3, e2)
            w = w + STEP / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t = t + STEP
        out.append(w)
        slope_end.append(slope(w, e(t_end)))
    return out[0] - out[1], slope_end[0] - slope_end[1]
