# The drawn lanes' wiring resistance, before the revision

These are the figures of the drawing before its revision for wiring resistance: `build/gds/th_lanes.gds`
as `layout/th_lanes.py` draws it at 8614cef, the project's commit before the revision (the script last
changed at 2bb3f5f). The design review, section "Review of the extracted chain, the model and the
logic", findings F2 and F3, asks for one RC extraction run outside CI beside the C one; this is that run,
made repeatable so that the revised drawing gets the same measurement.

**Run.** `make layout && make rc`; here `make rc RC_JOBS=1`, the corners one after the other beside a
check run on the other core, 17 minutes in all. `make rc` takes whatever GDS `make layout` last drew and:
- writes `build/rc/lanes-rc.toml` from `signoff/lanes.toml` with `parasitics = "rc"` and the `track`
  bench (CI runs every configuration in `signoff/`, so none is committed there), and runs
  `signoff extract` on it: Magic's resistance extraction, 3793 resistors, in some 11 s;
- prints the wire resistance from each sampling switch to each MIM unit (`measure.wiring`: a nodal
  solve of the extracted resistors alone; the fingers' nodes on a switch's b side joined as its
  terminal, Sp1 and Sp2 joined as the bottom switches' terminal);
- writes `build/rc/th_lanes_loop.spice` (`layout/loop_resistance.py`): the same extraction with the
  resistors kept on the nets of the sampling loop (inp, inn, vcm, the four bottom plates, the four top
  plates) and every other net as one node, its fingers then merged as in the C netlist: 613
  resistors, 381 instances;
- runs `benches/track.sp` at tt and ss_hot on the C netlist of `make layout` and on that one;
- prints both into `build/rc/report.txt`.

**The bench.** The lanes and their two clkgens as in `lanebw`, each side from 25 ohm. In each half
period the input steps by 100 mV differential at a set lead on that lane's clock edge, from 65 ps after
it to 480 ps before it, and the lane's held difference is read 1.3 ns after the edge; unstepped and
settled halves at the start and the end give the full step and a line for the held level's slow drift
(under 8 uV over the run). The residual, as a share of the full step, falls as exp(-lead / tau); tau is
fitted to its logarithm, a straight line over the shares from 0.35 to 0.003 (6 to 8 leads a lane).

**Wire resistance** (ohm, the four units of each capacitor):

| lane, side | switch to top plate | switches to bottom plate | loop |
|---|---|---|---|
| A p | 26.4, 26.5, 32.0, 32.1 | 30.9, 33.1, 45.0, 47.2 | 57.3-79.3 |
| A n | 28.9, 29.0, 29.1, 29.1 | 35.1, 37.3, 43.1, 45.3 | 64.0-74.4 |
| B p | 26.4, 26.5, 40.7, 40.7 | 30.9, 33.1, 44.1, 46.3 | 57.3-87.0 |
| B n | 29.1, 29.1, 38.0, 38.0 | 35.2, 37.4, 43.1, 45.3 | 72.2-75.4 |

From 26.4 to 40.7 ohm to a top plate and 30.9 to 47.2 ohm to a bottom plate, against the switches'
24 ohm. Lane B's two far units of each capacitor reach their top plate through 8.6 (p) and 8.9 ohm (n)
more than lane A's; the bottom plates agree within 0.9 ohm. The extraction does not say where a unit
lies, so the lanes' units are compared in order of resistance.

**Tracking time constant** (ps; minutes of ngspice's transient, one core):

| netlist | corner | lane A | lane B | A - B | minutes |
|---|---|---|---|---|---|
| C | tt | 46.63 | 46.62 | +0.006 | 3.0 |
| C | ss_hot | 56.57 | 56.54 | +0.030 | 2.7 |
| RC | tt | 103.16 | 104.34 | -1.186 | 5.3 |
| RC | ss_hot | 119.32 | 120.41 | -1.085 | 4.9 |

**What C-only leaves out.** The loop's wiring more than doubles tau (2.2 times at tt, 2.1 at ss_hot).
As one pole, 1/(2 pi tau) is 2.8 GHz at ss_hot on the C netlist (lanebw there: 2.68 GHz) and 1.3 GHz on
the RC one, against the 1.0 GHz of the lane bandwidth row. The C netlist shows the lanes alike within
0.03 ps; with the wiring, lane B tracks 1.1-1.2 ps slower, as finding F3 estimated from the top-plate
wiring alone (1.12 ps). At 240 MHz that mismatch puts the interleaving image near
20 log10(pi f dtau) = -61 dBc, where the image needs the lanes within about 0.1 ps.

**Checks of the measurement** (RC netlist at tt unless said; scratch copies of the deck):
- Step ceiling: at 16 ps (`lanebw`'s) lane A - B read -0.28 ps at ss_hot against -1.09 at 8 ps, so
  the deck takes 8 ps. At 6 and 5 ps tau moved by 0.06-0.10 ps and A - B by 0.003-0.007 ps; with
  reltol 1e-5 against the project's 1e-4, by 0.02 and 0.005 ps. At 4 ps ngspice stopped at a clock
  edge with 'timestep too small', on the C netlist too.
- The resistance figures agree with those of findings F2 and F3 (26-47 ohm; 40.7 / 38.0 against
  32.1 / 29.1 ohm), and the reduced netlist gives the same table as the whole extraction.
- Between neighbouring leads the local time constant stays within 5 % of the fitted tau, alike in
  both lanes (on the RC netlist lane B's is 1.0-1.2 ps above lane A's at every pair of leads): tau
  depends on the fitted window at that level, the lanes' difference much less.

**Not done.** The track bench on the whole RC extraction, every net's resistance and every finger,
was stopped unfinished after 40 CPU-minutes at tt, so the reduction is not checked by a run. It keeps
every resistor of the loop's nets and drops those of the clock, gate and supply nets, which set when a
switch turns off but not its resistance while it tracks. `lanebw` itself was not run on the RC netlist;
the track bench stands for it. The corners ss_cold and ff_hot were not run.
