"""Parameters of the two lanes from the model's lane run (model/decks/lanes.sp, one corner or sample).

For each lane (a: clkp, b: clkn) and each of the deck's DC levels d (v(inp) = vcm + d, v(inn) = vcm - d):
    R_bot,p(v), R_bot,n(v)   the bottom-plate switches' on-resistance at that side's input voltage
    R_top,p, R_top,n         the top-plate switches' (both sides at vcm)
    held(d)                  the held differential, top_p - top_n, in the clean cycle
    delay                    the sampling instant (top-switch gates through vcm + Vth, mean of p and n)
                             after the lane's clock edge (50 % of vdd), averaged over the levels
"""

import numpy as np

from measure.raw import load

T_LEVEL0 = 7.2e-9      # s: level 0 starts; level i at T_LEVEL0 + i TCLK
TCLK = 4e-9            # s: a lane's clock period
T_RON_A = 8.3e-9       # s: R_on read, lane A, level 0 (forced currents 7.55-8.35 ns)
T_HELD_A = 10.95e-9    # s: held value read, lane A, level 0
LANE_B = 2e-9          # s: lane B's times are lane A's plus half a period
LEVELS = (0.0, 0.2, -0.2, 0.1, -0.1)   # V a side: the deck's .params d0 .. d4
IRR = 0.5e-3           # A: the forced current
PRE = 50e-12           # s: the input read this long before the sampling instant (the top switch's turn-off
                       # draws its charge through the bottom switch at the instant itself)


def crossings(time, wave, level, rising):
    above = wave > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[idx], time[idx + 1], wave[idx], wave[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def stop_time(levels):
    """The run's stop (s) for the first `levels` levels: lane B's last read, plus 50 ps."""
    return T_HELD_A + LANE_B + (levels - 1) * TCLK + 50e-12


def lanes(raw_path, vth, vdd, levels=len(LEVELS)):
    raw = load(raw_path)
    t = raw.time
    at = lambda name, when: float(np.interp(when, t, raw[name]))
    out = {}
    for lane, clock, shift in (("a", "v(clkp)", 0.0), ("b", "v(clkn)", LANE_B)):
        vcm = at("v(vcm)", T_HELD_A)
        level = vcm + vth
        edges = crossings(t, raw[clock], vdd / 2, True)
        delays = []
        rows = []
        for i, d in enumerate(LEVELS[:levels]):
            t_ron = T_RON_A + shift + i * TCLK
            t_held = T_HELD_A + shift + i * TCLK
            edge = edges[np.argmin(np.abs(edges - (t_held - 1.95e-9)))]
            gp = crossings(t, raw[f"v(xl.x{lane}_xtp_g)"], level, False)
            gn = crossings(t, raw[f"v(xl.x{lane}_xtn_g)"], level, False)
            tp = gp[(gp > edge) & (gp < edge + 1e-9)][0]
            tn = gn[(gn > edge) & (gn < edge + 1e-9)][0]
            ts = (tp + tn) / 2
            delays.append(ts - edge)
            vinp, vinn = at("v(inp)", t_ron), at("v(inn)", t_ron)
            rows.append(dict(
                d=d, vin_p=at("v(inp)", ts - PRE), vin_n=at("v(inn)", ts - PRE),
                vside_p=(vinp + at(f"v(xl.x{lane}_bp)", t_ron)) / 2, vside_n=(vinn + at(f"v(xl.x{lane}_bn)", t_ron)) / 2,
                rbot_p=(vinp - at(f"v(xl.x{lane}_bp)", t_ron)) / IRR,
                rbot_n=(vinn - at(f"v(xl.x{lane}_bn)", t_ron)) / IRR,
                rtop_p=(at("v(vcm)", t_ron) - at(f"v(top{lane}_p)", t_ron)) / IRR,
                rtop_n=(at("v(vcm)", t_ron) - at(f"v(top{lane}_n)", t_ron)) / IRR,
                held=at(f"v(top{lane}_p)", t_held) - at(f"v(top{lane}_n)", t_held),
                pn_ps=(tp - tn) * 1e12))
        out[lane] = dict(rows=rows, delay=float(np.mean(delays)), delays=delays)
    return out
