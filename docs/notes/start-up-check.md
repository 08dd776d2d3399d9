# The ramp bench did not show start-up; its operating point needed a DC-defined clock state

**Seen.** Review of the extracted chain, F7: the `ramp` bench counted rating violations over the
supply ramps and the unbiased state and stopped 8 ns after the clock started, so a chain left in
standby (ctl held at ground) would have passed.

**Done.** Each ramp run (both supply orders, at the corner's supplies and at both crossings) is now
also measured by `measure.startup` at the clock's start, 3 us after ibias arrives: the standby
current (XMSB's drain current), the VGS of ctl's pull-down XMCP, ctl and vbh against a biased
operating point of the same deck at the same supplies, and the output common mode against 0.6 V.
One period after the clock starts, the sources step the pins by a DC difference of 0.2 V, and lane
B's first hold of it is read against -0.74 x 0.2 V. `violations_startup` keeps every run and
supply set; each ramp is as before up to the end of the clock's first period (5.014 us), its second
period now carries the DC step, and it runs 0.5 ns longer, to lane B's read.

**The operating point's clock state.** With both clock inputs low, as in the ramps, the clock
generators' interlock (phi2's NOR gated by phi1, phi1 gated by phi2) has two DC states. The ramps
come up in hold (phi2 high) at every corner. The first cut's operating point took the track state
at ss_cold (vdd12 1.14 V): there the bootstrapped bottom switches' boost capacitors hold no charge,
their gates and wells have no DC solution of their own (an nwell at 0.90 V under 1.14 V sources),
and the chain drew 16.8 mA from vdd33 and 3.6 mA from vdd12 against 10.7 and 1.9 mA in the ramps,
with ctl at 0.842 V against the ramps' 0.809 V (33 mV). The operating points now take both clock
inputs high: phi1 and phi2 are then low and every lane switch is off through a gate that the clock
drives, and ctl came to 0.8095 V, as in the ramp.

**Shown by.** `signoff sim CONFIG ramp --corner C`, the worst of six ramps a corner (tt / ss_cold /
ss_hot / ff_hot): standby 1.2e-6 / 0.0020 / 1.2e-5 / 2.7e-4 uA; pull-down VGS 21 / 13 / 23 / 36 mV; ctl
0.04 / 1.03 / 0.06 / 0.02 mV and vbh 0.002 / 0.007 / 0.002 / 0.048 mV from the operating point; output
common mode 1.8 / 5.1 / 2.2 / 1.4 mV from 0.6 V; lane B's held sample 0.51 / 0.04 / 0.02 / 1.09 dB
from -0.74 x 0.2 V (139.8, 148.0, 147.8 and 130.8 mV held at the corner's supplies);
`violations_startup` 0 at each. The output common mode settles within 30 mV of 0.6 V 1.60 / 2.90 /
1.78 / 0.94 us after ibias arrives; the slowest, at ss_cold with vdd33 3.465 V and vdd12 1.14 V
(vdd12 first), settles 0.1 us before the clock starts. The extension cost no CPU time that a run could show: ramp at ss_hot and at
ff_hot run side by side with the bench before it took 338 against 343 CPU-s and 334 against 324.

A copy of fe_buffer without XMNB (nob never pulled down, so ctl stays at ground) keeps
`violations_startup` at 0 at tt, which is all the bench counted before; the start-up figures read
pull-down VGS 1.39 V, output common mode 310 mV from 0.6 V and no settling time. Its ctl (0.03 mV)
and held sample (1.49 dB) stay inside their limits: the operating point carries the same fault, and
the differential path still works.

## The crossing vdd33 +5 % / vdd12 -5 % has no start-up figures

In the sign-off run of 8fb9319 the ramp bench's operating point at 3.465 V / 1.14 V failed at ss_cold on
the revised lanes (gmin and source stepping failed, then "timestep too small" at inp in the transient
op), and with it every start-up row at that corner. The op alone reproduces it (1.8 CPU-min). That
crossing's operating point is left out, so its two ramps are checked for ratings only; the corner's own
supplies and the other crossing keep every start-up figure. Not mended yet: a converging op there.
