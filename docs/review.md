# Review table

The first review of the plan (design review, findings R1-R11) and what shows each one fixed: the
test or run, and that run's result. Figures from `signoff run signoff/ullage.toml` name that run;
figures from one bench at one corner name `signoff sim signoff/ullage.toml BENCH --corner C`. All
runs of the R table are on the schematic. "Sign-off run" in the R table is the one of 2026-12-19,
made by `.ci/run` on a clean clone of commit 223a725 (spec check 1031 s, planted fault 416 s, 8 cores);
figures of an earlier run say so. The sign-off runs of 2026-12-20 (`.ci/run` on a clean clone of
593ced7; and of 2bb3f5f, the first with every chain bench on the extracted lanes) are named where
they are cited. The
second review's cases are in the second review's own document (`doc/design_review.rst`).

| id | finding | shown by | result |
|---|---|---|---|
| R1 | top-plate and hold switches can't turn on at 0.6 V | `lane` bench (R_on of each switch at +/-FS), rows `ron_bottom`, `ron_top`, `hold_settle` at ss_cold and ss_hot; `bw` and `sfdr240` at ss_cold | fixed: every switch is boosted. Common-mode switches use the clock booster `boost_sw` (gate about 1.6 VDD), bottom switches `bootstrap_sw`. `signoff sim ... lane`: bottom R_on 15.7 / 19.5 / 20.6 / 14.6 ohm (tt / ss_cold / ss_hot / ff_hot, budget 40), spread +/-1.3-1.8 ohm (budget 3), top 17.4 / 17.2 / 21.0 / 18.9 ohm (budget 40), hold 34-42 ohm, hold residual < 1e-5 mV (budget 0.1). Sign-off run: `bw` 3.15 GHz and `sfdr240` 74.4 dBc at ss_cold (worst corner ss_hot: 2.71 GHz, 70.7 dBc); hold residual 1.2e-4 mV at ss_cold |
| R2 | the pull device can't carry the follower current with gm near gmb4 | `buffer` bench (DC transfer over +/-FS + 0.5 dB, printed at every corner as the stretch row `buffer_dev`); `sfdr30` | fixed by the split: M3a carries the follower current. M3b, the cross-coupled device, cost 16-22 dB of HD3 and is removed (design note m3b-removed). `signoff sim ... buffer --corner tt`: DC gain 0.886, largest deviation from the end-point line 0.15 mV, output 0.414-0.783 V. `sfdr30` at tt: 71.5 dBc (sign-off run). The stretch row `buffer_dev` prints the deviation at every corner: 0.14-1.68 mV, the most at ss_cold, where M3a comes nearest its saturation edge at -FS |
| R3 | `ctl` can't reach the device that sets the shift | `cmfb` at every corner; `cm` with the net DC current into each pin (row `pin_current`, 10 uA) | fixed: `ctl` drives a degenerated nMOS transconductor into an hv pMOS mirror on 3.3 V, mirrored into the sinks. `signoff sim ... cmfb`: PM 80.1 / 84.5 / 78.6 / 76.9 deg (tt / ss_cold / ss_hot / ff_hot), UGB 3.0 / 2.8 / 2.6 / 3.1 MHz. Pin current with the clock running (row `pin_current`, 10 uA): 9.2-13.7 uA in an earlier sign-off run, from the lanes' hold charge drawn from vcm; after the hold switches were moved to vbh (design note vcm-booster-current), the sign-off run: 0.005-4.3 uA (worst ff_hot) |
| R4 | the CMFB sense pole falls inside the crossover | `cmfb` at every corner | fixed: each 50 k sense resistor is bypassed by 0.3 pF; Miller capacitor 5.5 pF puts the crossover at <= 3.1 MHz at ff_hot. PM as in R3 (row 55 deg; sign-off run 76.9-84.5 deg). Loop-gain plot: `docs/plots/cmfb_loop.png` (an earlier sign-off run of the same day); the datasheet is pending |
| R5 | the follower stack is over budget at ss_cold, +FS | `soa` at ss_cold and ff_hot (+FS, -FS, +0.5 dB); `sfdr240` at ss_cold; `buffer` | fixed: all three shifts come from one rppd string carrying the CMFB-set current, so their ratios don't move with the resistor corner. Sign-off run: 0 violations at every corner over the 332 rated devices; `sfdr240` at ss_cold 74.4 dBc |
| R6 | `bw` had no node where the tracking gain exists | `bw` at every corner, held samples of eleven coherent tones, ports only | fixed. `signoff sim ... bw --corner tt`: 3.15 GHz (both lanes), low tone's held gain 0.797 against the expected 0.80 (anchor +/-1 dB) |
| R7 | relative benches pass a dead lane | each chain bench anchors the held fundamental of both lanes, the raw file's stop time and the other lane's switching; planted faults that move a figure across its limit (review of the first chain, C3) | built: `measure.held` exits non-zero on a failed anchor; `tests/test_held.py`: a dead lane, a source 6 dB low, a raw file short of its stop time and a lane that never switches each fail the SFDR figure, and the command exits non-zero (`make pytest`). The first chain's fault (lane A's bootstrap stopped) voided every run, which signoff counts as a crash: it is replaced by the faults of C3 below |
| R8 | the ratings count covers only what ran | pytest: truncated and garbled raw files fail the reader and the ratings script; the ratings script checks the stop time, whole clock periods and the time step | fixed: `tests/test_raw.py`, `tests/test_ratings.py` pass (`make pytest`) |
| R9 | an unbiased state overstresses M6 | the `ramp` bench: the unbiased state and supply ramps in both orders, at the corner's supplies and both supply crossings (row `startup_ratings`, 0) | fixed (review of the first chain, C2, below) |
| R10 | skew and bandwidth mismatch against the interleaved stretch row | the `skew` bench: both clock generators driving the lanes under mismatch, 30 samples at tt (rows `lane_skew`, every sample within 2.36 ps, and `lane_skew_sigma`, stretch, 0.8 ps); the model's `ti_sfdr` | skew built: `signoff sim ... skew --corner tt` (30 samples, the lanes' schematic): -1.12 to +0.87 ps, sigma 0.572 ps, each lane's delay 91.4 ps (design note clkgen-sampling-edge: a first cut with each matched driver one wide device gave 2.26 ps in sample 1; the drivers are now many independent fingers). The bandwidth-mismatch half and `ti_sfdr` come with the model (pending) |
| R11 | sign-off run time | wall time of the whole `signoff run` and of its longest bench | missed: the whole `.ci/run` on a clean clone of 02da9da (2026-12-20, 8 cores, HOME empty, CI=true), the first with the model, the logic and the flow, took 68.7 min (exit 0): pip and pytest about 1 min, `make layout` and `signoff run signoff/lanes.toml` about 4.5 min, the chain's spec check 3709 s, its faults 127 s (the lanes' fault now caught by the nominal skew row in four runs: 604 s before). The spec check's runs summed some 27,000 CPU-s: the model 7311 (four corner runs of about 21 min each under load, the chain's transient and the block runs one after another; 30 sample runs of about 77 s), kick 4280, sfdr240 2920, sfdr240m 2720, bw 2321, offset 1796, cm 1593, the flow 1202 s on two cores, ramp 1000, sfdr30 715, soa 714, the rest under 520. signoff starts a configuration's runs in the order of its rows, the locked ones first, so the model's corner runs and the flow began some 36 min in and were the tail. A second `.ci/run`, on a clean clone of 72da05f (KLU in the transient decks; the model's corner run starting its chain beside its block runs, two ngspice at once), ran slower and was stopped 48 min in, its spec check unfinished: kick at tt 1229 against 1142 s, sfdr240 at tt 775 against 732 s, cm at tt 487 against 364 s, and the model's four corner runs started 40 min in, four chains and four block runs at once beside the flow; those changes are taken back (the benches and the model bench as at 02da9da), so the state that the run of 02da9da checked is the one that stands. Before this issue the whole CI took 54.7 min (2bb3f5f). Cuts not taken because they ease a gate: fewer kick samples (its DC samples still drift: 0.301 to 0.306 mV from the 4th to the 8th at ff_hot), fewer sfdr240m samples. Left for the next cuts: the flow's detailed routing (867 s in the run), the model's tone runs, and a run order that starts the long single runs first. Measured for them, outside CI (2026-12-20): the flow at 55 % utilisation (density 0.70) and four threads took 618 s wall with detailed routing 370 s, every flow row still met (setup +0.128 ns, hold +0.058 ns, 0 DRC, 0 antenna), against 906 s and 636 s at 40 % on two threads; the lanes' DC run of a mismatch sample spends some 4 s of its 75-79 s in its separate operating point |

## Review of the first chain (C1-C6)

Runs named `signoff sim CONFIG BENCH --corner C` were made one bench at one corner on 2026-12-20,
on a loaded machine (CPU-minutes are from `time`, up to two or three runs sharing a core).

| id | finding | shown by | result |
|---|---|---|---|
| C1 | a fresh machine can't run `make sim` | `make sim` on a fresh clone with an empty HOME | fixed: `requirements.txt` pins the versions run (numpy 2.4.6, scipy 1.17.1, spicelib 1.6.4, pygmid 1.2.12, pytest 9.2.0, matplotlib 3.11.2, gdstk 1.0.2); `make sim`, `make pytest`, `make signoff` and `make layout` install them first (target `deps`). `make sim` on a fresh clone of 593ced7 with an empty HOME (2026-12-20): exit 0, prints `sfdr_dBc` 76.02 at tt, 16.8 min (pip, `make layout`, one chain transient) |
| C2 | the unbiased state overstresses the stack at a supply crossing; no supply ramp | the `ramp` bench (row `startup_ratings`, 0 at every corner): ramps of vdd33 then vdd12 and the reverse over 1 us each, ibias last, the clock after, and the unbiased state, each at the corner's supplies and at (3.465 V, 1.14 V) and (3.135 V, 1.26 V) | fixed: with the bias absent fe_buffer holds ctl at ground and runs the level shifters from a standby current off vdd33 that fades over about 1 us once ibias arrives; the CMFB turns its second stage off (design note unbiased-state, with two failed cuts). `signoff sim ... ramp`: `violations_startup` 0 at tt, ss_cold, ss_hot and ff_hot (3.4-5.1 CPU-min a corner). In the sign-off run of 593ced7 the row held at ss_cold and ss_hot, but measure.ratings refused the tt and ff_hot runs: one step after the clock started was 410 / 422 ps, over its tclk/10 (ngspice passed over one of the pacer's tclk/20 breakpoints); a pacer by breakpoints at tclk/40 did no better (408 / 429 ps in the last quiet nanosecond), so the pacer is now a 2.5 GHz sine charging 1 pF from tckon, whose charge ngspice's error control follows: `signoff sim signoff/ullage.toml ramp` at tt, ss_cold, ss_hot and ff_hot then gave `violations_startup` 0 (every run accepted) Before the fix, `signoff sim ... soa --corner ss_cold --at vdd33=3.465`: 8 violations. cmfb, buffer and noise at tt and ss_cold unchanged (the note's figures). On the extracted lanes with the resized boosters, the sign-off run of f615514 counted 8 at ff_hot (boost_sw's Mx2, VGB 1.68 V in the first cycle after the clock starts); Mx2 removed, the sign-off run of 2bb3f5f: 0 at every corner |
| C3 | the planted fault is voided, not caught | the faults check of `signoff run` | fixed: two faults move a figure across its limit on a short bench, anchors unchanged. `tests/faults/cmfb_miller_cut.patch` (Miller capacitor 5.5 to 0.54 pF): `cmfb_pm` 16.3 deg at tt on a patched copy (limit 55). `tests/faults/clkgen_weak_phi1eb.patch` (one 4 um pMOS of the sixteen in phi1eb's driver): `sample_order` -36.3 / -46.6 / -49.9 / -24.3 ps at tt / ss_cold / ss_hot / ff_hot on a patched copy (clean 92.8 / 130.4 / 133.7 / 66.5, limit 0), no run voided. A third, through the layout script (D3): `tests/faults/lanes_bottom_gate_fixed.patch` (every bottom-plate switch's boost capacitor strapped to vss, so its gate is a fixed level): see D3. The first chain's fault, which killed lane A and patched the lanes' schematic, is removed: the anchors void it (a crash) and the chain no longer takes the lanes from a schematic that the drawn lanes replace (D3). In the sign-off run of 2bb3f5f: faults 3 of 3 caught (604 s): `cmfb_miller_cut`, `clkgen_weak_phi1eb` (re-cut for the resized clkgen) and `lanes_phi1eb_loaded` through the layout script (D3) |
| C4 | the kick reference copies the wiring by hand | `kick` at tt before the layout; the same wiring in both chains | fixed: `ullage_chain` (cells/ullage_top.spice) is the wiring below the clock generators with each lane's phases as ports; `ullage_top` and the kick bench's two references instantiate it. `signoff sim ... kick --corner tt`: 0.16976 mV, as before the change (0.169758 mV) |
| C5 | the stack's and plates' margins are thin and not printed | stretch rows from the `soa` bench at every corner: `ls_vsd_margin` (0.4 V), `m5_drain` (1.6 V), `out_low` (0.35 V), `top_plates_low` (0 V) | printed. `signoff sim ... soa --corner ss_cold`: level-shifter source VSD 0.331 V (below its 0.4 V budget: the stretch row shows it unmet; the review's read was 0.36 V), M5's drain 1.483 V, output 0.374 V, top plates 0.051 V; at tt 0.689 / 1.381 / 0.358 / 0.104 V |
| C6 | the clock generator was sized for assumed loads | `clk` with the lanes as its load | fixed: the clk and skew benches instantiate `th_lanes` itself as the clock generators' load (20 fF of wire estimate on each phase line outside it), and the chain configuration now takes the lanes extracted (fingers merged, D4), so the rows are timed on the extracted loads. On them the first clkgen missed: `signoff sim ... clk --corner tt` phase window 102.3 ps (50-100), track window 1.561 ns (1.6): the drawn lanes put 92-146 fF of wire on each phase line (20 fF assumed) and some 25-45 fF on the boosters' inner nets. Four recorded cuts (design note clkgen-extracted-loads): drivers scaled per line and drawn in 4 um fingers, phi2 / phi2b interlocked on phi1 / phi1b themselves through a 280 ohm RC, the boosters' Mx1 (3 to 8 um) and Mtg (12 to 24 um) and boost_sw's delay inverter (1 / 0.5 to 3 / 1.5 um). `signoff sim ... clk` at tt / ss_cold / ss_hot / ff_hot after the lanes' shielded array (commit cbf2883): sample order 71.0 / 98.8 / 100.9 / 50.8 ps, phase window 70.1 / 91.0 / 89.9 / 55.4 ps, track window 1.742 / 1.646 / 1.631 / 1.814 ns, bottom switches open 67-117 ps after the sampling instant, switch non-overlap 232-416 ps. Thin: 5.4 ps of phase window at ff_hot, 31 ps of track window at ss_hot. In the sign-off run of 2bb3f5f (after boost_sw's Mx2 was removed for the ramp's ratings, design note clkgen-extracted-loads): sample order 52.7-103.6 ps, phase window 55.2-90.7 ps, track window 1.636-1.815 ns, every clock row met at the four corners |

## Review of the plan for extraction, model and logic (D1-D5)

| id | finding | shown by | result |
|---|---|---|---|
| D1 | the sampling instant is phi1eb's rise | clock rows timed on the top-switch gate through vcm + Vth, with the lanes' load; the skew row | fixed: phi1eb's driver is the matched, sharp one (sixteen 4 um pMOS, six 2 um nMOS a lane), phi1e its light mirror; comments corrected (design note clkgen-sampling-edge). Vth is the kit's PSP `vth` of a nominal replica of the switch at each corner (0.503 V at tt). phi1eb rises in 21 ps at tt (20-80 %), the top switch opens 91 ps after ck. New rows: `bottom_after_sample` (top switches open before the first bottom switch: 99-181 ps), `bottom_after_hold` (158-301 ps), `switch_nonoverlap` (the last bottom switch off to the first hold switch on: 236-361 ps; the hold switch's gate crosses vbh + Vth only once its booster lifts it), each 0 minimum; the row `nonoverlap` keeps the architecture's phase window (phi1 fall to phi2 rise, 50-100 ps). The layout's phi1eb buses are mirror images (design note th-lanes-layout) |
| D2 | `model_fit` compared a noisy model with a noiseless transient, and a signed difference | the `model` bench at every corner | built so: `model.sfdr_err_dB` is the absolute difference between the model's SFDR and the chain's on the very record of sfdr240 (the tone of 64 periods in 67 samples, the same 67 held samples of each lane, each lane's sampling instants taken from the chain's own reads), the worse lane of each, with the model's noise and jitter off; both lanes' own differences are printed beside it. The noise terms are checked on their own against the noise bench's split, run inside the same bench: the model's 2kT/Cs (from its nominal 0.5 pF and the corner's temperature) against the bench's .noise of an RC, `ktc_err_dB` -0.04 dB at tt and -0.49 to +0.37 dB at the other corners (the kit's capacitor corners move Cs, the model keeps 0.5 pF), and the total, `noise_err_dB`, -0.20 to +0.15 dB (`signoff sim` of the bench with the chain read from the sign-off run of 2bb3f5f, 2026-12-20). In the sign-off run of 02da9da (`.ci/run`, clean clone, 2026-12-20): `sfdr_err_dB` 0.43 / 2.83 / 1.51 / 0.17 dB at tt / ss_cold / ss_hot / ff_hot (lanes A / B: 1.29 / 0.43, 3.05 / 2.83, 2.19 / 1.51, 0.43 / 0.02); ss_cold stands open in `signoff/pending` after three recorded cuts (design note model-terms) |
| D3 | what aims at the lanes' schematic stops acting once they are simulated from layout | `make test` runs `make layout`, then `signoff run signoff/lanes.toml` (DRC, LVS, extraction, `lane_bandwidth`) before `signoff/ullage.toml`; the lanes' fault goes through the layout script | `signoff/lanes.toml`: DRC clean (the kit's deck), LVS clean (254 devices, 21 ports), `lane_bandwidth` on the extracted lanes alone. The chain's benches reach nets inside the drawn lanes by the names the top cell gives them (the bottom plates, and since this change the bottom-plate switches' gates xa_xsp1_g and kin, which LVS alone can't name: Sp1 and Sp2 are alike and in parallel). The fault in the drawn lanes is `tests/faults/lanes_phi1eb_loaded.patch` with `build = "make layout"`: some 220 fF more on lane A's phi1eb line (a Metal4 plate over a grounded Metal3 plate), LVS-clean, so the chain's extraction takes it; `signoff sim ... skew --corner tt --samples 2` on a patched copy: lane_skew 17.0 and 17.6 ps (2.36), caught. The first try (every bottom switch's boost capacitor strapped to vss) killed the lanes, and every anchor voided it |
| D4 | CI time has no per-bench budget | R11's line, each new bench's CPU-minutes | see R11. One run each (CPU-min, 2026-12-20, on a machine shared with other runs): `cmm` 0.1 a sample (30 samples 3.2), `ramp` 3.4-5.1 a corner, `clk` about 1 a corner, `lanebw` 2.4 a corner on the merged extraction (10.5 with every finger a device), `sfdr240` at tt 8.7 on the extracted lanes with fingers merged (8.4 on the lanes' schematic; with every finger a device it ran past 19), `kick` 15 at tt, `bw` 8.5 at an 8 ps step ceiling (11.2 at 4 ps; f3db 2.3726 against 2.3747 GHz), `skew` 0.85 a sample at a 2 ps step (1.5 at 1 ps; three samples within 0.004 ps), `offset` 1.0 a sample on four held samples from 17 ns (1.6 on eight from 25 ns; lane_mV within 4 uV), `cm` one 250 ns run (two of 200 ns before). What made the extracted chain fit: layout/merge_fingers.py writes Magic's netlist with each device's fingers as one instance with m (714 transistors to 217 instances; the same nets and capacitors; the kit's mismatch model scales with m as with fingers), and signoff matches it to the schematic (`extracted` key). A 10 ps step ceiling for sfdr240 was tried and not taken: 7.4 against 8.7 CPU-min, but SFDR moved 0.4 dB. This issue's benches (one run each at tt while designing, on a machine shared with other runs, 2026-12-20): `model` a corner 4.2-4.3 min of block runs (lanes 57 s, bufsw 47-54 s at 294.5 ns then 31 samples, lanetone 118-130 s) beside the chain's 8-11 min, a mismatch sample 53 s (`signoff sim` with -j 6); `logic` 51 s; `flow` 15.1 min on two cores (detailed routing 636 s). KLU against SPARSE: the offset deck at tt 64 against 79 CPU-s alone, the lanes' tone run 187 against 185 s and the lanes' DC run 97 against 102 s four at a time; under the full CI load the chain transients ran slower with it (sfdr240 at tt 775 against 732 s, kick 1229 against 1142 s): taken back |
| D5 | an AC-coupled input leaves the output CM outside its row | the datasheet's conditions; the output CM against input CMs of 0.55 and 0.65 V | written: the datasheet's input condition is a DC-coupled source with its CM at 0.6 V, and it says plainly that with an AC-coupled source `vcm` would come from the 1.2 V divider, move some 30 mV with the supply and carry the pins' residual current, outside the `out_cm` row, until `vcm` has a reference of its own. The cm bench now takes the sources' DC as a parameter (`vicm`, 0.6 V) and prints the output CM: at input CMs of 0.55 and 0.65 V the output CM was 547.5 / 647.1 mV idle at tt and 546.2 / 645.7 mV at ss_hot (2.5-4.3 mV below the input CM; a copy of the cm deck with the same parameter, `signoff sim ... --at vicm=0.55,0.65`, on 8b15c5a, 2026-12-20; datasheet, "Output common mode against the input common mode") |

## Review of the extracted chain, the model and the logic (F1-F9)

Before: the project at 8614cef (the lanes as drawn for the sign-off run of 02da9da). One bench at one
corner, `signoff sim signoff/ullage.toml BENCH --corner C --out build/dev/...`, 2026-12-20, on a machine
shared with other runs. F10-F14 belong to the next piece of work and are not taken here.

| id | finding | shown by | result |
|---|---|---|---|
| F1 | the held value moves in hold | `sfdr240`'s post prints `hold_move_mV`, the largest change of each lane's held difference from 0.3 ns after its hold switches close to its read, at every corner; project row `hold_steady` (0.1 mV) | Moved as the review says, and mended in the drawing. The figure starts 0.3 ns after the later of the lane's two hold switches closes (its gate through vbh + 0.5 V), not at phi2 + 0.3 ns: at ss_cold the hold switches close 0.38 ns after phi2 rises (`clk`), so phi2 + 0.3 ns reads the hold transition itself (212-215 mV at ss_cold, 76 mV at tt); that figure is printed too, as `hold_move_phi2_mV`. Before (8614cef): 0.212 mV at ss_cold, and at ff_hot 0.25 mV from phi2 + 0.5 ns (that run saved no gates). The first round of the drawing (3395c06: vss buses between the bottom-plate and input buses, the plate side of each switch under its row) took the differential coupling C(bp, inp) + C(bn, inn) - C(bp, inn) - C(bn, inp) from 38.6 to 15.9 fF: 0.123 / 0.106 / 0.130 / 0.153 mV at tt / ss_cold / ss_hot / ff_hot. What was left sat inside the input switches' own stripes, so the third round couples each bottom plate to the other input by as much on purpose (bn's Metal5 over inp's bus, bp's under a TopMetal1 plate of inn): 0.53 fF, and the p and n top plates' loads evened (see F6): 0.075 mV at ff_hot (`--out build/dev/sfdr240_ff4`). Sign-off run: 0.056 / 0.059 / 0.071 / 0.075 mV at tt / ss_cold / ss_hot / ff_hot (sign-off run of 8fb9319) |
| F2 | the sampling loop's resistance is not extracted | `make rc` (outside CI): Magic's RC extraction, the wire resistance from each switch to each MIM unit, and the `track` bench's tracking time constant on the C and the RC netlist at tt and ss_hot (design note lanes-wiring-resistance) | Before (8614cef), `make rc`: 26.4-40.7 ohm from the top switch and 30.9-47.2 ohm from the bottom switches to the MIM units (the review's figures); tau on the C netlist 46.6 / 56.6 ps and on the RC netlist 103.2-104.3 / 119.3-120.4 ps at tt / ss_hot, RC 2.2 times C. First round (3395c06): 8.4-16.3 and 9.6-17.3 ohm; tau RC 69.6 / 82.1 ps against C 48.0 / 58.9, 1.45 times. Final drawing (c18b6d0's script): 3.5-7.4 ohm from the top switch and 7.6-14.4 ohm from the bottom switches, 11.9-21.5 ohm a loop; tau on the C netlist 49.3 / 60.2 ps and on the RC netlist 66.1 / 78.3 ps at tt / ss_hot (lane A), RC 1.34 and 1.30 times C (`make rc`, 23 min on one core beside other runs). The 5 ohm aim is met on the top path and missed on the bottom one: the far units' 1.6 um bp and bn buses and their via ends are most of it (design note th-lanes-layout). The reduced RC netlist keeps every resistor on the loop's nets; a tt run on the whole RC extraction was stopped after 40 CPU-minutes without a figure, so the reduction is argued, not checked by a run (design note lanes-wiring-resistance) |
| F3 | lane B's top plates are not lane A's mirror | `layout/mirror_xor.py`; the RC run's per-lane resistance and tau | Resistance matched, not the XOR. The two lanes' far plates must cross the array's axis and each other, and a crossing on the axis is its own mirror image, so a mirrored drawing would join the lanes there: the XOR can't be empty (design note th-lanes-layout, F3). Mirrored XOR of the array region, um2, before and now: TopMetal1 129.0 and 191.4, TopMetal2 82.4 and 41.2, Metal5 197.9 and 501.6 (the n lines' trims of F6 differ by lane). Top switch to the far units (RC): 32.1 (A) against 40.7 ohm (B) before; 7.43 / 7.42 (p) and 6.32 / 6.30 ohm (n) after the second round. Now (`make rc`): lane A against lane B within 0.01 ohm on the top path and 0.44 ohm on the bottom one; tau A - B on the RC netlist -1.19 / -1.09 ps before at tt / ss_hot, -0.153 / -0.041 ps now (on the C netlist +0.101 / +0.255 ps now, +0.006 / +0.030 before: C-only shows the lanes less alike than they are). |
| F4 | each top plate carries some 81 fF | `layout/lanes_figures.py` (C extraction); the lane bench's `ctop_fF` and gain; lanebw's held gain | Partly: each capacitor's quadrants are now joined inside the array, through a shielded band on its horizontal axis, and the top switches sit beside it with plate and vcm sides apart. Top-plate wiring (C extraction) 57.0-57.3 fF before, 50.7-52.7 after the first round, 40.2-44.5 after the second, 44.3-46.0 fF now (the third round loads the n plates on purpose, F6); the lane bench's ctop_fF at tt 83.7, 77.9, 71.3 fF (gain 0.857, 0.865, 0.875); lanebw's held gain now 0.855-0.878 over the corners. Not as far as the review hoped: the plates' wiring to the grounded shields that keep the two lanes apart (23 fF of topa_p's) stays. Chain held gain at 240 MHz: 0.687 / 0.732 / 0.729 / 0.637 at tt / ss_cold / ss_hot / ff_hot (lane A, sign-off run of 8fb9319; 0.677 / 0.723 / - / 0.627 before) |
| F5 | the phase buses run the cell's full height | the extraction's phi1eb capacitance; `clk` at ff_hot and ss_hot | Every bus ends at its last tap and vdd runs between phi1eb and phi1e: phi1eb 114.7 fF before, 83.1 fF now, 39.5 and 14.5 fF of it to phi1e. `clk` at ff_hot: nonoverlap 55.2 then 53.2 ps (its margin to 50 ps fell by 2 ps: phi2's bus, now ended at Hn, is lighter and phi2 rises sooner), sample_order 52.7 then 46.0 ps, track_window 1.815 then 1.826 ns; at ss_hot after the second round track_window 1.636 then 1.654 ns (margin 36 then 54 ps). clkgen was not re-timed: every clock row holds. Sign-off run: nonoverlap 53.2-87.4 ps, sample_order >= 46.0 ps, track_window 1.654-1.826 ns (8fb9319) |
| F6 | p and n differ at the ports | the RC and C extraction's port figures; `kick` at ff_hot | inp and inn enter at the top as a pair between vss rails, and the four input switches sit above the array: port to switches 24.4 (inp) and 34.0 ohm (inn) before, 9.6 and 11.5 ohm now (RC). Their wire capacitance went the other way: 141.0 and 157.9 fF before, 180.9 and 192.9 fF now, of which 8-10 fF a plate is the bottom plates' coupling of F1 and 30.6 fF the pair's own. Kick grew with the second round to 0.481 mV at ff_hot (`kick_ff2`): the held plates' common level steps by 33-35 mV when the other lane switches (vbh sits lower), and unequal p and n top-plate loads (3.1 and 4.3 fF apart in lanes A and B) made that step differential, at -0.066 mV a femtofarad (short kick runs with a plate loaded). The third round evens them (0.9 and 0.6 fF apart): kick 0.331 mV at ff_hot (`kick_ff4`; 0.319 before, limit 0.4). Left: lane B's gain 0.2 % under lane A's at tt (lanebw), the residue of that evening. Sign-off run: kick 0.266 / 0.246 / 0.269 / 0.331 mV at tt / ss_cold / ss_hot / ff_hot (8fb9319) |
| F7 | start-up is not shown | the `ramp` bench read at the clock's start in every ramp (both supply orders, the corner's supplies and both crossings), then lane B's first held sample of a DC step (measure.startup); rows `startup_standby`, `startup_pulldown`, `startup_ctl`, `startup_vbh`, `startup_cm`, `startup_held`, stretch `startup_time` (design note start-up-check) | Built. At the clock's start, worst of six ramps a corner (tt / ss_cold / ss_hot / ff_hot, `signoff sim ... ramp`): standby current 1.2e-6 / 0.002 / 1.2e-5 / 2.7e-4 uA (1), the pull-down's VGS 0.02-0.04 V (0.25), ctl 0.04 / 1.03 / 0.06 / 0.02 mV (50), vbh under 0.05 mV (10), output CM 1.8 / 5.1 / 2.2 / 1.4 mV (30), the first held sample 0.51 / 0.04 / 0.02 / 1.09 dB from the anchor of the time (2), CM settled 1.60 / 2.90 / 1.78 / 0.94 us after ibias. A copy of fe_buffer with XMNB removed (ctl held at ground) passed the old bench at tt (0 violations) and fails the new one (pull-down VGS 1.39 V, output CM 310 mV off). The biased operating points take both clock inputs high: with both low, the clock generators' interlock has two states and at ss_cold the op landed in track, 33 mV off on ctl. CPU per corner about as before (323-351 s against 282-367 s). Sign-off run: every start-up row met at the four corners at the corner's supplies (ss_cold from `signoff sim ... ramp --corner ss_cold` after the fix below). In that run the operating point at the crossing 3.465 V / 1.14 V failed at ss_cold and voided the ramp there; it is left out, so that crossing's two ramps are checked for ratings only (design note start-up-check) |
| F8 | cell comments that the netlist contradicts | a read of the cells against the current runs | Re-derived from the runs of this piece of work: bootstrap_sw serves the bottom switches only (its header and XMsw: two 36 um units, 24.1 ohm at ss_hot and a +/-2.4 ohm swing); sampler_lane's header (which cell serves which switch) and its top switch, kept at 36 um because the 23 um that just meets 40 ohm at the locked corners would miss it at the ss_hot, best-case-passives crossing (28.2 ohm at 36 um); boost_sw's XMsw; level_shift XMS's VSD, 0.33 V at ss_cold, under its 0.4 V budget (stretch row); fe_buffer's divider (gfl 0.75, gc 0.45 x vdd33, 1.49 V and tx 0.63 V at tt, an op of the chain) and M5's drain (1.48 V at ss_cold); clkgen's gate and wire loads from the revised lanes' extraction and phi1eb's edge, 26.9 / 20.6 ps at tt / ff_hot (`clk`), phi1e 1-2 ps behind it |
| F9 | the held-gain anchor sits off the corners' spread | `measure.held`'s anchors and their pytest cases | Centred, widths kept: EXPECTED_GAIN 0.69 +/- 2 dB for sfdr and kick (the held gains of the first round span 0.634 at ff_hot, 240 MHz, to about 0.755 at the slow corners, 30 MHz), a separate 0.715 +/- 1 dB for bw's 29.9 MHz tone (0.680-0.755), LANE_GAIN 0.865 for lanebw (0.855-0.878) and the lane bench's window 0.82-0.92 (was 0.8-0.9). pytest: both ends of each spread pass, 2.1 dB beyond either side (1.1 dB for bw) fails |

## Crossings (issue: crossed corners), outside CI

Each block's shortest bench once at each crossing of `signoff/crossings.toml` (ff -40 C +5 %, ff 85 C
-5 %, ss -40 C +5 %, ss 85 C -5 % with best-case passives, ff -40 C +5 % with worst-case passives, sf
and fs at 85 C and -40 C, and tt with 3.465 V / 1.14 V and 3.135 V / 1.26 V), by `signoff sim
signoff/crossings.toml BENCH --corner C`, on the lanes' schematic:
- `cmfb` (after the C2 change): PM 76.9-84.1 deg (worst ff_hot_lo), UGB 2.26-4.67 MHz (most at
  ff_cold_hi, over the architecture's 3 MHz budget for the fastest corner; PM holds); every run held.
- `buffer`: gain 0.873-0.889, deviation from a straight line 0.08-0.77 mV (most at ss_hot_bcs),
  output 0.405-0.791 V; every run held.
- `lane`: bottom R_on 12.0-22.6 ohm (most at ss_hot_bcs), top R_on 14.4-22.9 ohm, hold residual
  <= 3.3e-4 mV; every row held at the crossings run (the lane bench takes 6-8 CPU-min a corner).
  Again on 2bb3f5f with the extracted lanes: bottom R_on 13.2-27.3 ohm, top 15.9-28.2 ohm (most at
  ss_hot_bcs; limit 40), hold residual <= 3.2e-3 mV (0.1); every row held.
- `ramp` at the supply crossings: inside the bench at every corner (C2).
- `clk` (after the D1 change, on the lanes' schematic): at ten crossings the track window was
  1.68-1.84 ns, the switch non-overlap 229-357 ps and the bottom-switch orderings positive; the log
  kept only each run's last four rows, and fs_cold ran past signoff's time-out while a CI run held
  every core. Run again after C6 (2026-12-20, commit cbf2883, the chain configuration on the extracted
  lanes, all eleven crossings, every row read): sample order 48.4-106.4 ps (least ff_cold_wcs), phase
  window 56.0-85.7 ps (50-100; least ff_cold_hi), switch non-overlap 216-433 ps, bottom switches open
  58-117 ps after the sampling instant and close 134-294 ps after the hold switches open, track window
  1.608-1.830 ns (1.6; least ss_hot_bcs, 8 ps to spare). Every row held. Again on 2bb3f5f (the input
  trunk shortened, boost_sw without Mx2): sample order 49.9-108.6 ps, phase window 55.8-85.4 ps, switch
  non-overlap 212-424 ps, bottom switches open 60-119 ps after the sampling instant and close 135-296
  ps after the hold switches open, track window 1.614-1.832 ns (least ss_hot_bcs). Every row held.
Nothing that was read failed at a crossing.

## Mismatch rows (project rows, fixed seeds, every sample)
- `cm_mismatch` (`cmm`, the chain's operating point, 30 samples at tt): `signoff sim ... cmm --corner
  tt`: 0.02-4.40 mV from 0.6 V, sigma 1.2 mV (limit 30 mV). A short transient does not serve: from the
  operating point the CM loop needs some 200 ns to take up the clock's charge (the bench says so).
- `sfdr_240m_mismatch` (`sfdr240m`, a coherent 31-sample record, 8 samples at tt): `signoff sim ...
  sfdr240m --corner tt`: 72.6-74.3 dBc (limit 60), with the clock generator before D1.
- `lane_skew`: R10's line.
- In the sign-off run of 2bb3f5f, on the extracted lanes: `cm_mismatch` 0.16-5.09 mV (30 samples),
  `sfdr_240m_mismatch` 80.1-81.0 dBc (8 samples), `lane_skew` 0.05-1.73 ps in all 30 samples (2.36),
  sigma 0.61 ps (0.8), `lane_offset` sigma 0.45 mV (1.5, 30 samples).

## Review of the datasheet (G1)

| id | finding | shown by | result |
|---|---|---|---|
| G1 | the datasheet claimed more than the benches ran | the `ramp` bench, measure.ratings' table, `hold_steady`, the SFDR sweep's corners | narrowed to the rated power-up, the ratings' source, the held value's window and SFDR below 30 MHz at the slow corners |

## Open from this table
- The level shifters' source VSD at ss_cold, 0.331 V against its 0.4 V budget (C5, stretch row
  `ls_vsd_margin`); the buffer's DC deviation 1.68 mV at ss_cold (1 mV target) and the outputs' lowest
  level 0.330 V at ff_hot (0.35 V target), stretch rows; every rating and row holds.
- Thin clock margins: the phase window's 3.2 ps at ff_hot (53.2 ps against 50; the buses ended at their
  taps made phi2's line lighter), the track window's 54 ps at ss_hot (F5).
- The drawn top plates carry some 44-46 fF of wiring each and 71 fF in all (lane bench, tt), against the
  schematic's 26 fF; most of the wiring is to the grounded shields that keep the lanes apart (F4). Lane
  B's held gain sits 0.2 % under lane A's (lanebw, tt), the residue of evening the plates' loads (F6).
- The hold switches close 0.33-0.38 ns after phi2 rises at ss_cold, on their boosters' charge-sharing
  plateau (F1): the SAR must not read the held value before that.
- The wiring from the bottom switches to the far MIM units is still some 14 ohm against a 5 ohm aim (F2).
- The buffer's ringing at each track start on the extracted load (ff_hot, full-scale 240 MHz tone):
  44-58 mV some 200-300 ps after each track start, within 2 mV by 478 ps and 0.19 mV at +1.8 ns, the
  sampling instant at some 2.09 ns (design note extracted-fingers-merged): settled, kept here to watch.
