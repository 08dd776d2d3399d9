# The behavioural model: what sets the 240 MHz SFDR, and three cuts of its terms

The model (`model/`, the `model` bench) builds each lane's held sample from block runs at the same
corner and compares its single-lane SFDR with the chain's on the sfdr240 record (row `model_fit`,
2 dB). This note says what each term contributes, what failed on the way, and why the row is still
open at ss_cold.

## What the chain's 240 MHz SFDR is

In the sign-off run of 2bb3f5f the largest spur of both lanes' 67-sample records is the third
harmonic at every corner (HD3 -75.8 to -82.8 dBc; HD2 below -94 dBc; read from the run's
`sfdr240/<corner>/chain.raw` with `measure.spectrum`). At 30 MHz (sfdr30, tt) it is HD3 too, -75.8 dBc.
So the model has to get one complex number right: the third harmonic's level and phase.

## Each term's part (tt unless said; runs named below)

| term | how the model takes it | HD3 it gives at 30 MHz | at 240 MHz |
|---|---|---|---|
| buffer, static: DC transfer over the tone's swing | `buffer` block run, cubic fit, c3 = -0.0052 V^-2 | -74.6 dBc (chain at 30 MHz: -75.8) | the same -74.6 if it held: it does not |
| buffer, at speed: its outputs at the lanes' sampling instants into two switched lumped lanes | `bufsw` block run, describing function (1), c3 = -0.0030, d3 = +0.0001 | - | -78.4 dBc (buffer only) |
| the switches' R_on moving with the signal, tracking equation (2) | R_bot(v) through the lanes run's DC levels (14.8-17.8 ohm over 0.39-0.79 V) | below -120 dBc | -101 dBc |
| the lanes' own terms beyond (2) | `lanetone` block run, describing function of the held samples against (2) | - | -88.0 dBc (lanes only) |
| the lanes' static third order (held value against five DC levels, a scratch run of the lanes' deck) | the lanes run | -94 dBc | (inside the tone run's terms) |
| model, all terms, against the chain | | | 80.3 against 80.6 dBc (worse lane) |

The DC transfer alone is 6 dB pessimistic at 240 MHz: the buffer's third order falls with
frequency (c3 -0.0052 at DC, about -0.0037 at 30 MHz from the HD3 of a scratch transient, -0.0030 at
240 MHz), the same way its gain falls from 0.887 at DC to 0.80 at 240 MHz (the small-signal response
has a doublet below 100 MHz; its -3 dB point is 3.0-3.8 GHz). So the buffer enters the model by its
describing function at the tone, with a static and a quadrature part (`model/describing.py`): the
terms hold at the tone's frequency, not between; the 30 MHz column above is the DC transfer's.

The tracking equation with R_on(v) is the physics the specification's model asks for, and it stays
in the model (it carries each lane's bandwidth, which is the lanes' bandwidth mismatch in the
interleaving runs), but its distortion is 20 dB below the rest: the bootstrap keeps R_on's variation
to some +/-9 % over the swing and nearly linear in v, and a linear R(v) cancels between the two sides
of a differential lane; the curvature that survives gives -101 dBc (the model's own `track_at` on the
tt curve, 2026-12-20). What the lanes add beyond it (-82 to -94 dBc: the boosted gates' charge and
the plates' parasitics, which no DC run sees) comes from their tone run.

At 240 MHz the lanes' term partly cancels the buffer's: the chain is 2-6 dB better than the buffer
alone at tt, ss_cold and ss_hot (buffer only 78.4 / 76.5 / 73.1 dBc, lanes only 88.0 / 82.3 / 83.9 dBc;
chain 80.6 / 82.5 / 77.3). The row's 2 dB is a fraction of each vector.

## Three cuts (each a full set of block runs; `sfdr_err` is the worse lane's |model - chain|)

1. Buffer from a tone into one lumped, always-connected lane (45 ohm + 0.585 pF); lanes from a tone
   run referred to their port voltage (31 samples). tt: 1.2 dB. The buffer run alone gave HD3 -78.5 /
   -76.8 / -73.3 / -75.5 dBc at tt / ss_cold / ss_hot / ff_hot against the chain's -80.6 / -82.5 /
   -77.3 / -75.8: the port-referred lanes could not make up ss_cold (not run through the model there).
2. Buffer and lanes from one run of the buffer driving the drawn lanes with ideal phases (16 samples
   a lane at 234.4 MHz, the buffer fitted over 0.4 ns windows before each instant). tt 1.1, ss_cold
   4.0, ss_hot 1.7 dB. The windows carry each track start's charge, settled only to some 0.2 mV, which
   does not follow the tone: the buffer's fit left 150-230 uV and its c3 moved by 2x between corners;
   the first samples were still inside the buffer's and CMFB's start (fixed in 3 by skipping 25 ns).
3. (The model as committed.) Buffer from `bufsw`, its outputs read at the instants only, 67 samples a
   lane after 25 ns as sfdr240 (fit residual 3-7 uV); lanes from `lanetone`, the lanes alone from the
   buffer's output resistance at the tone (25.0-29.8 ohm a side, read from the buffer run's output
   impedance; the architecture budgets 25), 31 samples a lane after 25 ns (residual 1.5-3.3 uV).
   `signoff sim` of the bench with the chain read from the sign-off run of 2bb3f5f (the same
   extracted netlist), 2026-12-20: tt 0.36, ss_cold 3.04, ss_hot 1.60, ff_hot 0.12 dB (lanes A / B:
   1.43 / 0.06, 3.19 / 3.04, 2.29 / 1.60, 0.38 / 0.33). With 31 tone samples a lane and the lanes' R_on
   through five DC levels in place of 21 and three the same runs gave 0.53 / 2.85 / 1.63 / 0.67 dB; the
   shorter runs are the committed ones (4.2-4.3 minutes of block runs a corner beside the chain's
   transient, under a machine load of 6-9). The sign-off run of 02da9da (`.ci/run`, clean clone,
   2026-12-20), the row's own figures: 0.43 / 2.83 / 1.51 / 0.17 dB at tt / ss_cold / ss_hot / ff_hot.

Failures met in cut 3 and fixed: lane A's first track window in the lanes' run read 23.7 ohm
against lane B's 20.6 at ss_cold (the boost capacitors still charging after the clock's start); a
quadratic through that point bent R_bot(v) and put a spurious term into lane A alone. The levels now
start after the clock's second period. A module named `chain` was shadowed by a function of the same
name in `model/blocks.py` and the tone run's parse failed after its simulation; the import is aliased.

## Why ss_cold is still 0.85 dB outside, and what would close it

The block runs time the lanes with ideal phases (`benches/phases_ideal.spice`), the chain with the two
clkgen instances. The same chain driven by ideal phases (a scratch deck of the chain below its clock
generators with `phases_ideal.spice`, the sfdr240 record, 2026-12-20) gives HD3 -82.5 / -82.9 dBc at
tt (lanes A / B) and -81.0 / -80.6 at ss_cold, against the clkgen-driven chain's -81.7 / -80.6 and
-82.8 / -82.5: the real edges alone move the held HD3 by up to 2 dB, in either direction, because the
buffer's and the lanes' third harmonics nearly cancel. Against that ideal-phase chain the model is
within 1.2-1.6 dB at ss_cold (79.4 against 81.0 / 80.6 dBc). The fourth cut is to time the tone runs by the clock generators (as the
lanes' DC run already is): the lanes' tone run with both clkgens costs what `lanebw` does, some
37 ms a time point, 5-10 CPU-minutes a corner, which CI's 60 minutes do not hold now. Until then
`model_fit` stands in `signoff/pending` with its figure.

## On the revised lanes

The model was not changed. On the lanes as revised for wiring resistance, symmetry and top-plate load,
the sign-off run's model corner runs read `sfdr_err_dB` 0.66 / 1.89 / 1.43 / 0.88 dB at tt / ss_cold /
ss_hot / ff_hot (the run of 5bd9034, stopped after its model runs to remove the pending row, and the same
figures in the sign-off run of 8fb9319), so `model_fit` is met at every corner. This closes the row by a change of the circuit,
not by a fourth cut: the chain's and the model's HD3 both moved, and the note's own figures say that
their difference is sensitive to the lanes' edges and loads. With 0.11 dB of margin at ss_cold the row
stays fragile; the figure is still the worse lane of each side, which a swapped pair of lanes would
pass (design review, F11: the next piece of work).
