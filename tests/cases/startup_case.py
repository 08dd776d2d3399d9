"""Node waveforms of the start-up case (tests/cases/startup/run.sp), written as raw files.

The clock period is 4 ns and the clock starts at tckon = 20 ns; the run stops at 32 ns, three whole
periods later. A supply ramp has points every 1 ns (the stopped-clock bound is 5 ns) until 20 ns and
every 10 ps after; a stopped-clock run has points every 1 ns throughout. Inside every rating, with
extremes planted at known times (the printed margins of the review of the first chain, C5):
- g6n rises to 2.94 V at 25 ns: xbuf.xlsn.xms keeps VSD = 3.3 - 2.94 = 0.36 V (ls_vsd_min_V);
- d5p rises to 1.46 V at 26 ns (m5_drain_max_V);
- outn falls to 0.375 V at 27 ns (out_min_V);
- topb_n falls to 0.07 V at 28 ns (top_min_V).
planted_vgb=True also takes inp to 1.8 V at 10 ns while xm4p's source follows to 1.5 V and its drain
to 1.55 V: xm4p stays off (VGS 0.3 V, VGD 0.25 V) and sees VGB = +1.8 V > 1.6 V, the one violation.
"""

import numpy as np

from rawfile import write_raw

PERIOD, CLOCK_START, STOP = 4e-9, 20e-9, 32e-9
MARGINS = {"ls_vsd_min_V": (0.36, "xbuf.xlsn.xms", 25e-9), "m5_drain_max_V": (1.46, "xbuf.xm5p", 26e-9),
           "out_min_V": (0.375, "xbuf.xm4n", 27e-9), "top_min_V": (0.07, "topb_n of xlanes", 28e-9)}


def bump(t, centre, half_width=0.5e-9):
    return np.clip(1 - np.abs(t - centre) / half_width, 0, None)


def times(stop=STOP, stopped_step=1e-9, running_step=10e-12, clock_start=CLOCK_START):
    """Points every stopped_step until clock_start (None: throughout), every running_step after, to stop."""
    if clock_start is None:
        return np.linspace(0, stop, round(stop / stopped_step) + 1)
    before = np.linspace(0, clock_start, round(clock_start / stopped_step) + 1)
    after = clock_start + np.arange(1, round((stop - clock_start) / running_step) + 1) * running_step
    return np.concatenate([before, after[after <= stop * (1 + 1e-12)]])


def waveforms(t, planted_vgb=False):
    glitch = bump(t, 10e-9) if planted_vgb else 0 * t
    flat = 0 * t
    return {"time": t, "v(vdd33)": 3.3 + flat,
            "v(inp)": 0.6 + 1.2 * glitch, "v(inn)": 0.6 + flat,
            "v(outp)": 0.6 + 0.9 * glitch, "v(outn)": 0.6 - 0.225 * bump(t, 27e-9),
            "v(xbuf.g6p)": 2.5 + flat, "v(xbuf.g6n)": 2.5 + 0.44 * bump(t, 25e-9),
            "v(xbuf.d4p)": 1.2 + 0.35 * glitch, "v(xbuf.d4n)": 1.2 + flat,
            "v(xbuf.d5p)": 1.3 + 0.16 * bump(t, 26e-9), "v(xbuf.d5n)": 1.3 + flat,
            "v(topa_p)": 0.6 + flat, "v(topa_n)": 0.6 + flat, "v(topb_p)": 0.6 + flat,
            "v(topb_n)": 0.6 - 0.53 * bump(t, 28e-9)}


def write(path, planted_vgb=False, **options):
    return write_raw(path, waveforms(times(**options), planted_vgb))
