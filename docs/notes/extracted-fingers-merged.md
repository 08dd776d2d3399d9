# The chain on the extracted lanes: each device's fingers as one instance

**Seen.** With the layout key of `th_lanes` in `signoff/ullage.toml`, the chain simulates Magic's C
extraction of the drawn lanes, where every finger is a device of its own: 714 transistors (against
the schematic's 280 instances) and 1738 capacitors. A chain transient then ran several times longer
than on the lanes' schematic: `sfdr240` at tt past 19 CPU-minutes against some 5, the eight `sfdr240m`
samples each past signoff's 30-minute time-out (2026-12-20, first session of that day). The whole
sign-off would not have fitted CI's time.

**Cause.** ngspice evaluates each PSP instance at every time step; the fingers of a device are exactly
in parallel in a C-only extraction (a net is one node), so 497 of the 714 evaluations repeat another's.

**Fix.** `layout/merge_fingers.py` (run by `make layout` after `signoff extract`) writes the same
netlist with each group of fingers that share model, w, l, gate, bulk and the drain/source pair as one
instance with m = N, ad/as/pd/ps the fingers' mean (so the junction totals are Magic's), every
capacitor, MIM unit and net name as Magic wrote them: 217 instances. Both sign-off configurations
name it in the cell's `extracted` key; signoff matches it to the schematic and to Magic's capacitance
on every run. The kit's mismatch model scales delvto and factuo by 1/sqrt(m w l), as N independent
fingers average; its dw and dl draws act once on the merged device (2-4 nm: a wider spread than N
fingers would give, on the pessimistic side).

**Runs** (`signoff sim ... --corner tt`, one thread, 2026-12-20): `sfdr240` on the merged extraction
8.7 CPU-min, SFDR 80.5 dBc, held gain 0.710 (on the lanes' schematic, the same hour: 8.4 CPU-min,
78.1 dBc, 0.758); `lanebw` 2.4 CPU-min against 10.5 with every finger a device.

**What the extraction moved** (schematic figure from the sign-off run of 593ced7, extracted figure
from `signoff sim` at tt this session unless a corner is named):
- held gain (the chain's, at 240 MHz): 0.758 to 0.710: each top plate carries some 85 fF (the top
  switch's junction and wiring) against the schematic's 26 fF; measure.held's expected gain is 0.74.
- `bandwidth` (`bw`): 2.76-3.21 GHz over the corners on the schematic; 2.37 GHz at tt extracted (limit 1.0).
- `sfdr_240m`: 78.1 to 80.5 dBc at tt.
- `kickback`: 0.17 mV to 8.31 mV with the first array (the lanes' top plates coupled, design note
  th-lanes-layout), 0.336 mV after the shielded array, 0.269 mV with the input trunk shortened (limit
  0.4; ff_hot 0.461 then 0.321).
- the clock rows: the phase lines' wiring broke the phase and track windows until clkgen was resized
  (design note clkgen-extracted-loads).
- `lane_skew`: on the extracted lanes three samples at tt gave 0.37-0.45 ps, with a systematic part of
  some 0.4 ps between the lanes (schematic: 0.12-0.59 ps on the same seeds).
The sign-off run's figures at every corner are in docs/review.md and README.
