# clkgen on the lanes' load: the sampling edge is phi1eb's rise

Review of the plan for extraction, D1, and review of the first chain, C6. The clk bench now loads the
two clkgen instances with `th_lanes` itself (inputs at 0.6 V through 25 ohm, vcm 0.6 V, 20 fF of wire
estimate on each phase line) and times every row on the switches' gates: a switch is taken as off
(on) when its gate falls (rises) through vcm + Vth, Vth being the kit's PSP `vth` of a nominal replica
of the 36 um lv switch nMOS at VSB 0.6 V (0.503 V at tt); the hold switches through vbh + Vth. Runs
below are `signoff sim signoff/ullage.toml clk --corner C` (one corner a run) unless named otherwise.

## 1. The track window fell below 1.6 ns on the switches' instants

**Seen.** With the lanes as load and the old clkgen (phases sized for 60/30 fF), the top switch's gate
crossed vcm + Vth 126 / 159 / 173 ps after ck (tt / ss_cold / ss_hot), and the track window, from
the later of the top and bottom switches closing to the next sampling instant, was 1.650 / 1.539 /
1.516 ns (row 1.6 ns; the old bench voided the run below 1.6 ns, so the row showed "not measured").
phi2b fell 98 / 118 / 128 ps after phi2 rose.

**Cause.** At track start the top switch (boost_sw) closes only after its booster: its gate follows ct
to about 0.9 V and crosses vcm + Vth (1.10 V) when the NOR lifts cb, about 100 ps of inverter delay
(ckd) after phi1eb falls; at tt that was 258 ps after phi1eb's fall. phi1eb's fall itself waited for
phi2 (z = NOR(ck, phi2)) and was driven by a 4 um nMOS into about 250 fF; phi1e waited for phi2b,
whose driver (3 um stack, 6 um pMOS) was sized for 30 fF and carried 67 um of gate.

**Fix.** phi1eb and phi1e are now two inverters from ck and ckb with no interlock: they only connect
the top plates to vcm, which the hold switches do not touch, and the booster's own delay keeps the
opening lane's top switch closing some 300 ps after the clock edge, well after the closing lane's top
switch has opened. phi1 and phi1b keep the phi2 / phi2b interlock (the bottom switches close after
the hold switches open: bottom_after_hold_ps 158-301 ps). phi1eb's fall driver is 12 um, phi2b's
stack 8 um and pMOS 16 um, phi1b's fall driver 12 um. Track window after: 1.772 / 1.690 / 1.687 /
1.821 ns (tt / ss_cold / ss_hot / ff_hot); phi2b now falls 27-32 ps after phi2 rises.

## 2. A single wide pMOS finger is a third as strong

**Seen.** phi1eb's rise (20-80 %) was 53 ps with the old 16 um driver, 49 ps at 40 um and 45 ps at
64 um, each one finger (clk, tt): widening barely helped.

**Cause.** The kit's PSP cards change with finger width (design note finger-width): an lv pMOS, L
0.13 um, VSD 0.7 V, VSG 1.2 V, tt, gave 62 uA/um as one 64 um finger and 177 uA/um as 4 um fingers
(ng = 16 or sixteen devices alike; an ngspice op of the kit model).

**Fix.** The sampling-edge driver is sixteen 4 um pMOS (XMebp1-16): phi1eb rises in 21 ps at tt,
17 ps at ff_hot, 27-31 ps at ss; the top switch opens 91 / 114 / 125 / 79 ps after ck (tt / ss_cold
/ ss_hot / ff_hot), 40-59 ps of it in the booster's pull-down.

## 3. Lane skew of 2.26 ps in one mismatch sample

**Seen.** `signoff sim build/h3/dev.toml skew --corner tt --samples 2`, with XMzen (12 um) and XMebp
(64 um) each one device: skew (lane A minus lane B, top-switch gate through vcm + Vth from each
lane's clock edge) 2.26 ps in sample 1 and -0.68 ps in sample 2, against 2.36 ps for every sample.

**Cause.** Sample 1 re-run by hand (ngspice on the run's own deck) with the mismatch of chosen
devices switched off by the kit's mm_ok = 0: all devices nominal -0.02 ps; clkgen mismatch alone
2.14 ps; XMzen, XMzep, XMebp, XMebn alone 3.10 ps (the draws are not kept across those variants, so
the figures are of one order, not a sum); the phi1e path alone -0.11 ps. The kit draws one mismatch
sample a device, and besides the Vth term (3.9 mV / sqrt(W L) for the nMOS, small at 12-64 um) it
varies L by 2 nm whatever the width: 1.5 % of 0.13 um, which moves a short-channel device's current
by a few per cent and the two-stage path's some 60 ps by 1-2 ps.

**Fix.** The matched drivers are drawn as many independent devices, as their fingers are in the
layout: XMzen six 2 um nMOS, XMebp sixteen 4 um pMOS. `signoff sim build/h3/dev.toml skew --corner tt
--samples 30` (the same seeds): skew -1.12 to +0.87 ps, every sample within 1.12 ps (bound 2.36 ps),
sigma 0.572 ps (R10's 0.8 ps for skew and bandwidth mismatch together; the architecture's split
gives skew about 0.55 ps), mean -0.05 ps; each lane's delay 91.4 ps with a sigma of 0.35-0.37 ps.
65 CPU-minutes for the 30 runs.

## 4. Open: the non-overlap on the switches

**Seen.** On the switches' instants (the last bottom switch off to the first hold switch on) the
non-overlap is 287 / 348 / 361 / 236 ps (tt / ss_cold / ss_hot / ff_hot), against the row's 50-100 ps;
the phases' own window (phi1 fall to phi2 rise, vdd/2) is 74.3 / 89.6 / 88.9 / 62.9 ps with the lanes'
load.

**Cause.** The hold switch is a boost_sw: its gate reaches about 0.87 V (tt) through Mtg and crosses
vbh + Vth only when its booster lifts cb: 313 ps after phi2b fell (tt, the old clkgen's run). No clock timing that keeps
phi2 after phi1 can bring that under 100 ps; the late side costs hold time only (the hold read is
100 ps before phi2 falls, about 1.3 ns later).

**Not fixed here:** the row's definition or the hold booster (`boost_sw`, the lanes' cell) is the
lead's decision.

## Chain check at tt after the change

`signoff sim signoff/ullage.toml sfdr240 --corner tt`: 78.06 dBc (worse lane B; HD3-limited), 18.3
CPU-minutes; the same bench on a copy with the previous clkgen and the same lanes: 73.02 dBc, 14.7
CPU-minutes (the machine was more loaded during the first run, so the time difference is not a
clean measure). `kick --corner tt`: 0.173 mV (row 0.4 mV), 25.1 CPU-minutes.
