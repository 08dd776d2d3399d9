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

**What the extraction moved**, row by row: the sign-off run of 593ced7 (lanes' schematic, the first
clkgen) against the sign-off run of 2bb3f5f (extracted lanes; clkgen and the boosters resized for
them, design note clkgen-extracted-loads), worst corner each:
- `sfdr_30m` 76.0 to 75.8 dBc (tt); `sfdr_240m` 74.8 (ss_hot) to 75.8 dBc (ff_hot), range 75.8-82.5.
- `bandwidth` 2.76 (ss_hot) to 2.12 GHz (ss_hot): each top plate carries some 85 fF against 26 fF,
  and the chain's held gain falls from 0.76 to 0.71 (measure.held's expected gain is 0.74).
- `kickback` 0.202 (ff_hot) to 0.319 mV (ff_hot). On the way: 8.31 mV at tt with the first array
  (the lanes' top plates coupled), 0.461 mV at ff_hot with the input trunk's full-height buses
  (design note th-lanes-layout).
- `out_cm` 2.8 to 4.0 mV (ss_hot; and cm is now one 250 ns run, its idle window earlier: review D4);
  `pin_current` 4.4 to 4.3 uA; `power` 39.5 to 41.6 mW (the larger clkgen).
- `ron_bottom` 20.6 to 24.1 ohm, `ron_top` 21.0 to 24.8 ohm (ss_hot); `hold_settle` 1.2e-4 to 8.7e-4 mV.
- Clock rows, on the extracted loads: sample order 66.5 to 52.7 ps least, phase window 62.9-89.6 to
  55.2-90.7 ps, track window 1.69 to 1.636 ns least.
- Mismatch at tt: `lane_skew` 1.12 to 1.73 ps worst of 30, sigma 0.57 to 0.61 ps; `lane_offset`
  sigma 0.55 to 0.45 mV; `sfdr_240m_mismatch` 77.6-78.8 to 80.1-81.0 dBc; `cm_mismatch` 5.1 mV both.
- `noise` and `cmfb_pm` run on their own lumped lane loads and did not move (227 uV, 76.8 deg).

**The buffer's output at each track start, extracted load, ff_hot** (the cm bench's deck with a
`write` added, a scratch copy not committed, `signoff sim ... --corner ff_hot` on 2bb3f5f): idle, the
differential output moves 1.2 mV at each track start (peak some 210 ps after phi2 falls) and is back
within 1 mV by 222 ps. With the full-scale 240 MHz tone, against a fit of the output to the input and
its derivative over the quiet part of each half period (gain 0.370 from the source EMF, 61 ps), the
output departs by 44-58 mV 200-300 ps after each track start (the other lane's plates arrive at vbh,
not at the signal), is within 2 mV of the fit 466-478 ps after it, and within 0.19 mV at +1.8 ns; the
sampling instant is some 2.09 ns after the track start. Settled well before it, as on the schematic
(about 100 mV, settled within 0.3 ns there, by the review's read).
