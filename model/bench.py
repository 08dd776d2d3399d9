"""The `model` bench: block runs at signoff's corner or mismatch sample, the model, its figures.

    python3 -m model.bench        (a command bench: signoff sets SIGNOFF_HEADER, _NETLIST, _DIR, _SEED, _TEMP)

A corner run (no seed) runs the lanes, the buffer, the lanes' tone and the noise deck, fits the model,
runs the chain transient of the sfdr240 bench itself (benches share no results), and prints

    sfdr_err_dB      |model SFDR - chain SFDR| on the very record of sfdr240: the same tone, the same 67
                     held samples of each lane, the worse lane's SFDR of each, the model's noise and
                     jitter off (the chain's transient has none; review D2)
    sfdr_err_a_dB, sfdr_err_b_dB      the same lane by lane
    ti_sfdr_dBc      the interleaved SFDR at 240 MHz after ti_correct's correction (model/interleave.py)

A mismatch-sample run (SIGNOFF_SEED set) runs the lanes (two DC levels) and the noise deck with
mismatch, and prints ti_sfdr_dBc and the lanes' differences; the chain transient and the tone run
belong to the corner runs. Every run prints its parameters as '*' lines; a failed block run exits non-zero.
"""

import os
import sys

import numpy as np

from model import blocks, chain, describing, interleave, noise, spice

BUFFER_GAIN = 0.86      # the buffer's gain at 240 MHz for a mismatch sample, which has no tone run

TCLK0 = 1.01e-9     # s: clkp's first rise through vdd/2 in the chain's fixture (1 ns start, 20 ps edge)


def show(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}")


def lane_instants(reads, delay, tclk, first):
    """The sampling instants of a lane's held samples: the clock edge before each read, plus the delay."""
    k = np.round((reads - first - delay - 1.9e-9) / tclk)
    return first + k * tclk + delay


def model_sfdr(buf_coef, lanes, tone_fits, chain_run, buf_terms=describing.TERMS, lane_terms=describing.TERMS):
    y = chain.buffer_out(buf_coef, blocks.PIN_AMP, blocks.FIN, buf_terms)
    out = {}
    for lane, first in (("a", TCLK0), ("b", TCLK0 + chain_run["tclk"] / 2)):
        t = lane_instants(chain_run[lane]["reads"], lanes[lane]["delay"], chain_run["tclk"], first)
        h = chain.held(y, lanes[lane], t, tone_fits[lane]["coef"], lane_terms)
        k = blocks.spectrum.alias_bin(1, chain_run["k"], chain_run["n"])
        out[lane] = blocks.spectrum.sfdr(h, k=k)
    return out


def print_lanes(lanes):
    for lane in "ab":
        p = lanes[lane]
        print(f"* lane {lane.upper()}: gain {p['gain']:.5f}, offset {p['offset'] * 1e3:.3f} mV, delay {p['delay'] * 1e12:.3f} ps, "
              f"R_bot at vcm {p['rbot_mid']:.2f} ohm, R_top {p['rtop_p']:.2f} / {p['rtop_n']:.2f} ohm, "
              f"static third order of the held value {p['static_c3']:.3g} V^-2")
    a, b = lanes["a"], lanes["b"]
    show("skew_ps", (a["delay"] - b["delay"]) * 1e12)
    show("skew_abs_ps", abs(a["delay"] - b["delay"]) * 1e12)
    show("gain_mismatch_pct", 100 * (a["gain"] / b["gain"] - 1))
    show("offset_mismatch_mV", (a["offset"] - b["offset"]) * 1e3)
    tau = lambda p: (p["rbot_mid"] + (p["rtop_p"] + p["rtop_n"]) / 2) * blocks.track.CS
    show("tau_mismatch_ps", (tau(a) - tau(b)) * 1e12)


def run_ti(lanes, buf_coef, noise_bench, temp):
    """The interleaved SFDR. A mismatch sample has no tone run (the chain's transient and its tone
    belong to the corner runs): its buffer is linear, at BUFFER_GAIN; the buffer is one for both lanes,
    so its terms make no interleaving spur."""
    if buf_coef is None:
        buf_coef = dict.fromkeys(describing.TERMS, 0.0) | {"a": BUFFER_GAIN}
    y = chain.buffer_out(buf_coef, blocks.PIN_AMP, interleave.FIN)
    sigma = noise.held_sigma(np.mean([lanes["a"]["gain"], lanes["b"]["gain"]]), noise_bench["buffer_uVrms"], temp)
    held = interleave.lanes_held(lanes, y, noise_sigma=sigma, jitter_rms=noise.JITTER_RMS)
    before, after = interleave.ti_sfdr(held)
    show("ti_sfdr_raw_dBc", before.sfdr_dBc)
    show("ti_sfdr_dBc", after.sfdr_dBc)
    print(f"* interleaved record: {2 * interleave.RECORD} samples at 500 MS/s, fin {interleave.FIN / 1e6:.3f} MHz, "
          f"held noise {sigma * 1e6:.0f} uV rms, jitter {noise.JITTER_RMS * 1e12:.2f} ps rms; largest spur bin "
          f"{before.spur_bin} before, {after.spur_bin} after (image bin {interleave.RECORD - interleave.record_cycles()})")


def main():
    env = spice.environment()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    seed = os.environ.get("SIGNOFF_SEED", "")
    lanes = blocks.lanes(env, levels=2 if seed else 3)
    print_lanes(lanes)
    nb = blocks.noise(env)
    for name, value in noise.check(nb, temp).items():
        show(name, value)
    if seed:
        run_ti(lanes, None, nb, temp)
        return 0
    rlane = lanes["a"]["rbot_mid"] + (lanes["a"]["rtop_p"] + lanes["a"]["rtop_n"]) / 2
    ctrunk = blocks.trunk_capacitance(env["SIGNOFF_NETLIST"])
    buf = blocks.buffer(env, rlane, blocks.track.CS, ctrunk)
    print(f"* buffer: DC gain {buf['dc_gain']:.4f}, static c3 {buf['dc_c3']:.4g} V^-2 over the tone's swing, small-signal "
          f"-3 dB {buf['f3db'] / 1e9:.2f} GHz, gain at the tone {abs(buf['h_fin']):.4f}, output impedance at the tone "
          f"{buf['zout_fin'].real:.1f}{buf['zout_fin'].imag:+.1f}j ohm a side (load {rlane:.1f} ohm + "
          f"{blocks.track.CS * 1e12:.2f} pF, trunk {ctrunk * 1e15:.0f} fF)")
    sw = blocks.bufsw(env, lanes, ctrunk)
    rsrc = buf["zout_fin"].real
    for lane in "ab":
        lanes[lane]["rsrc"] = rsrc
    tone = blocks.lanetone(env, lanes, sw["out_amp"] / 2, rsrc)
    tone["buffer"] = sw
    for part in ("buffer", "a", "b"):
        c = tone[part]["coef"]
        name = "buffer" if part == "buffer" else f"lane {part.upper()}"
        print(f"* {name} at the tone: a {c['a']:.5f} b {c['b']:.5f} c2 {c['c2']:.4g} d2 {c['d2']:.4g} c3 {c['c3']:.4g} "
              f"d3 {c['d3']:.4g} (fit residual {tone[part]['resid'] * 1e6:.1f} uV)")
    buf_coef = sw["coef"]
    run_ti(lanes, buf_coef, nb, temp)
    ch = blocks.chain(env)
    mod = model_sfdr(buf_coef, lanes, tone, ch)
    for lane in "ab":
        show(f"chain_sfdr_{lane}_dBc", ch[lane]["sfdr"])
        show(f"sfdr_{lane}_dBc", mod[lane].sfdr_dBc)
        show(f"sfdr_err_{lane}_dB", abs(mod[lane].sfdr_dBc - ch[lane]["sfdr"]))
    chain_worst = min(ch["a"]["sfdr"], ch["b"]["sfdr"])
    model_worst = min(mod["a"].sfdr_dBc, mod["b"].sfdr_dBc)
    show("chain_sfdr_dBc", chain_worst)
    show("model_sfdr_dBc", model_worst)
    show("sfdr_err_dB", abs(model_worst - chain_worst))
    # each term's part at the record's tone: the model with one block's nonlinear terms left out
    linear = ("c0", "a", "b")
    for label, bt, lt in (("buffer only", describing.TERMS, linear), ("lanes only", linear, describing.TERMS),
                          ("static terms only", ("c0", "a", "b", "c2", "c3"), ("c0", "a", "b", "c2", "c3"))):
        part = model_sfdr(buf_coef, lanes, tone, ch, bt, lt)
        print(f"* {label}: SFDR A {part['a'].sfdr_dBc:.2f} B {part['b'].sfdr_dBc:.2f} dBc")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, blocks.held_mod.HeldError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
