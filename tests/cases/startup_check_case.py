"""Node waveforms of the start-up check case (tests/cases/startup_check/run.sp), written as raw files.

The bias arrives at tib = 20 ns, the clock starts at tckon = 60 ns and the pins step by 2 vdc = 0.2 V
at tin = 64 ns; the run stops at 69.5 ns, before lane A's third hold ends. Points every 1 ns until
60 ns and every 10 ps after. Lane A holds from 100 ps after each clkp rise (tckon + k tclk) for
1.9 ns, lane B from 100 ps after each clkn rise; the one hold that starts after tsample = 65 ns and
ends in the run is lane B's, 66.1 to 68 ns, read at 67.895 ns. A run's planted values (RUNS) are
those at tckon; the output common mode falls from 0.75 V to 0.40 V at 25 ns, rises to `near` at
45 ns and reaches its final `cm` at 50 ns.
"""

import numpy as np

from rawfile import write_raw

TCKON, TIN, STOP, VDD = 60e-9, 64e-9, 69.5e-9, 1.2
OPERATING_POINT = {"ctl": 0.700, "vbh": 0.650}
RUNS = {
    "ramp33": {"standby": 0.5e-6, "nob": 0.03, "ctl": 0.712, "vbh": 0.655, "cm": 0.610, "near": 0.58,
               "held_b": -0.130},
    "ramp12": {"standby": -0.8e-6, "nob": 0.05, "ctl": 0.680, "vbh": 0.652, "cm": 0.585, "near": 0.70,
               "held_b": -0.150},
}
# the common mode's last entry into the band: ramp33 from below (0.57 V) at 25 + 20 x 0.17 / 0.18 ns,
# ramp12 from above (0.63 V, on its way from 0.70 to 0.585 V) at 45 + 5 x 0.07 / 0.115 ns
SETTLE_US = {"ramp33": (25e-9 + 20e-9 * 0.17 / 0.18 - 20e-9) * 1e6, "ramp12": (45e-9 + 5e-9 * 0.07 / 0.115 - 20e-9) * 1e6}
# the figures that RUNS give: the worst over both runs (each checked by hand)
EXPECTED = {"standby_uA": 0.8, "pulldown_V": 0.05, "ctl_err_mV": 20.0, "vbh_err_mV": 5.0, "cm_err_mV": 15.0,
            # lane B against -0.69 x 0.2 V: 20 log10(0.150 / 0.138) and 20 log10(0.130 / 0.138)
            "held_err_dB": 20 * np.log10(0.150 / 0.138),
            "cm_settle_us": SETTLE_US["ramp12"]}


def times(stop=STOP):
    before = np.linspace(0, TCKON, 61)
    after = TCKON + np.arange(1, round((stop - TCKON) / 10e-12) + 1) * 10e-12
    return np.concatenate([before, after[after <= stop * (1 + 1e-12)]])


def hold(t, first):
    """1.2 V from 100 ps after each edge first + k tclk for 1.9 ns, else 0 (10 ps edges)."""
    phase = np.where(t >= first, np.mod(t - first, 4e-9), -1.0)
    high = (phase >= 0.11e-9) & (phase <= 1.99e-9)
    edge = np.clip(np.minimum(phase - 0.1e-9, 2e-9 - phase) / 10e-12, 0, 1)
    return VDD * np.where(high, 1.0, edge * (phase >= 0))


def waveforms(name, t, held_a=-0.138, swap=1.0, final=None):
    run = RUNS[name]
    cm = np.interp(t, [0, 20e-9, 25e-9, 45e-9, 50e-9], [0.75, 0.75, 0.40, run["near"], final or run["cm"]])
    step = np.clip((t - TIN) / 100e-12, 0, 1)
    held = {"a": held_a, "b": run["held_b"] * swap}
    plates = {}
    for lane, first in (("a", TCKON), ("b", TCKON + 2e-9)):
        holding = hold(t, first) > VDD / 2
        plates[lane] = np.where(holding & (t > TIN), held[lane], 0.0)
    return {"time": t, "v(vdd33)": 3.3 + 0 * t, "v(vdd12)": VDD + 0 * t,
            "v(inp)": 0.6 + 0.1 * step, "v(inn)": 0.6 - 0.1 * step,
            "v(xdut.outp)": cm + 0.086 * step, "v(xdut.outn)": cm - 0.086 * step,
            "v(xdut.ctl)": np.interp(t, [0, 20e-9, 40e-9], [0.0, 0.0, run["ctl"]]),
            "v(xdut.xbuf.nob)": np.where(t < 20e-9, 1.3, run["nob"]),
            "i(@n.xdut.xbuf.xmsb.nsg13_hv_nmos[ids])": np.interp(t, [0, 20e-9, TCKON], [30e-6, 30e-6, run["standby"]]),
            "v(xdut.xlanes.vbh)": np.interp(t, [0, 10e-9], [0.0, run["vbh"]]),
            "v(topa_p)": 0.6 + plates["a"] / 2, "v(topa_n)": 0.6 - plates["a"] / 2,
            "v(topb_p)": 0.6 + plates["b"] / 2, "v(topb_n)": 0.6 - plates["b"] / 2,
            "v(xdut.phia2)": hold(t, TCKON), "v(xdut.phib2)": hold(t, TCKON + 2e-9)}


def write(folder, name, stop=STOP, drop=(), **options):
    columns = waveforms(name, times(stop), **options)
    for vector in drop:
        del columns[vector]
    return write_raw(folder / f"{name}.raw", columns)


def write_operating_point(folder, name="op", plotname="Operating Point", **levels):
    values = OPERATING_POINT | levels
    columns = {"v(vdd33)": [3.3], "v(xdut.ctl)": [values["ctl"]], "v(xdut.xlanes.vbh)": [values["vbh"]]}
    return write_raw(folder / f"{name}.raw", columns, plotname=plotname)
