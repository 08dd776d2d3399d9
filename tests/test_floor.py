"""The measurement's own floor: an ideal sample-and-hold in ngspice, read through the raw reader and
the SFDR routine, reads above 100 dBc. A case of the tests only; the product has no ideal switch."""

import numpy as np

from conftest import run_ngspice
from measure.raw import load
from measure.spectrum import alias_bin, coherent_bin, sfdr

FS, N = 250e6, 64


def test_ideal_sample_and_hold_floor(tmp_path):
    k = coherent_bin(240e6, FS, N)
    assert k * FS / N == 238.28125e6  # the tone of floor_sample_hold.sp
    run_ngspice("floor_sample_hold.sp", tmp_path)
    raw = load(tmp_path / "floor.raw", stop=260e-9)
    reads = (np.arange(N) + 1) / FS + 3.9e-9  # 3.9 ns into periods 1 .. 64, in hold; period 0 settles
    held = np.interp(reads, raw.time, raw["held"])
    result = sfdr(held)
    assert result.k == alias_bin(1, k, N)
    assert abs(result.amplitude - 0.4) < 1e-3  # the tone really was held (10 ohm x 1 pF tracks 238 MHz)
    assert result.sfdr_dBc > 100
    print(f"ideal sample-and-hold floor: SFDR {result.sfdr_dBc:.1f} dBc, amplitude {result.amplitude:.6f} V")
