# th_lanes layout (layout/th_lanes.py)

How the drawn lanes are built, and what was seen on the way. Checks: `signoff run signoff/lanes.toml
--only drc,lvs` (the kit's KLayout deck; Magic extraction and netgen). `python3 layout/lanes_figures.py
C_NETLIST [RC_NETLIST]` prints the couplings, net capacitances and sampling-path resistances named below
from Magic's extractions; `python3 layout/mirror_xor.py [GDS]` the mirrored XOR of the array region.

## Structure
- Devices are the kit's PCells (nmos, pmos, nmosHV, cmim, rhigh), each made by its own `klayout -zz -r`
  call into build/layout/pcells/ (remade when missing); the script drops their text, heat and substrate
  marker layers and their pin shapes, and places them with gdstk.
- A unit cell (`bootstrap_sw`, `boost_sw`, the vbh block) is one row of devices, actives from y = 0, under
  a channel of Metal3 tracks, one a net. Every source/drain stripe gets a Via1 near its top and an M2 riser
  to its net's track, except the main switch Msw's plate side (port b): its stripes take their Via1 at the
  bottom and go down to a track of their own under the row, so the plate's and the input's (port a) wires
  never run side by side. Msw's stripes have two Via1 and two Via2 cuts each; the a and b tracks are 1 um
  wide. Each device's gates are joined by a poly bar under the active, contacted to an M1 bar whose Via1
  and riser sit left of the device. Substrate and well ties are columns in the row (LU.b); each pMOS group
  sits in one n-well island with its tie (ct or vdd, as in the schematic). The boost capacitor lies beside
  the channel, its plates taken down to the ct and cb tracks.
- Sampling capacitors: each 0.5 pF capacitor is four 9.07 um cmim units (cells/sampler_lane.spice), 16
  units in a 4 x 4 core whose every capacitor has its centroid at the array's centre, ringed by 20 dummies
  with both plates on vss. Lane A's units fill the upper-left and lower-right quadrants, lane B's the
  mirror quadrants; in a quadrant each column of two units is one capacitor (p outer, n inner), so the two
  lanes' units meet only across the array's axes. The pitch is 13 um, 28 um across the vertical axis (a
  grounded TopMetal1 strip 1.66 um wide and a grounded TopMetal2 strip on it) and 36.82 um across the
  horizontal one, which holds the band where each capacitor's two quadrants join.
- Top plates: 2 x 2 TopVia2 a unit onto a 3.86 um TopMetal2 line over the column's two units. From the
  upper quadrant's inner unit a TopMetal1 tab goes down into the band, two TopVia2 onto the lane's TopMetal2
  line (n 12 um above the band's centre, p 7 um, 3 um wide), which runs out sideways to the lane's top
  switch (lane A's to the left, lane B's to the right) and in to a drop beside the vertical axis (n 4.1 um
  from it, p 8.2 um). At the drop two TopVia2, a TopMetal1 island and 2 x 2 TopVia1 take the line down to a
  2 um Metal5 line, which runs under the band's grounded TopMetal1 to the lower quadrant on the other side,
  where 2 x 2 TopVia1 and a TopMetal1 tab (3.3 um out from the column's centre) go up to its inner unit.
  Lane A's Metal5 lines (0 and -2.5 um) lie above lane B's (-7 and -9.5 um), a grounded Metal5 line
  between them (-4.75 um); lane B's TopVia2 pairs sit below its TopVia1, so the grounded TopMetal1 covers
  lane A's Metal5 lines where lane B's drops pass over them. So the two lanes cross only between TopMetal2
  and Metal5 with grounded TopMetal1 between; inside a lane, p's tab passes under n's TopMetal2 line and
  n's drop over p's Metal5 line. Grounded TopMetal1 fills the band (2 um clear of signal TopMetal1),
  joined to the ring. The band is lane B's mirror image of lane A's but for the Metal5 levels, the drops'
  lengths and the lower tabs' lengths (lane A's tabs 7 um longer, lane B's drops 7 um longer).
- Bottom plates: 2 x 3 x 3 Via4 a unit onto a 3 um Metal4 column line, out of the array (up from the upper
  quadrants, down from the lower ones), 3 x 3 Via4 onto 2 um Metal5 buses, 3 x 3 Via4 onto the lane's
  bottom-plate bus; below the array lane B's buses pass over lane A's column lines.
- Lanes: eight unit cells a column, lane B's the mirror of lane A's about the array's axis. From the top: Sp1,
  Sn1, Sn2, Sp2 (the four input switches, p and n alternating so both sides reach the array over the same mean
  length), Hp (above the bottom plates' Metal5 buses), then beside the array Tn and Tp, Tp mirrored about its
  row so that its plate track is on top, each plate track on its band line; below them Hn, then the vbh block
  and its supply rails. Each top plate leaves the band through a stack of cut rows along the top switch's
  plate track, from 3 um inside the lane's edge to the outer side of its bus: Via3 in 2 rows, Via4 in 3 rows
  (V4.b1), TopVia1 in 2 rows, TopVia2 in one (p: 30, 45, 12 and 3 cuts; n: 42, 63, 18 and 4); the ports topa_p
  .. topb_n are labelled on its TopMetal1. The top switches' plate and vcm sides leave on opposite sides of
  their row. Eighteen vertical Metal4 buses over each column, from the array outward: topp, topn, vss, bp, bn,
  vss, inp, inn, vss, vcm, vbh, phi2b, phi2, phi1b, phi1, phi1eb, vdd, phi1e; the plate and input buses are
  1.6 um wide, the others 0.8. Each bus runs from its first tap to its last (a port label counts as a tap);
  the units' a and b tracks reach their buses through 2 x 3 Via3. bp and bn are doubled on Metal5 from their
  switches down to the Metal5 buses above the array, and again beside the array between the buses above and
  below it (bp's lower piece from above the higher of the lane's two buses below the array, so both lanes
  reach it through the same vias). The phase buses of the two lanes are mirror images.
- Each bottom plate couples alike to both inputs: the input switches couple bp to inp and bn to inn, so bn's
  Metal5 doubling widens over inp's bus above the lowest input switch, and bp's Metal5 widens inward above
  bn's highest tap under a TopMetal1 plate of inn, which jogs onto inn's bus (CROSS). Each lane's n Metal5
  line in the band runs on past its tab, and a grounded Metal5 line lies below lane B's n line (TRIM), so
  that p and n carry like loads (F6, third round).
- Rails at the top, from the lanes up: vss, vdd, vcm, vss, inp, inn, vss (inp and inn 2 um wide, a
  shielded pair, each only as long as its outermost bus); inn's bus reaches as low as inp's, so the two
  carry the same wire. vbh leaves the vbh block on the axis (Metal4 up, a Metal5 strap out to both lanes
  below Hn and the array).

## Findings F1-F6 (design review, "Review of the extracted chain, the model and the logic")
Before: the script of 8614cef; after: the script of 5ff0fbf (the later commits keep its geometry; checked
by drawing both and comparing every shape). Extraction figures: `make layout`, then
`python3 layout/lanes_figures.py build/extracted/th_lanes.spice RC`, where RC is Magic's RC extraction of the
same GDS (`signoff extract` with a private configuration equal to signoff/lanes.toml's cell but
`parasitics = "rc"`, 12 s; not committed). Resistances are from the switch's fingers (shorted together) to
each MIM unit's plate, or from the port's label to the switches' fingers.
Second round (the band on the horizontal axis and the cut rows, layout/th_lanes.py of this note's
commit): the same commands, marked "second round" below; its before is the first round's after.
Third round (the kick's cause, F1's couplings made alike, the top plates' p and n loads evened): the same
commands, marked "third round"; its before is the second round's after (1141257).

### F1: the bottom plates and the inputs
- Couplings, each lane alike (`lanes_figures.py`, C extraction), before and after: C(bp, inp) 24.83 and
  8.63 fF, C(bp, inn) 9.53 and 0.78, C(bn, inp) 0.41 and 0.60, C(bn, inn) 23.65 and 8.69 fF. What a
  differential input moves the held difference by, C(bp, inp) + C(bn, inn) - C(bp, inn) - C(bn, inp): 38.6
  fF before, 15.9 after.
- Fix: Msw's plate side leaves under the row, its input side above it, and vss buses run between the
  bottom-plate buses and the input buses; what is left is likely inside the two input switches of each
  side, where Msw's a and b stripes alternate. Not made alike: that takes some 8 fF more on each plate
  from the other input.
- Not run: the chain figure the review asks for (the held difference from phi2 + 0.3 ns to the read at
  every corner).
- Third round: bn's Metal5 doubling widened over inp's Metal4 bus for 59.5 um (from 1 um above inp's lowest
  tap), and bp's Metal5 widened 5.2 um inward for 32 um above bn's highest tap, under a TopMetal1 plate of inn
  with a jog onto inn's bus (above bn's Metal5, so the jog passes over no bn). C extraction, each lane alike,
  before and after: C(bp, inp) 8.63 and 8.65 fF, C(bp, inn) 0.78 and 9.44, C(bn, inp) 0.60 and 8.24, C(bn,
  inn) 8.69 and 9.56; the differential sum 15.94 fF before, 0.53 after. Cost: inp's wiring 164.9 to 180.9 fF,
  inn's 166.3 to 192.9 fF.
- Third round, hold_move_mV (sfdr240's, from 0.3 ns after both hold switches are on to the read), `signoff
  sim signoff/ullage.toml sfdr240 --corner ff_hot`: 0.153 mV on the first round's layout (the project's main);
  with the couplings made alike (`--out build/dev/sfdr240_ff3`) 0.101 (A) and 0.108 mV (B), row hold_steady
  (at most 0.1) still missed. Fitting each hold's move to a constant plus the input's slope there: the slope's
  part fell to 28-32 uV per V/ns of pin slope (at most 0.034 mV at 240 MHz), and a constant -0.059 (A) and
  -0.069 mV (B) was left. It is vbh: vbh rises some 19 mV through every hold window (it recovers from the
  bottom plates' arrival), the held plates' common level follows by 17.3 mV, and their difference by -0.34 %
  (A) and -0.40 % (B) of that, since the p plates carry more load than the n plates (F6, third round). With
  the loads evened (F6, third round; `--out build/dev/sfdr240_ff4`): -0.20 % and -0.17 %, constant -0.035
  and -0.030 mV, hold_move_mV 0.075 (A) and 0.068 mV (B), met at ff_hot. sfdr 76.07 dBc, gain_a 0.6369,
  gain_b 0.6354.
- Not run: hold_move_mV at the other corners (ss_cold read 0.106 mV on the first round's layout).

### F2: the sampling loop's resistance
- RC extraction, from the switch's fingers to each MIM unit: top switch 26.4-40.7 ohm before, 8.4-16.3
  after; bottom switches (both units of a side) 30.9-47.2 ohm before, 9.6-17.3 after; top plus bottom,
  the worst unit of a lane, 74.4-87.0 ohm before, 30.6-33.5 after.
- Fix: two Via1 and two Via2 a stripe on Msw, 1 um a and b tracks with 2 x 2 Via3 to the buses, 1.6 um
  plate buses, 2 x 2 TopVia1 and 3 x 3 Via4 on the top-plate stacks, two 3 x 3 Via4 a unit onto 3 um
  Metal4 column lines, 3 x 3 Via4 onto 2 um Metal5 plate buses and onto the lane's buses, bp and bn doubled
  on Metal5. The 5 ohm aim is missed; the rest is not broken down (the Metal5 plate buses out to the far
  quadrants, about 90 um, and the single TopVia2 a unit are the likely larger parts).
- Second round, RC extraction, before and after: top switch to units 8.4-16.3 and 3.5-7.4 ohm; bottom
  switches 9.6-17.3 and 7.6-14.4 ohm; top plus bottom, the worst unit of a lane, 30.6-33.5 and 19.3-21.5
  ohm. The top path: the quadrants' join in the band (to the far units one 2 um Metal5 line of 19-38 um
  and two 2 x 2 TopVia1, in place of the TopMetal2 and TopMetal1 runs around the array), 2 x 2 TopVia2 a
  unit, two TopVia2 at every TopMetal1-TopMetal2 step, and the cut rows along the top switches' plate tracks in
  place of one 2 x 2 Via3, 3 x 3 Via4, 2 x 2 TopVia1 stack. The bottom path: 2 x 3 Via3 onto the bp and
  bn buses, and bp and bn doubled on Metal5 beside the array too (the far units' 17.3 ohm became 14.4).
- Still over the 5 ohm aim: the bottom path's far units (the 1.6 um bp / bn Metal4 buses, about 110 um
  from the Metal5 buses above the array to those below it, doubled on Metal5 only where no other plate's
  bus crosses, and 3 x 3 Via4 at each of their ends; Magic's Via1-Via4 are 9 ohm a cut), and the top
  path's far units (the 2 um Metal5 line, up to 38.5 um, about 1.7 ohm). Not broken down further.
- Not run: the RC extraction's `lanebw` (the review's record of what C-only leaves out).

### F3: lane B against lane A
- Mirrored XOR of the array region (`python3 layout/mirror_xor.py`), um2 before and after, whole region:
  Metal4 6.0 and 27.0, Via4 0.6 and 1.3, Metal5 197.9 and 392.5, TopVia1 0.7 and 2.8, TopMetal1 129.0 and
  241.4, TopVia2 3.2 and 6.5, TopMetal2 82.4 and 91.7. Above the ring's lower edge (the array and
  everything above it): 0 before; 1.1 um2 of TopMetal1 fill after, the rest 0.
- The XOR can't be empty below the array: lane A's units sit in the upper-left and lower-right quadrants,
  lane B's in the other two, so each lane's far plates cross the axis, and the two lanes cross each other
  an odd number of times. A crossing on the axis is its own mirror image, so a mirrored layout would join
  the two lanes there. The bottom plates' Metal5 buses below the array cross for the same reason; their
  2 um width doubles that part of the XOR.
- What is matched instead is each lane's resistance and capacitance to its far units. RC extraction,
  top switch to the far units, before and after: p 32.1 (A) against 40.7 ohm (B), then 16.3 against
  16.0; n 29.1 against 38.0, then 13.3 against 14.3. Lane B's buses pass under lane A's through two 2 x 2
  TopVia1 arrays and 1.2 um Metal5; lane A's far columns hop through TopMetal1 (two TopVia2) just below
  the ring. Top-plate wiring capacitance (C extraction), A against B: p 52.71 and 52.50 fF, n 51.07 and
  50.72 fF (before 57.24 and 57.26, 57.05 and 56.95).
- Lane to lane, top plate to top plate (the kick's budget, 0.1 fF): pp 0.030, nn 0.064, pn 0.009, np
  0.018 fF before; 0.037, 0.080, 0.012, 0.017 after. Lane B's Metal5 crossing widened to 3 um gave nn
  0.115-0.251 fF in the variants tried (its n line nears lane A's n TopMetal1 bus); it stays 1.2 um wide.
- Second round: the mirrored XOR (`python3 layout/mirror_xor.py`, its region now from the grounded Metal5
  line below the array to the bottom-plate buses above it), um2, whole region and above the ring's lower
  edge: Metal4 27.0 and 0, Via4 1.3 and 0, Metal5 417.2 and 141.2, TopVia1 5.6 and 5.6, TopMetal1 191.4
  and 191.4, TopVia2 6.5 and 6.5, TopMetal2 41.2 and 41.2. Above the ring's edge the XOR is now the band:
  the two lanes cross there, so one lane's Metal5 lines lie above the other's and the tabs and drops differ
  in length (section Structure); below it, the bottom plates' buses as before.
- Second round, RC extraction, top switch to the far units (the lower quadrant's), A against B: p 7.43
  and 7.42 ohm, n 6.32 and 6.30 ohm; bottom switches to the far units: p 14.43 and 13.99 ohm, n 13.47 and
  13.34 ohm. Top-plate wiring capacitance, A against B: p 44.04 and 44.50 fF, n 40.92 and 40.22 fF.
- Second round, lane to lane, top plate to top plate: pp 0.089, nn 0.007, pn 0.001, np 0.038 fF. Found by
  extracting variants: lane B's p drop 0.34 um (in x) from lane A's lower inner units gave np 0.268 fF with
  the vertical axis at 24 um, hence 28 um; lane B's TopVia2 pairs above its TopVia1 (island over lane A's
  Metal5 lines) gave np 0.325 fF; the band's TopMetal1 fill stopped below the TopMetal2 lines gave pp
  0.127 fF (1 fF less on each plate), so the fill stays under them.
- Third round: top plate to top plate pp 0.089, nn 0.007, pn 0.001, np 0.046 fF. Mirrored XOR, whole region
  and above the ring's lower edge: Metal5 501.6 and 225.6 um2 (417.2 and 141.2 before: the n lines' trims
  and lane B's grounded line differ by lane; the bottom plates' couplings to the inputs are mirrored), the
  other layers unchanged.

### F4: the top-plate load
- Top-plate wiring capacitance (C extraction): 57.0-57.3 fF before, 50.7-52.7 after. Of topa_p's: vcm
  11.3 fF before, 4.0 after (Msw's plate side now leaves under the row, away from vcm); vss 33.7 and
  31.9 fF.
- Lane bench at tt (`signoff sim signoff/ullage.toml lane --corner tt --out build/dev/lane_tt`), before and
  after: ctop_fF 83.73 and 77.94; Cs/(Cs + Ctop) gain 0.8565 and 0.8651.
- lanebw's held gain (`signoff run signoff/lanes.toml`): 0.865 (tt), 0.874 (ss_cold), 0.874 (ss_hot),
  0.853 (ff_hot); the run in section "lanebw's cost" read 0.856 at tt and 0.867 at ss_hot.
- Second round: each capacitor's quadrants joined inside the array through the band on its horizontal
  axis (section Structure), the top switches beside the array with their plate tracks on the band's lines
  and their vcm sides on the far side of their rows. Top-plate wiring capacitance (C extraction) 50.7-52.7
  fF before, 40.2-44.5 fF after; of topa_p's 44.0 fF: vss 23.3, topa_n 9.6 (5.7 before: the two TopMetal2
  lines 2 um apart over some 55 um, the two Metal5 lines 0.5 um apart), its own bottom plate 4.6, vcm 4.0.
  Lines 4 um apart (the band 4 um taller) moved 1.3 fF from topa_n to vss and left the total alike; not
  kept.
- Second round, lane bench at tt (`signoff sim signoff/ullage.toml lane --corner tt --out
  build/dev/lane_tt2`): ctop_fF 77.94 before, 71.28 after; Cs/(Cs + Ctop) gain 0.8651 and 0.8752 (inside
  the bench's 0.8-0.9 window).
- Second round, lanebw's held gain (`signoff run signoff/lanes.toml -j 2`), lane A / lane B: 0.8747 /
  0.8746 (tt), 0.8832 / 0.8833 (ss_cold), 0.8837 / 0.8837 (ss_hot), 0.8639 / 0.8639 (ff_hot); 0.865,
  0.874, 0.874, 0.853 before.
- Third round (C extraction), wiring total and p-n coupling: topa_p 45.20 and topa_n 44.29 fF (pn 11.27),
  topb_p 46.01 and topb_n 45.41 fF (pn 11.61); second round 44.04 / 40.92 (9.57), 44.50 / 40.22 (9.86).
  lanebw's held gain (`signoff run signoff/lanes.toml -j 2`), lane A / lane B: 0.8686 / 0.8667 (tt),
  0.8776 / 0.8759 (ss_cold), 0.8781 / 0.8765 (ss_hot), 0.8574 / 0.8553 (ff_hot). Lane B's differential load
  is some 1.3 fF above lane A's, so the lanes' gains now differ by 0.2 % (0.01 % in the second round); the
  chain corrects gain, but this is a step back; open: the same added load on lane A's plates.

### F5: the phase buses
- Every bus runs from its first tap to its last; vdd runs between phi1eb and phi1e. C extraction, before
  and after: phi1eb 114.7 and 88.2 fF in all, 39.5 and 14.4 fF of it to phi1e (lane B alike).
- Clock rows, `signoff sim signoff/ullage.toml clk --corner ff_hot --out build/dev/clk_ff` and
  `--corner ss_hot --out build/dev/clk_ss`, before and after (rows met both times; clkgen not re-timed):
  at ff_hot sample_order 52.7 and 46.7 ps, nonoverlap 55.2 and 53.8 ps (margin 5.2 and 3.8 ps to 50),
  track_window 1.815 and 1.825 ns; at ss_hot sample_order 103.6 and 92.7 ps, nonoverlap 89.5 and 87.1 ps
  (margin 10.5 and 12.9 ps to 100), track_window 1.636 and 1.653 ns (margin 36 and 53 ps).
- The phase window at ff_hot lost 1.4 ps: phi2's bus, now ended at Hn, is lighter and phi2 rises sooner.
- Second round: the top switches sit beside the array, so phi1e and phi1eb end there, not below it.
  phi1eb 88.2 fF before, 83.1 fF after (14.5 fF of it to phi1e); from its port to the top switches'
  gates (RC extraction, lane A) Tp 39.6 and 44.7 ohm, Tn 50.5 and 41.7 ohm. Clock rows, the commands
  above with `--out build/dev/clk_ff2` and `build/dev/clk_ss2`, every row met: at ff_hot sample_order
  45.97 ps (46.7 before), nonoverlap 53.24 ps (margin 3.24 ps to 50; 3.8 before), track_window 1.826 ns;
  at ss_hot sample_order 91.51 ps, nonoverlap 86.16 ps (margin 13.84 ps to 100), track_window 1.654 ns
  (margin 54 ps). switch_nonoverlap 215.7 and 387.3 ps, bottom_after_sample 65.8 and 113.1 ps,
  bottom_after_hold 135.0 and 272.0 ps (ff_hot, ss_hot).
- phi1eb from its port to the top switches' gates (RC extraction): Tp 30.6 ohm and Tn 41.1 before, 39.6
  and 50.5 after (lane A): the ports are at the top rails, which moved up by two input switches.

### F6: p and n at the ports
- inp and inn both enter at the top, 2 um rails between vss rails, their buses 1.6 um wide between vss
  buses; the four input switches sit above the array (Sp1, Sn1, Sn2, Sp2) and inn's bus runs as low as
  inp's. Port to the switches (RC extraction), before and after: inp 24.42 and 10.29 ohm, inn 33.98 and
  12.05 ohm; wiring capacitance (C extraction) inp 141.0 and 164.9 fF, inn 157.9 and 166.3 fF, of which
  30.6 fF is now inp to inn.
- Kick at ff_hot, `signoff sim signoff/ullage.toml kick --corner ff_hot --out build/dev/kick_ff`: 0.319 mV
  before, 0.329 mV after (limit 0.4); the inputs carry some 20 fF more wire each, 30.6 fF of it the pair's
  own coupling.
- Second round: port to the switches inp 10.29 and 9.63 ohm, inn 12.05 and 11.47 ohm (2 x 3 Via3 onto the
  buses); wiring capacitance unchanged (164.9 and 166.3 fF). Kick at ff_hot (`--out build/dev/kick_ff2`):
  0.481 mV, row kickback missed (limit 0.4; 0.329 with the first round's layout). Lane B's held value
  moves more than lane A's: kick_tone 0.231 (A) and 0.481 mV (B), kick_dc_neg 0.337 and 0.431, kick_dc_pos
  0.110 and 0.030 mV. Top plate to top plate between the lanes went down on the formula's terms (Cpp + Cnn -
  Cpn - Cnp 0.088 fF before, 0.057 after) and top plate to the other lane's bottom plates from 0.39-0.49 to
  0.01 fF; xa_bn to xb_bn rose from 4.82 to 6.63 fF, vcm's wire fell from 147.5 to 130.9 fF and vbh's
  from 128.6 to 115.6 fF, and each top plate carries some 7 fF less. Cause not found; open, and a
  reason not to take this layout into the chain until kick passes again.
- Third round, the cause: the held plates' p and n loads. Read signed and per sample (a lane's held value in
  xdut minus the reference chain's, with measure.held's held() on the runs' raw files), the DC cases follow
  K0 + K1 x held, K1 some 0.08 % in both rounds, K0 -0.06 (A) and -0.10 mV (B) in the first round and +0.11
  and +0.20 mV in the second. The held plates' common level is 33-35 mV lower in xdut than in the reference
  chains at every read, in both rounds (the other lane's switching keeps vbh lower), and an unequal load on
  p and n turns a common-level step into a differential one. Each top plate's load other than its partner
  (C extraction, wiring total less the p-n coupling), p less n: first round 1.64 (A) and 1.78 fF (B), second
  3.12 and 4.28 fF (the lines in the band: p's TopMetal2 line lies over the grounded TopMetal1 fill across
  its width, n's over 1 um of its 3). Check: short runs of the second round's kick deck (dc_pos, two samples,
  36 ns; ngspice on copies of its run folder with a capacitor to vss added on topa_n / topb_n in the th_lanes
  netlist; not committed): 0.8 and 2.0 fF moved the lane's kick by -0.053 and -0.133 mV, -0.066 mV a fF,
  and each lane's only by its own plates.
- Third round, fix (layout/th_lanes.py TRIM): each lane's n Metal5 line in the band runs on past its tab
  under the grounded TopMetal1 (lane A 14.4 um, lane B 18.7), and lane B's n line, which had no grounded
  neighbour (lane A's has the grounded Metal5 line between the lanes), gets a grounded Metal5 line below it
  from the ring to 14.8 um from the axis. p less n, as above: 0.91 (A) and 0.60 fF (B). Kick at ff_hot
  (`signoff sim signoff/ullage.toml kick --corner ff_hot --out build/dev/kick_ff4`): 0.331 mV, row kickback
  met (limit 0.4); kick_dc_pos 0.269 (A) and 0.283 (B), kick_dc_neg 0.197 and 0.197, kick_tone 0.331 and
  0.253 mV. An earlier cut (lane A's n line 8.4 um on, lane B's 18.7, no grounded line; p less n 1.67 and
  1.48 fF; `--out build/dev/kick_ff3`) read 0.330 mV (dc_pos 0.219 / 0.203, dc_neg 0.243 / 0.270, tone 0.284
  / 0.330), but hold_move_mV 0.108 (F1, third round); the loads were evened further for it.
- The common-level step itself (vbh lower with the other lane switching; 34 mV at the read) is not changed
  here; what remains of the kick, K1's 0.08 % of the held value, is likely the same step through the top
  switches' junctions (not analysed).

### The lanes run and the lane bench
- `signoff run signoff/lanes.toml -j 2`: SIGNOFF PASS (drc, lvs, pex, lock, spec). lane_bandwidth
  (lanebw's f3db, lane A / lane B): tt 3.284 / 3.289 GHz, ss_cold 2.923 / 2.927, ss_hot 2.727 / 2.731,
  ff_hot 3.538 / 3.546; the row is the worst, 2.727 GHz (at least 1). Area 1.241e5 um2 (1.18e5 in section
  "Lane-to-lane coupling of the top plates").
- Lane bench at tt, before and after: ron_bottom 17.93 and 17.94 ohm, ron_top 20.11 and 20.11,
  ron_hold 40.33 and 40.21, tau_track 31.50 and 31.51 ps, hold_settle 0.0022 and 0.0011 mV.
- Second round, `signoff run signoff/lanes.toml -j 2`: SIGNOFF PASS (drc, lvs, pex, lock, spec; spec 503
  s). lane_bandwidth, lane A / lane B: tt 3.259 / 3.265 GHz, ss_cold 2.898 / 2.902, ss_hot 2.708 / 2.713,
  ff_hot 3.510 / 3.517; the row is the worst, 2.708 GHz (at least 1). Each corner's f3db is 0.7-0.9 %
  below the first round's while the held gain rose 1.1-1.3 %; not analysed. Area 1.138e5 um2.
- Second round, lane bench at tt (`--out build/dev/lane_tt2`): ron_bottom 17.94 ohm, ron_top 20.10,
  ron_hold 40.43, tau_track 31.51 ps, hold_settle 0.0019 mV; rows ron_bottom, ron_top and hold_settle
  met.
- Third round, `signoff run signoff/lanes.toml -j 2`: SIGNOFF PASS (drc, lvs, pex, lock, spec; spec 381 s).
  lane_bandwidth, lane A / lane B: tt 3.169 / 3.173 GHz, ss_cold 2.822 / 2.825, ss_hot 2.649 / 2.651,
  ff_hot 3.393 / 3.398; the row is the worst, 2.649 GHz (at least 1); 2.6-2.8 % below the second round (the
  inputs' added coupling and the top plates' added load). Area 1.138e5 um2 (unchanged). RC extraction: top
  switch to units 3.5-7.4 ohm, bottom switches to units 7.6-14.4 ohm (unchanged).
- Third round, clock rows (`signoff sim signoff/ullage.toml clk --corner ff_hot --out build/dev/clk_ff4`),
  every row met: sample_order 45.99 ps, nonoverlap 53.24 ps (margin 3.24 ps to 50), switch_nonoverlap
  215.4 ps, bottom_after_sample 65.9 ps, bottom_after_hold 135.0 ps, track_window 1.826 ns. Not run: ss_hot.
- Not run in the third round: the lane bench.

### The planted fault, re-cut
- tests/faults/lanes_phi1eb_loaded.patch now adds its 40 x 73 um Metal4 plate over a grounded Metal3
  plate above the top rails, where lane A's phi1eb bus has its port, and extends the bus up to it. On a
  patched copy (`git apply`, `make layout`): phia1eb 295.1 fF against 88.2 (phib1eb 88.3), some 207 fF
  more. `signoff sim signoff/ullage.toml skew --corner tt --samples 0 --out build/dev/skewf` there: nominal
  skew 16.63 ps (lane A's delay 115.7 ps, lane B's 99.0), row lane_skew_nominal (at most 2.36 ps) missed;
  the same command on the clean tree: 0.045 ps.
- The first cut of the patch (a plate below the vbh block's rails) read 17.7 / 25.5 / 26.2 / 12.3 ps at
  tt / ss_cold / ss_hot / ff_hot on a patched copy; unpatched, the model's lanes run read 0.015-0.026 ps.
- Second round: the same hunk, re-cut against the new script (it had applied with a 29-line offset).
  On a patched copy (`patch -p1`, then th_lanes.py, `signoff extract` and merge_fingers.py as in `make
  layout`): phia1eb 290.0 fF against 83.1 (phib1eb 83.1), some 207 fF more. `signoff sim
  signoff/ullage.toml skew --corner tt --samples 0 --out build/dev/skewf` there: nominal skew 16.65 ps
  (lane A's delay 115.2 ps, lane B's 98.6), row lane_skew_nominal (at most 2.36 ps) missed; on the clean
  tree (`--out build/dev/skew_clean2`): 0.047 ps, met.
- Third round: the patch applies unchanged (`git apply --check`); not re-run.

## Lane-to-lane coupling of the top plates (fixed)
- Seen: with the chain on the extracted lanes, `signoff sim signoff/ullage.toml kick --corner tt` gave
  8.31 mV (limit 0.4), and the lane bench's 240 MHz anchor voided its run (the held fundamental 5 % over
  -1 dBFS x the hold transition's gain). Cause: C(topa_p, topb_p) 12.95 fF and C(topa_n, topb_n) 16.05 fF
  in the first array (the TopMetal1 buses of A and B 2 um apart over some 60 um, the TopMetal2 column
  lines of both lanes side by side in every column, and A and B units of one polarity next to each
  other). When lane B starts tracking, its top plates jump by its held value while lane A holds, and
  lane A's held value moves by (Cpp + Cnn - Cpn - Cnp) / 2 / 580 fF = 2.3 % of lane B's.
- Fix (layout/th_lanes.py, the arrangement above): pp 0.03, nn 0.06, pn 0.01, np 0.02 fF (Magic's C
  extraction; it counts side coupling within 8 um, so the figure rests on the grounded shields wherever
  the lanes meet). Cost: the cell grew from 1.07e5 to 1.18e5 um2 (the lanes 9 um further out, XL 57 um),
  each top plate carries some 8 fF more wire (to vss), p-n coupling inside a lane 5.6 fF (was 1.3);
  lanebw at tt 3.17 GHz with the resized clkgen (3.26 before the change), held gain 0.856 (unchanged). After it: kick at tt on the
  extracted lanes (see docs/review.md), the lane bench's anchors hold at tt (R_on bottom 17.9, top
  20.1 ohm).
- Then kick at ff_hot still missed: 0.461 mV (tt 0.336; the lanes' schematic with the same clkgen 0.179
  at tt). Runs of the kick bench at tt with classes of the extraction's capacitors left out (a scratch
  copy of the netlist, not committed): without the capacitors between lane A's and lane B's nets 0.329,
  without those on vbh 0.341 (and with 100 pF added on vbh 0.314), without those on the top plates
  other than to vss 0.355, without those on inp / inn 0.233 mV. So the input trunk's wire (250 fF on
  each of inp and inn, the lanes' Metal4 buses running the column's whole height) slows the buffer's
  settling from the other lane's track start, whose plates arrive at vbh, not at the input's level.
  Fix: the inp bus stops at the lower Sp unit, inn at the upper Sn unit (141 and 158 fF); kick 0.269 /
  0.255 / 0.321 mV at tt / ss_hot / ff_hot (`signoff sim ... kick`, 2026-12-20); the clock rows did
  not move (phase lines within 0.5 fF).
- Lane A's and B's top-plate wiring agree within 0.1 fF a polarity, bottom plates within 0.3 fF (a
  grounded Metal5 line, placed by measurement, evens them).

## Failures seen (and fixed)
- Second round, drc of th_lanes: V4.b1 (a Via4 array of more than 3 x 3 needs a wider space in one
  direction) on the first top-plate stacks with 4 rows of Via4, now 3 rows; V4.b (0.22 um) where the Metal5
  doubling's Via4 beside the array met the 3 x 3 Via4 of the bottom plates' Metal5 buses, now 3 um from
  either end of the doubling. The first placement of Tp and Tn overlapped (Tp's row on the lower band
  line, Tn's on the upper one): the unit on the upper line is now Tn, the mirrored one Tp.
- The clk bench on the extracted lanes voided its four bottom-switch rows: no vector v(xl.xa_xsp1_g)
  (`signoff sim signoff/crossings.toml clk`, 2026-12-20). Sp1 and Sp2 are alike and in parallel, so
  the match gives their gate nets no schematic name; the script now names each bootstrap unit's gate
  on its Metal3 track in the top cell (xa_xsp1_g and kin), as it named the bottom plates.
- Metal4 area (M4.d, 0.144 um2): the 0.29 um pads of stacked Via3/Via4 were too small (drc of the
  bootstrap_sw unit alone); pads are now 0.4 um square.
- Port labels off their metal (Pin.g, and LVS: the top-plate ports had no net): the labels of
  topa_p .. topb_n were placed 3 um beyond the end of their TopMetal1 buses (drc and lvs of th_lanes).
- M4.b between the vbh block's two supply straps (0.2 um); moved 1.4 um apart.
- The dummies' ring was strapped to the lanes' vss on Metal5 that stopped 1.1 um short of the ring:
  LVS passed (netgen drops shorted dummies) but the ring floated; the strap now starts at the ring's
  centre line (seen in build/extracted/th_lanes.spice: the dummies on a net of their own).
- The Tp and Tn units' b track (a top plate) first ran the whole 52 um row next to the ck (phi1e)
  track; it now runs only to the lane buses that need it (12.5 um), between the cell's edge and vss.

## The lanebw bench: run time and held gain
- `signoff sim signoff/lanes.toml lanebw --corner tt` with bw.sp's 67 samples (294.5 ns, 4 ps step
  ceiling) on the extracted lanes (771 devices, 1738 capacitors) and two clkgens: not finished after
  30 minutes (29.2 CPU-min), signoff's time-out; no figure. The bench now takes 31 samples after 13 ns
  (138.5 ns): at tt (private config build/h1/dev.toml, bench lanebw31, the same deck) f3db 3.32 GHz
  (lane A) and 3.31 GHz (lane B), 22.0 CPU-minutes; over the architecture's 10 CPU-min a transient.
- The same run held a low-tone gain of 0.858 (A) and 0.857 (B), not the 0.95 the schematic's budget
  gave (Cs/(Cs + Ctop)): about 80 fF on each top plate. Of the 67 fF of wiring capacitance on topa_p in
  build/extracted/th_lanes.spice: 22 fF to vcm (the Tp unit's alternating source/drain risers of Msw),
  13 fF to topb_p (the array's TopMetal2 column lines of lane A pass over lane B's units and back),
  9 fF to vss, 6.8 fF to phia1e, 3.6 fF to its own bottom plate. measure.held's LANE_GAIN is 0.86 from
  this run. To win gain back: column lines that pass only over their own units (or a shield), and
  Msw's b stripes raised on one side only.
- `signoff run signoff/lanes.toml` (drc, lvs, pex, lock pass; 22.9 min wall, 68.5 CPU-min): lanebw
  f3db 2.86 GHz (ss_cold), 2.67 GHz (ss_hot), 3.53 GHz (ff_hot), held gain 0.84-0.87; at tt ngspice
  stopped at the first time point ("timestep too small; initial timepoint: trouble with node
  xdut.xlanes.xb_bp", the operating point only from the transient fallback). The tt run that passed
  (3.31 GHz) had the earlier cells/clkgen.spice; this one had the clkgen being changed in parallel
  (fingered phi1eb driver). Open: a start that converges at tt (e.g. .nodeset of the four bottom plates).

## lanebw at tt: no start (fixed with a .nodeset)
- Seen: the run above at tt (build/signoff/lanes/spec/lanebw/tt/run.log): dynamic gmin, true gmin and
  source stepping failed, then "Transient op failed, timestep too small", every node NaN (inp too), so the
  named node (xdut.xlanes.xb_bp) is only the first of the list. The same deck with `op` in place of `tran`
  (ngspice 45 on a copy of the run's deck, build/h4/dbg/, tt) reached its point through the transient
  fallback; with `tran 1p 0.2n 0 4p` the fallback failed as in the run: the fallback is marginal.
- Cause: at t = 0 lane B holds, so its top plates and every off booster's ct/g island are held only by
  off junctions and rshunt's 1 Tohm (design note ss-cold-operating-point); the extracted lanes (771
  devices) give Newton no DC point from zero, and even a .nodeset of every node at the fallback's own
  solution did not let gmin stepping converge (same copy, `op`): the point exists only as the end of a
  transient. The fingered clkgen changed the fallback's path, not the circuit's state.
- Fix (benches/lanebw.sp): a .nodeset of the state at t = 0 (lane A tracking, lane B holding): bottom
  plates at 0.6 V (A) and vbh (B), top plates, vbh, and each boost_sw's eight nodes on or off, at the
  fallback's levels. With it the fallback finished at tt (copy, tran to 0.2 ns; then `signoff sim
  signoff/lanes.toml lanebw --corner tt`). signoff still notes that the point came from the fallback;
  nothing is read before tskip (13 ns).

## lanebw's cost: a 16 ps step ceiling (31 samples kept)
- Seen: 22.0 CPU-min a corner (above; 31 samples, `tran 1p 138.5n 0 4p`). The ss_hot run of
  `signoff run signoff/lanes.toml` wrote 35,943 points in 138.5 ns: 3.85 ps a point, i.e. nearly every
  step was the 4 ps ceiling, not ngspice's error control; about 37 ms a point.
- The ceiling: the same deck at ss_hot with 16 ps (private config build/h4/dev.toml, bench lanebw_m16,
  the nodeset in): 12,233 points, 10.5 CPU-min (machine loaded with 8 other runs); f3db 2.683 GHz (A)
  and 2.679 GHz (B) against 2.670 and 2.668 GHz at 4 ps; held gain 0.8665 (A) against 0.8664; the
  highest tone (3.92 GHz) -5.000 dB against -5.072 dB (B: -5.009 against -5.072). 16 ps kept.
- The record: 23 samples in place of 31 (stop 106.5 ns): the eleven tones' aliases fill bins 1-11 of
  23, each its own (tones 32.6 MHz .. 3.88 GHz, k = 3, 19, 45, 74, 90, 121, 147, 177, 222, 266, 357),
  still coherent, still held samples, the anchor (LANE_GAIN +/- 1 dB) unchanged.
- Now: `signoff sim signoff/lanes.toml lanebw --corner tt`: f3db 3.387 GHz (A), 3.381 GHz (B), held gain
  0.856 (A) and 0.855 (B), 10,126 points, 8.9 CPU-min (user time of the whole command, machine loaded
  with 10 other ngspice runs); the row (at least 1 GHz) met. At ss_hot: f3db 2.750 GHz (A), 2.739 GHz (B),
  held gain 0.867 and 0.866, 9,397 points, 7.9 CPU-min.
- Open: 23 samples read less loss than 31 at ss_hot (both at 16 ps): 2413 MHz -2.487 dB (31 samples:
  2435 MHz -2.573), 2891 MHz -3.197 (2927 MHz -3.385), 3880 MHz -4.753 (3919 MHz -5.000), lane A; the
  frequency offsets explain some 0.04-0.06 dB of it, so 0.05-0.18 dB is unexplained and f3db rose 2.6 %
  (2.679 to 2.739 GHz, lane B). Not analysed (a start-up residue weighs more in a shorter record is one
  guess); 31 samples at 16 ps cost 10.5 CPU-min at ss_hot. Since the cause was not found, the bench
  went back to 31 samples (bw.sp's tones in 31 samples, as the first cut) with the 16 ps ceiling and the
  nodeset; its figures are those of the sign-off runs of `signoff/lanes.toml` (docs/review.md).

## Bottom plates named in the top cell; the lane bench on the extracted lanes
- xa_bp, xa_bn, xb_bp, xb_bn are text labels (Metal4 text purpose, 50/25: a net name, no port) on each
  lane's bp / bn Metal4 bus at the array's axis, so a bench's v(xdut.xa.bp) (renamed xa_bp) reaches
  the plate even where a faulted layout's extraction does not match the schematic.
  `signoff run signoff/lanes.toml --only drc,lvs`: drc pass, lvs pass (254 devices and 21 ports match);
  `signoff extract signoff/lanes.toml th_lanes` names the four nets xa_bp .. xb_bn.
- `signoff sim signoff/ullage.toml lane --corner ss_hot` (17.9 CPU-min) on the extracted lanes: the bench
  voided its run on two of its anchors: "lane A gain Cs/(Cs+Ctop) = 0.864904 is outside 0.9..1.0" (the
  window was set for the schematic's Ctop; the drawn top plate carries 85.8 fF, ctop_fF of the same run,
  and lanebw's held gain 0.855-0.866 agrees), and "lane A held 240 MHz fundamental 0.321811 V is not
  within 3 % of -1 dBFS x gain": 2 x 0.17825 V x 0.8649 = 0.3084 V, so the held 240 MHz amplitude is
  4.3 % above what the DC gain predicts (not analysed here). Printed before the anchor stopped it: ron_bot_max_ohm 25.12,
  ron_bot_spread_ohm 2.87, ron_top_ohm 23.91, ron_hold_ohm 47.03, tau_track_ps 40.7, hold_settle_mV
  0.00045. Open (benches/lane.sp, not changed here): the gain window for the drawn lanes, and the 4.3 %.

## Planted fault through the layout script (not committed: it kills the lanes)
- The patch raises the a-side stripes of XMcba and XMcbs in the bootstrap_sw unit to the vss track: cb
  stays at vss in track, the bottom-plate switch's gate sits near VDD instead of following the input.
- Run: a copy of the project in build/h4/scratch/ (rsync without build/ and .git), patch -p1, `make layout`,
  `signoff sim signoff/ullage.toml lane --corner ss_hot` (15.9 CPU-min). The extraction had the fault (in
  the run's cells.spice, 8 fewer 2-3 um nMOS on inp, 16 more on vss). Printed: ron_bot_max_ohm 737.7
  (clean: 25.1; limit 40), ron_bot_n_posfs 89.2, ron_bot_p_negfs 92.0, ron_top_ohm 23.9, tau_track_ps 432
  (clean 40.7), held_err_mV 181. The run was voided as the clean one was (gain 0.861 outside 0.9..1.0), and
  also by "lane A held value is off -Vin_diff x gain by more than 2 mV" (and lane B's): the lane no
  longer tracks within the window. signoff counts a voided run as a crash, no catch: as planted, this
  fault kills the held values, so even with the gain window fixed it would not count. A milder fault is
  needed (e.g. only XMcbs's a side, or only one of the two parallel units of a side); not tried.
- The same patched copy on `signoff sim signoff/lanes.toml lanebw --corner tt` (8.5 CPU-min): voided by
  lanebw's anchor, "lane A: the low tone's held gain 1.143 is +2.47 dB from the expected 0.86". So the
  patch is not in tests/faults/ and no [[fault]] names it: pending row lanes-fault.
