"""The node waveforms of the ratings case (tests/cases/ratings/run.sp), written as a raw file.

Clock period 4 ns, 10 periods, a point every 10 ps. Planted excursions, and nothing else beyond a rating:
- y rises from 0.6 V to 1.9 V at 22 ns: xdut.xm1 (lv nMOS, source and bulk at ground) sees
  VDS = VDB = +1.9 V > 1.6 V at 22 ns. xdut.xm2 (hv pMOS on 3.3 V) stays inside 3.0 V and 3.63 V.
- g is 2.1 V in the first half of each period (xm3 on, VGS = 1.1 V: its VGB of 2.1 V is not counted)
  and 0 V in the second; at 35 ns a glitch takes g to 1.8 V while p rises to 1.5 V: xm3 stays off
  (VGS <= 0.3 V) and sees VGB = +1.8 V > 1.6 V at 35 ns.
"""

import numpy as np

from rawfile import write_raw

PERIOD, PERIODS, STEP = 4e-9, 10, 10e-12
EXPECTED = {("xdut.xm1", "VDS"): (1.9, 22e-9), ("xdut.xm1", "VDB"): (1.9, 22e-9), ("xm3", "VGB"): (1.8, 35e-9)}


def triangle(t, centre, half_width):
    return np.clip(1 - np.abs(t - centre) / half_width, 0, None)


def waveforms(stop=PERIOD * PERIODS, start=0.0, planted=True):
    t = np.arange(round((stop - start) / STEP) + 1) * STEP + start
    phase = np.mod(t, PERIOD) / PERIOD
    gate = 2.1 * np.clip(np.minimum(phase, 0.5 - phase) / 0.005 + 0.5, 0, 1)  # 20 ps edges at 0 and T/2
    bump = triangle(t, 22e-9, 1e-9) if planted else 0 * t
    glitch = triangle(t, 35e-9, 0.2e-9) if planted else 0 * t
    return {"time": t, "v(a)": 0.9 + 0 * t, "v(b)": 2.0 + 0 * t, "v(vdd33)": 3.3 + 0 * t,
            "v(y)": 0.6 + 1.3 * bump, "v(g)": np.maximum(gate, 1.8 * glitch), "v(p)": 1.0 + 0.5 * glitch}


def write(path, **options):
    return write_raw(path, waveforms(**options))
