# th_lanes layout (layout/th_lanes.py)

How the drawn lanes are built, and what was seen on the way. Checks: `signoff run signoff/lanes.toml
--only drc,lvs` (the kit's KLayout deck; Magic extraction and netgen), and the unit cells alone through a
private configuration listing one cell (build/h1/, not committed).

## Structure
- Devices are the kit's PCells (nmos, pmos, nmosHV, cmim, rhigh), each made by its own `klayout -zz -r`
  call into build/layout/pcells/ (remade when missing); the script drops their text, heat and substrate
  marker layers and their pin shapes, and places them with gdstk.
- A unit cell (`bootstrap_sw`, `boost_sw`, the vbh block) is one row of devices, actives from y = 0, under
  a channel of Metal3 tracks, one a net. Every source/drain stripe gets a Via1 near its top and an M2 riser
  to its net's track; each device's gates are joined by a poly bar under the active, contacted to an M1 bar
  whose Via1 and riser sit left of the device. Substrate and well ties are columns in the row (LU.b: no
  nMOS far from a tie); each pMOS group sits in one n-well island with its tie (ct or vdd, as in the
  schematic). The boost capacitor lies beside the channel, its plates taken down to the ct and cb tracks.
- Sampling capacitors: each 0.5 pF capacitor is four 9.07 um cmim units (schematic changed to match:
  cells/sampler_lane.spice), 16 units in a 4 x 4 core whose every capacitor has its centroid at the
  array's centre, lane B's units the mirror of lane A's, ringed by 20 dummies with both plates on vss.
  Top plates: TopMetal1 units, a TopVia2 each onto its column's TopMetal2 line, the lines to TopMetal1
  buses above (p) and below (n) the array. Bottom plates: a Via4 each onto a Metal4 column line, to Metal5
  buses.
- Lanes: eight unit cells a column (Sp1 Sp2 Hp Tp above the array's axis, Tn Hn Sn2 Sn1 below), lane B's
  column the mirror of lane A's about the array's axis. Sixteen vertical Metal4 buses over each column
  carry every net of the lane and drop Via3 onto the unit cells' port tracks; the phase buses (phi1eb
  among them) are mirror images, so equal in length, load and neighbours. The top-plate buses (topp,
  topn) are short and sit beside vss, away from the phase buses.
- inp and vcm enter at the top on the cell's axis, inn at the bottom, and run to both lanes' buses over
  equal lengths; vbh leaves the vbh block on the axis (Metal4 up, a Metal5 strap out to both lanes).

## Known asymmetry
- The array's p-side top-plate buses of A and B cross the whole array, so they lie at two heights
  (4 um apart); lane B's topp Metal4 stub is 4 um longer than lane A's (likewise topn). Some 4 um of
  0.8 um Metal4 crossing five Metal3 tracks of the Tp unit: well under 0.1 fF.

## Failures seen (and fixed)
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
