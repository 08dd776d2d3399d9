# Review table

The first review of the plan (design review, findings R1-R11) and what shows each one fixed: the
test or run, and that run's result. Figures from `signoff run signoff/ullage.toml` name that run;
figures from one bench at one corner name `signoff sim signoff/ullage.toml BENCH --corner C`. All
runs are on the schematic (no block is drawn yet). "Sign-off run" below is the last one of 2026-12-19,
made by `.ci/run` on a clean clone of commit 223a725 (spec check 1031 s, planted fault 416 s, 8 cores);
figures of an earlier run say so. The
second review's cases are in the second review's own document (`doc/design_review.rst`).

| id | finding | shown by | result |
|---|---|---|---|
| R1 | top-plate and hold switches can't turn on at 0.6 V | `lane` bench (R_on of each switch at +/-FS), rows `ron_bottom`, `ron_top`, `hold_settle` at ss_cold and ss_hot; `bw` and `sfdr240` at ss_cold | fixed: every switch is boosted. Common-mode switches use the clock booster `boost_sw` (gate about 1.6 VDD), bottom switches `bootstrap_sw`. `signoff sim ... lane`: bottom R_on 15.7 / 19.5 / 20.6 / 14.6 ohm (tt / ss_cold / ss_hot / ff_hot, budget 40), spread +/-1.3-1.8 ohm (budget 3), top 17.4 / 17.2 / 21.0 / 18.9 ohm (budget 40), hold 34-42 ohm, hold residual < 1e-5 mV (budget 0.1). Sign-off run: `bw` 3.15 GHz and `sfdr240` 74.4 dBc at ss_cold (worst corner ss_hot: 2.71 GHz, 70.7 dBc); hold residual 1.2e-4 mV at ss_cold |
| R2 | the pull device can't carry the follower current with gm near gmb4 | `buffer` bench (DC transfer over +/-FS + 0.5 dB, printed at every corner as the stretch row `buffer_dev`); `sfdr30` | fixed by the split: M3a carries the follower current. M3b, the cross-coupled device, cost 16-22 dB of HD3 and is removed (design note m3b-removed). `signoff sim ... buffer --corner tt`: DC gain 0.886, largest deviation from the end-point line 0.15 mV, output 0.414-0.783 V. `sfdr30` at tt: 71.5 dBc (sign-off run). The stretch row `buffer_dev` prints the deviation at every corner: 0.14-1.68 mV, the most at ss_cold, where M3a comes nearest its saturation edge at -FS |
| R3 | `ctl` can't reach the device that sets the shift | `cmfb` at every corner; `cm` with the net DC current into each pin (row `pin_current`, 10 uA) | fixed: `ctl` drives a degenerated nMOS transconductor into an hv pMOS mirror on 3.3 V, mirrored into the sinks. `signoff sim ... cmfb`: PM 80.1 / 84.5 / 78.6 / 76.9 deg (tt / ss_cold / ss_hot / ff_hot), UGB 3.0 / 2.8 / 2.6 / 3.1 MHz. Pin current with the clock running (row `pin_current`, 10 uA): 9.2-13.7 uA in an earlier sign-off run, from the lanes' hold charge drawn from vcm; after the hold switches were moved to vbh (design note vcm-booster-current), the sign-off run: 0.005-4.3 uA (worst ff_hot) |
| R4 | the CMFB sense pole falls inside the crossover | `cmfb` at every corner | fixed: each 50 k sense resistor is bypassed by 0.3 pF; Miller capacitor 5.5 pF puts the crossover at <= 3.1 MHz at ff_hot. PM as in R3 (row 55 deg; sign-off run 76.9-84.5 deg). Loop-gain plot: `docs/plots/cmfb_loop.png` (an earlier sign-off run of the same day); the datasheet is pending |
| R5 | the follower stack is over budget at ss_cold, +FS | `soa` at ss_cold and ff_hot (+FS, -FS, +0.5 dB); `sfdr240` at ss_cold; `buffer` | fixed: all three shifts come from one rppd string carrying the CMFB-set current, so their ratios don't move with the resistor corner. Sign-off run: 0 violations at every corner over the 332 rated devices; `sfdr240` at ss_cold 74.4 dBc |
| R6 | `bw` had no node where the tracking gain exists | `bw` at every corner, held samples of eleven coherent tones, ports only | fixed. `signoff sim ... bw --corner tt`: 3.15 GHz (both lanes), low tone's held gain 0.797 against the expected 0.80 (anchor +/-1 dB) |
| R7 | relative benches pass a dead lane | each chain bench anchors the held fundamental of both lanes, the raw file's stop time and the other lane's switching; the planted fault `tests/faults/lane_a_bootstrap_stopped.patch` that `kick` must catch at every corner | built: `measure.held` exits non-zero on a failed anchor. The fault is a `[[fault]]` of the configuration; in the sign-off run the kick anchor voided all four corners of the fault copy (lane A at -20.1 dB of its expected DC level at tt), which signoff's faults check counts as a crash, not a catch: pending with a 'tool:' reason. `tests/test_held.py`: a dead lane, a source 6 dB low, a raw file short of its stop time and a lane that never switches each fail the SFDR figure, and the command exits non-zero (`make pytest`) |
| R8 | the ratings count covers only what ran | pytest: truncated and garbled raw files fail the reader and the ratings script; the ratings script checks the stop time, whole clock periods and the time step | fixed: `tests/test_raw.py`, `tests/test_ratings.py` pass (`make pytest`) |
| R9 | an unbiased state overstresses M6 | `soa` prints `violations_unbiased` (ibias 0, clock stopped) | partly fixed for the unbiased state: an hv follower from a 0.73 vdd33 divider floors each g6, a 2 Mohm bleeder keeps M6 conducting; `violations_unbiased` is 0 at tt, ss_hot and ff_hot and 4 at ss_cold (sign-off run: M5 VSB 1.96 V, VGB 1.84 V at t = 0, where that run's operating point fell back to ngspice's transient op): open. The supply ramp is not simulated yet (pending) |
| R10 | skew and bandwidth mismatch against the interleaved stretch row | mismatch bench printing lane skew per sample; the model's `ti_sfdr` | not built yet (model and mismatch skew are later work; pending). The clock generator's sampling-edge drivers are separate identical instances a lane |
| R11 | sign-off run time | wall time of the whole `signoff run` and of its longest bench | the whole `.ci/run` took 25 min on 8 cores (pip and pytest under a minute, spec check 1031 s, the fault's four kick runs 416 s); the longest bench is `kick`, about 10.4 min a corner (three chains, three transients each, an earlier run); one chain transient (`sfdr30`, 294.5 ns) is about 5 CPU-minutes. On a 2-core machine the run would take about 1.5-2 h: open |

## Open from this table
- The unbiased state at ss_cold: 4 violations at t = 0 (R9 row above), and the supply ramp, not yet
  simulated; both are project goals, not locked rows, and stand in the pending list.
- Full-swing node voltages read from the sign-off run's `soa` raw files (+0.5 dB over full scale, every
  node saved): at ss_cold the level shifters' hv pMOS sources keep 0.35 V of VSD at the +FS peak
  (architecture budget 0.4 V), M5's drain reaches 1.47 V (budget 1.3 V; rating 1.6 V) and the output
  falls to 0.375 V, where M3a nears its saturation edge (the stretch row `buffer_dev` is 1.68 mV there).
  Every rating holds and every row is met; these are the stack's tightest margins, first to look at
  when the lanes are extracted. The boosted gates top out at 1.72 V (bottom) and 1.98 V (top, ff_hot),
  the top plates stay above 0.05 V, and vbh moves 0.47-0.69 V over the corners.
