"""The model's parameters, from block runs at signoff's corner (or mismatch sample).

    lanes(env)          both clkgen instances and the lanes, five DC levels (model/decks/lanes.sp):
                        per lane R_bot(v) a side, R_top a side, gain, offset, sampling delay
    buffer(env, ...)    fe_buffer + cmfb into one lane's track load (model/decks/buffer.sp): DC transfer
                        and small-signal response
    bufsw(env, ...)     fe_buffer + cmfb into two switched lumped lanes, ideal phases, the tone
                        (model/decks/bufsw.sp): the buffer's describing function at its sampling instants
    lanetone(env, ...)  the lanes alone, ideal phases, the tone from 25 ohm (model/decks/lanetone.sp): each
                        lane's describing function, fitted on its held samples against (2)
    noise(env)          the noise bench's deck as it stands (benches/noise.sp): the buffer's and the
                        switches' kT/C parts of the track-mode noise
    chain(env)          the sfdr240 bench's deck as it stands (benches/sfdr240.sp), and measure.held's
                        reading of its record: the chain's held samples and SFDR, lane by lane
"""

import os
import re
from pathlib import Path

import numpy as np

from measure import held as held_mod
from measure import spectrum
from measure.raw import load
from model import chain as chain_model, describing, lanes_run, spice, track
from model.lanes_run import crossings, lanes as read_lanes
from model.tone import Periodic

ROOT = spice.ROOT
FIN = 238.80597014925374e6      # Hz: the sfdr240 tone (64 periods in 67 samples of 4 ns)
IDEAL_INSTANTS = (2.0125e-9, 4.0125e-9)   # s: lanes A and B sample at these + 4k ns with ideal phases
IDEAL_TCLK = 4e-9                        # (benches/phases_ideal.spice: phi1e half way down its 25 ps fall)
RECORD_FIRST = 6                # the first sample after 25 ns (the chain's tskip): k = 6, lane A at 26 ns
TONE_SAMPLES = 21               # samples a lane in the lanes' tone run
BUFSW_SAMPLES = 31              # samples a lane in the buffer's run into switched lumped lanes
STILL = ("vss", "0", "vdd12", "vcm")
PIN_AMP = 0.1783                # V: its peak a pin (-1 dBFS; 0.8 Vppd full scale)


def _number(log, name):
    m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise spice.SpiceError(f"the run printed no {name}")
    return float(m.group(1))


def lanes(env, levels=3):
    """levels: how many of the deck's DC levels to run (3 at a corner: R_bot(v) a quadratic through them;
    2 at a mismatch sample: offset, gain, R_on at vcm and the skew)."""
    stop = f"{lanes_run.stop_time(levels) * 1e9:.3f}n"
    where, log = spice.run("lanes", spice.deck("lanes.sp"), env["SIGNOFF_DIR"], env, raws=["lanes.raw"], fill={"TSTOP": stop})
    vth = _number(log, "vth_top_V")
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_lanes(where / "lanes.raw", vth, vdd, levels)
    out = {"vth": vth}
    for lane, d in data.items():
        rows = d["rows"]
        vin = np.array([r["vin_p"] - r["vin_n"] for r in rows])
        hld = np.array([r["held"] for r in rows])
        lin = np.polyfit(vin, hld, 1)
        cub = np.polyfit(vin, hld, 3) if len(rows) > 3 else [np.nan]
        fit = track.ron_fit if len(rows) > 2 else (lambda v, r: np.array([0.0, 0.0, r[0]]))
        out[lane] = dict(
            poly_p=fit([r["vside_p"] for r in rows], [r["rbot_p"] for r in rows]),
            poly_n=fit([r["vside_n"] for r in rows], [r["rbot_n"] for r in rows]),
            rtop_p=float(np.mean([r["rtop_p"] for r in rows])), rtop_n=float(np.mean([r["rtop_n"] for r in rows])),
            rbot_mid=float(np.mean([rows[0]["rbot_p"], rows[0]["rbot_n"]])),
            gain=float(lin[0]), offset=float(np.interp(0.0, vin[np.argsort(vin)], hld[np.argsort(vin)])),
            static_c3=float(cub[0]), delay=d["delay"], rows=rows)
    return out


def buffer(env, rlane, clane, ctrunk):
    params = {"fin": FIN, "amp": PIN_AMP, "rlane": rlane, "clane": clane, "ctrunk": ctrunk}
    where, log = spice.run("buffer", spice.deck("buffer.sp"), env["SIGNOFF_DIR"], env,
                           raws=["buffer_dc.raw", "buffer_ac.raw"], params=params)
    dc = load(where / "buffer_dc.raw")
    x = dc["v(inp)"] - dc["v(inn)"]
    y = dc["v(outp)"] - dc["v(outn)"]
    # the static transfer over the tone's swing (the sweep's ends, +0.5 dB over full scale, left out)
    inside = np.abs(x) <= 2 * PIN_AMP * 1.001
    dc_poly = np.polyfit(x[inside], y[inside], 3)
    ac = load(where / "buffer_ac.raw")
    f = ac.freq
    h = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(inp)"] - ac["v(inn)"])
    mag = np.abs(h)
    f3 = float(np.interp(mag[0] / np.sqrt(2), mag[::-1], f[::-1])) if mag.min() < mag[0] / np.sqrt(2) else np.nan
    z = (ac["v(outp2)"] - ac["v(outn2)"]) / 2e-3
    return dict(dc_gain=float(dc_poly[2]), dc_c3=float(dc_poly[0]), dc_c2=float(dc_poly[1]),
                ac_gain=float(mag[0]), f3db=f3, h_fin=complex(np.interp(FIN, f, h.real), np.interp(FIN, f, h.imag)),
                zout_fin=complex(np.interp(FIN, f, z.real), np.interp(FIN, f, z.imag)), zout_low=complex(z[0]))


def bufsw(env, lanes, ctrunk):
    """The buffer's describing function at the tone, as its lanes sample it: its outputs at the sampling
    instants of two switched lumped lanes (model/decks/bufsw.sp), against the pin tone, BUFSW_SAMPLES a
    lane from 25 ns (the sfdr240 record's skip)."""
    a = lanes["a"]
    params = {"fin": FIN, "amp": PIN_AMP, "rbot": a["rbot_mid"], "rtop": (a["rtop_p"] + a["rtop_n"]) / 2,
              "ctop": track.CS * (1 / abs(a["gain"]) - 1), "ctrunk": ctrunk}
    where, log = spice.run("bufsw", spice.deck("bufsw.sp"), env["SIGNOFF_DIR"], env, raws=["bufsw.raw"], params=params)
    raw = load(where / "bufsw.raw")
    omega = 2 * np.pi * FIN
    instants = np.concatenate([first + IDEAL_TCLK * np.arange(RECORD_FIRST, RECORD_FIRST + BUFSW_SAMPLES)
                               for first in IDEAL_INSTANTS])
    read = instants - 10e-12
    if read.max() > raw.time[-1]:
        raise spice.SpiceError(f"bufsw: the run stops at {raw.time[-1] * 1e9:.1f} ns, before its last sampling "
                               f"instant {read.max() * 1e9:.1f} ns")
    y = np.interp(read, raw.time, raw["v(outp)"] - raw["v(outn)"])
    u = 2 * PIN_AMP * np.sin(omega * instants)
    du = 2 * PIN_AMP * np.cos(omega * instants)
    # odd terms only: the buffer is differential; its second order lies far below the third (the
    # chain's HD2 below -94 dBc at the four corners of the sign-off run of 2bb3f5f)
    coef, resid = describing.fit(u, du, y, describing.ODD)
    amp = float(np.hypot(coef["a"], coef["b"]) * 2 * PIN_AMP)
    return dict(coef=coef, resid=resid, out_amp=amp)


def lanetone(env, lanes, asig, rsrc):
    """Each lane's describing function: its held samples in the lanes' tone run (model/decks/lanetone.sp)
    against w of (2), tracked from the ideal source through rsrc (the buffer's output resistance at the
    tone) and the switches."""
    where, log = spice.run("lanetone", spice.deck("lanetone.sp"), env["SIGNOFF_DIR"], env,
                           raws=["lanetone.raw"], params={"fin": FIN, "asig": asig, "rsrc": rsrc})
    raw = load(where / "lanetone.raw")
    t = raw.time
    vdd = float(os.environ["SIGNOFF_VDD"])
    omega = 2 * np.pi * FIN
    source_p = Periodic.tone(asig, FIN, offset=chain_model.VCM).table()
    source_n = Periodic.tone(-asig, FIN, offset=chain_model.VCM).table()
    level = float(np.mean(raw["v(vcm)"])) + lanes["vth"]
    out = {}
    for lane, first in zip("ab", IDEAL_INSTANTS):
        p = lanes[lane]
        tp = crossings(t, raw[f"v(xl.x{lane}_xtp_g)"], level, False)
        tn = crossings(t, raw[f"v(xl.x{lane}_xtn_g)"], level, False)
        phi2 = held_mod.falls(t, raw[f"v(phi{lane}2)"], vdd / 2)
        inst, vals = [], []
        for k in range(RECORD_FIRST, RECORD_FIRST + TONE_SAMPLES):
            nominal = first + IDEAL_TCLK * k
            a = tp[(tp > nominal - 0.2e-9) & (tp < nominal + 0.4e-9)]
            b = tn[(tn > nominal - 0.2e-9) & (tn < nominal + 0.4e-9)]
            fall = phi2[(phi2 > nominal) & (phi2 < nominal + IDEAL_TCLK)]
            if not (len(a) and len(b) and len(fall)) or fall[0] - held_mod.READ_BEFORE_FALL > t[-1]:
                continue
            inst.append((a[0] + b[0]) / 2)
            vals.append(np.interp(fall[0] - held_mod.READ_BEFORE_FALL, t, raw[f"v(top{lane}_p)"] - raw[f"v(top{lane}_n)"]))
        if len(inst) < TONE_SAMPLES:
            raise spice.SpiceError(f"lanetone: lane {lane.upper()} gave {len(inst)} samples, not {TONE_SAMPLES}")
        inst = np.array(inst)
        w, slope = track.track_at(source_p, source_n, inst, p["poly_p"], p["poly_n"], p["rtop_p"] + rsrc,
                                  p["rtop_n"] + rsrc)
        coef, resid = describing.fit(w, slope / omega, np.array(vals))
        out[lane] = dict(coef=coef, resid=resid, n=len(inst))
    return out


def noise(env):
    text = (ROOT / "benches" / "noise.sp").read_text()
    where, log = spice.run("noise", text, env["SIGNOFF_DIR"], env)
    return {name: _number(log, name) for name in ("buffer_uVrms", "ktc_diff_uVrms", "vn_uVrms")}


def chain(env):
    text = (ROOT / "benches" / "sfdr240.sp").read_text()
    where, log = spice.run("chain", text, env["SIGNOFF_DIR"], env, raws=["chain.raw"])
    numbers, raw = held_mod._chain(where)
    tclk, tskip, nsamp, fin, amp, vdd = held_mod.need(numbers, "tclk", "tskip", "nsamp", "fin", "amp", "vdd")
    n = int(nsamp)
    k = int(round(fin * tclk * n))
    out = {"k": k, "n": n, "tskip": tskip, "tclk": tclk, "fin": fin, "amp": amp}
    for lane in "ab":
        reads, values = held_mod.held(raw, lane, tskip, n, vdd)
        result = spectrum.sfdr(values, k=spectrum.alias_bin(1, k, n))
        out[lane] = dict(values=values, reads=reads, sfdr=result.sfdr_dBc, spectrum=result)
    return out


def trunk_capacitance(netlist):
    """Capacitance on the lanes' input port inp (F) in the extracted netlist: the capacitors from inp to
    the nodes that stay still (ground, the supply, vcm), and to inn counted twice (it moves against inp);
    those to the switches' own nodes, which follow inp in track, are left out."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if len(f) >= 4 and f[0][0] in "cC" and "inp" in (f[1], f[2]):
            other = f[2] if f[1] == "inp" else f[1]
            if other in STILL or other == "inn":
                total += (2 if other == "inn" else 1) * float(f[3])
    return total
