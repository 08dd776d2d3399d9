"""The logic bench: ti_correct's RTL against its Python twin, bit for bit (a command bench).

    python3 benches/ti_correct.py [FOLDER]        (signoff runs it with $SIGNOFF_DIR set)

For each case in tests/cases/ti_correct/*.toml it makes the two lanes' input codes and the expected
outputs with model/correct.py, writes CASE.in and CASE.expected in the run folder ($SIGNOFF_DIR, else
FOLDER), plays CASE.in through rtl/tb/ti_correct_tb.sv under Icarus Verilog (iverilog -g2012, vvp) and
under Verilator (--binary), one build of each per N_LOG2 (after a clean `verilator --lint-only -Wall`
of ti_correct at that N_LOG2), and compares each simulator's CASE.SIM.out with the model: every output
pair, the latency (the edge after which out_valid was first high) and the estimator's read-back words
after the last block. It prints the simulators' versions as a comment, and, as figures,

    cases = M         cases run
    failures = N      over cases and simulators: output pairs that differ, plus one for a wrong
                      latency and one for wrong read-back words

and a comment line a case: how many pairs differ in each simulator and, for a tone, the interleaving
spurs (image at fs/2 - fin, offset spur at fs/2) and the SFDR of the interleaved record, on the raw
codes and on the RTL's output, over the case's coherent window (its last pairs).

It exits non-zero, printing no figures, when a tool is missing, a build or a simulation fails, or an
output file is short or garbled: a check that can't run is never a pass or a zero.

A case file says what it tests (about), n_log2, samples (a lane; a multiple of 2^n_log2), mode
("estimator" or "registers", with a [registers] table of the words off_a, off_b in code/16 and gain_a,
gain_b in Q1.14) and a [stimulus]:
    kind = "tone":   f_mhz (the coherent tone nearest it: k prime to the window's 2 W interleaved
                     samples at 500 MS/s), amplitude_dbfs, offset_mv = [A, B] and gain = [A, B] at the
                     SAR, window = W (pairs, default samples) over which the tone is coherent, and
                     stuck_b = CODE to hold lane B at one code (a dead lane)
    kind = "levels": a = [[code, count], ...] and b = ..., each lane's runs repeated to fill samples
    kind = "random": seed, a = [lo, hi], b = [lo, hi], uniform codes; swap_every = K swaps the two
                     ranges every K samples
"""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import coherent_bin, sfdr  # noqa: E402
from model import correct  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ti_correct"
RTL = [ROOT / "rtl" / "ti_correct.sv", ROOT / "rtl" / "tb" / "ti_correct_tb.sv"]
TOP = "ti_correct_tb"
FS_INTERLEAVED = 500e6
TIMEOUT_S = 600


class BenchError(Exception):
    """Something that stops the bench from judging: it exits non-zero."""


def run_tool(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: timed out after {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    flagged = [line for line in output.splitlines() if line.lstrip().upper().startswith(("FATAL", "ERROR", "%ERROR"))]
    if done.returncode != 0 or flagged:
        raise BenchError(f"{what} failed (exit {done.returncode}):\n{output[-3000:]}")
    return output


def load_case(path):
    with open(path, "rb") as handle:
        case = tomllib.load(handle)
    for key in ("about", "n_log2", "samples", "mode", "stimulus"):
        if key not in case:
            raise BenchError(f"{path.name}: no '{key}'")
    if case["samples"] % (1 << case["n_log2"]):
        raise BenchError(f"{path.name}: samples must be a multiple of 2^n_log2 (the bench reads the estimator's "
                         "words after the last whole block)")
    if case["mode"] not in ("estimator", "registers"):
        raise BenchError(f"{path.name}: mode is 'estimator' or 'registers'")
    case["name"] = path.stem
    return case


def stimulus(case):
    """(codes_a, codes_b, tone) for a case; tone = (k, window) for a coherent tone, else None."""
    n, spec = case["samples"], case["stimulus"]
    if spec["kind"] == "tone":
        window = spec.get("window", n)
        if window > n:
            raise BenchError(f"{case['name']}: the window is longer than the record")
        k = coherent_bin(spec["f_mhz"] * 1e6, FS_INTERLEAVED, 2 * window)
        offsets = [v * 1e-3 for v in spec.get("offset_mv", [0.0, 0.0])]
        a, b = correct.tone_codes(n, k / (2 * window), spec["amplitude_dbfs"], offsets, spec.get("gain", [1.0, 1.0]))
        if "stuck_b" in spec:
            return a, np.full(n, int(spec["stuck_b"]), dtype=np.int64), None
        return a, b, (k, window)
    if spec["kind"] == "levels":
        lanes = []
        for lane in ("a", "b"):
            pattern = np.concatenate([np.full(count, code) for code, count in spec[lane]])
            lanes.append(np.resize(pattern, n).astype(np.int64))
        return lanes[0], lanes[1], None
    if spec["kind"] == "random":
        rng = np.random.default_rng(spec["seed"])
        a = rng.integers(spec["a"][0], spec["a"][1] + 1, n)
        b = rng.integers(spec["b"][0], spec["b"][1] + 1, n)
        every = spec.get("swap_every", n)
        swapped = (np.arange(n) // every) % 2 == 1
        a_swapped = rng.integers(spec["b"][0], spec["b"][1] + 1, n)
        b_swapped = rng.integers(spec["a"][0], spec["a"][1] + 1, n)
        return np.where(swapped, a_swapped, a), np.where(swapped, b_swapped, b), None
    raise BenchError(f"{case['name']}: unknown stimulus kind {spec['kind']!r}")


def registers(case):
    if case["mode"] != "registers":
        return None
    regs = case.get("registers")
    if not regs:
        raise BenchError(f"{case['name']}: register mode needs a [registers] table")
    return {key: int(regs[key]) for key in ("off_a", "off_b", "gain_a", "gain_b")}


def write_input(path, codes_a, codes_b, regs):
    words = regs or {"off_a": 0, "off_b": 0, "gain_a": 0, "gain_b": 0}
    lines = [f"{int(regs is not None)} {words['off_a']} {words['off_b']} {words['gain_a']} {words['gain_b']} {len(codes_a)}"]
    lines += [f"{a} {b}" for a, b in zip(codes_a, codes_b)]
    path.write_text("\n".join(lines) + "\n")


def read_output(path, n):
    """(pairs as an n x 2 array, latency, read-back words) from a simulator's output file."""
    if not path.is_file():
        raise BenchError(f"{path.name}: the simulation wrote no output file")
    lines = path.read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) != n + 2:
        raise BenchError(f"{path.name}: {len(lines)} lines, not the {n} pairs and 2 trailer lines expected (short or long)")
    try:
        pairs = np.array([[int(v) for v in line.split()] for line in lines[:n]], dtype=np.int64)
        tag, latency = lines[n].split()
        est = lines[n + 1].split()
        if pairs.shape != (n, 2) or tag != "latency" or est[0] != "est" or len(est) != 5:
            raise ValueError("layout")
        return pairs, int(latency), tuple(int(v) for v in est[1:])
    except ValueError:
        raise BenchError(f"{path.name}: garbled (not the pairs, 'latency K', 'est V A B G')") from None


def build(folder, n_log2, simulators):
    """One binary of the testbench per simulator for this N_LOG2; returns {simulator: command prefix}."""
    sources = [str(p) for p in RTL]
    runners = {}
    if "icarus" in simulators:
        image = folder / f"tb_n{n_log2}.vvp"
        run_tool(["iverilog", "-g2012", "-Wall", f"-P{TOP}.N_LOG2={n_log2}", "-s", TOP, "-o", str(image), *sources],
                 folder, f"iverilog (N_LOG2 = {n_log2})")
        runners["icarus"] = ["vvp", "-n", str(image)]
    if "verilator" in simulators:
        objects = folder / f"obj_n{n_log2}"
        run_tool(["verilator", "--lint-only", "-Wall", f"-GN_LOG2={n_log2}", sources[0]], folder,
                 f"verilator -Wall lint of ti_correct (N_LOG2 = {n_log2})")
        run_tool(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", f"-GN_LOG2={n_log2}",
                  "--top-module", TOP, "-j", "2", "--Mdir", str(objects), "-o", "tb", "-CFLAGS", "-O1", *sources],
                 folder, f"verilator (N_LOG2 = {n_log2})")
        runners["verilator"] = [str(objects / "tb")]
    return runners


def spur_levels(codes_a, codes_b, tone):
    """(image, fs/2, SFDR) in dBc of the interleaved record over the tone's window (the last pairs)."""
    k, window = tone
    record = np.empty(2 * window)
    record[0::2], record[1::2] = codes_a[-window:], codes_b[-window:]
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    bin_k = k % (2 * window)
    bin_k = 2 * window - bin_k if bin_k > window else bin_k
    levels = [10 * np.log10(max(spectrum[b], 1e-30) / spectrum[bin_k]) for b in (window - bin_k, window)]
    return levels[0], levels[1], sfdr(record, bin_k).sfdr_dBc


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cases", default=str(CASES), help="folder of case files")
    parser.add_argument("--only", nargs="*", help="case names (file stems) to run")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give one or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulators = ("icarus", "verilator")
    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    versions = "; ".join(run_tool(command, folder, " ".join(command)).strip().splitlines()[0]
                         for command in (["iverilog", "-V"], ["verilator", "--version"]))

    paths = sorted(Path(args.cases).glob("*.toml"))
    if args.only:
        paths = [p for p in paths if p.stem in args.only]
    if not paths:
        raise BenchError(f"no case files in {args.cases}")
    cases = [load_case(p) for p in paths]

    runners = {n: build(folder, n, simulators) for n in sorted({c["n_log2"] for c in cases})}
    failures, report = 0, []
    for case in cases:
        name, n_log2, n = case["name"], case["n_log2"], case["samples"]
        codes_a, codes_b, tone = stimulus(case)
        regs = registers(case)
        out_a, out_b = correct.run(codes_a, codes_b, n_log2, regs)
        words = correct.readback(codes_a, codes_b, n_log2)
        write_input(folder / f"{name}.in", codes_a, codes_b, regs)
        (folder / f"{name}.expected").write_text(
            "\n".join(f"{a} {b}" for a, b in zip(out_a, out_b)) + f"\nlatency {correct.LATENCY}\nest {' '.join(map(str, words))}\n")
        expected = np.column_stack([out_a, out_b])
        notes = []
        for simulator, prefix in runners[n_log2].items():
            out_file = folder / f"{name}.{simulator}.out"
            out_file.unlink(missing_ok=True)
            run_tool([*prefix, f"+in={folder / (name + '.in')}", f"+out={out_file}"], folder, f"{simulator} on {name}")
            pairs, latency, est = read_output(out_file, n)
            differ = int(np.count_nonzero(np.any(pairs != expected, axis=1)))
            wrong = differ + int(latency != correct.LATENCY) + int(est != words)
            failures += wrong
            text = f"{simulator} {differ} of {n} pairs differ"
            if latency != correct.LATENCY:
                text += f", latency {latency} against {correct.LATENCY}"
            if est != words:
                text += f", read-back {est} against {words}"
            notes.append(text)
            if simulator == "icarus":
                rtl_a, rtl_b = pairs[:, 0], pairs[:, 1]
        line = f"# {name} (N_LOG2 {n_log2}, {case['mode']}): " + "; ".join(notes)
        if tone is not None:
            before, after = spur_levels(codes_a, codes_b, tone), spur_levels(rtl_a, rtl_b, tone)
            line += ("; over the last {} pairs, image {:.1f} -> {:.1f} dBc, fs/2 {:.1f} -> {:.1f} dBc, SFDR {:.1f} -> {:.1f} dBc"
                     .format(tone[1], before[0], after[0], before[1], after[1], before[2], after[2]))
        gain = words[3] / correct.GAIN_ONE
        line += f"; read-back valid {words[0]}, off {words[1] / 16:+.4f} {words[2] / 16:+.4f} code, gain_b {gain:.5f}"
        report.append(line)
    print(f"# ti_correct: {len(cases)} cases, model/correct.py as the reference; {versions}")
    for line in report:
        print(line)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ti_correct bench: {error}", file=sys.stderr)
        sys.exit(2)
