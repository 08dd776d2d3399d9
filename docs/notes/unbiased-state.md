# The buffer had no defined state with the bias absent, and no supply ramp had been run

**Seen.** Review of the first chain, C2: `signoff sim signoff/ullage.toml soa --corner ss_cold --at
vdd33=3.465` printed `violations_unbiased = 8` (M5's drain 2.30 V, M4's 1.74 V, M5's VGB 2.05 V,
both halves). Re-run for this note on the project's tree of 2026-12-20 (4.7 min wall): the unbiased
run (ibias 0, clock stopped) sat at ctl 1.01 V, pd 2.28 V, g6 3.25 V, g5 2.05 V, out 1.27 V.

**Cause.** With ibias at 0 the CMFB has no tail current and no output sink, so ctl is left to
leakage: it floated to 1.01 V at ss_cold, and the transconductor ran the level shifters near their
maximum (150 uA x 6). The taps went up with no current in the stack (M3a has no bias either), so M6
and M5 followed them as unloaded followers. The opposite state is no better: with ctl at ground and
no shift current, the rppd strings pull every tap down to the pin (0.6 V), M6's source falls to
ground through the bleeder and M6 carries all of vdd33 (a fe_buffer-only DC sweep of vdd33 with
ibias 0, vdd12 at 0 or up, ss_cold, run for this note: g6 0.60 V up to vdd33 = 1.5 V, then ctl's
leakage state). The M6 floor (an hv follower from 0.73 x vdd33, 1 um) cannot hold g6 against a
string of 5.75 kohm.
A first cut (ctl pulled down and a standby current while ibias is absent, the standby switched off
by the same detector) kept the unbiased state but not the hand-over: at ss_cold, when ibias arrived,
the standby stopped at once while the CMFB was still slewing ctl up from ground (about 0.5 us), M3a
already sank 5 mA, and g6 fell to 0.90 V and M6's source to 0.09 V (`ramp` at ss_cold, vdd33
3.135 V). A second cut let the standby fade through an RC (0.4 us) but at ff_hot the CMFB's own
output was not defined: o1 sat at 0.45 V with the bias absent, so its second stage pulled ctl up to
0.33 V against the pull-down and, let go, to 0.68 V: M5's drain reached 2.17 V and M5's VGB 2.02 V
(`ramp` at ff_hot, vdd12 first), and the fast end of the fade still dipped M6's source to 0.48 V.

**Fix.** fe_buffer: two detectors, each a 0.4 x vdd33 divider pulled down by a 1/4 copy of the bias
diode. The first (nob) holds ctl at ground through a 2 um switch while ibias is absent. The second
(nsb) switches a standby current (75 kohm of rppd from the hv pMOS diode, about 30 uA at 3.3 V) that
runs the level shifters at about half (ss_cold) to three quarters (ff_hot) of their operating
current from vdd33 alone, so the taps sit near their operating levels with or without vdd12; its copy of the bias sees ibias through 1.5 Mohm and
1 pF, so when ibias arrives the standby fades over about a microsecond while the CMFB takes the
current over. The shift of the standby is 6 x 5.75/75 x (vdd33 - VSG): the resistor corners cancel
and it follows vdd33. cmfb: with the bias absent, a two-stage detector from vdd12 pulls o1 to vdd12,
so the second stage is off and ctl is not fought over. With the bias present both detectors sit at
a few tens of mV and every added switch is off.

**Shown by.** The new `ramp` bench (the whole chain; at the corner's supplies and at both
crossings, vdd33 first and vdd12 first over 1 us each, ibias over 100 ns at 2.01 us, the clock from
5.01 us for two periods, and the unbiased state from its operating point):
`signoff sim CONFIG ramp --corner C` printed `violations_startup = 0` at tt, ss_cold and ff_hot
(the C2 case, ss_cold with vdd33 at 3.465 V and ibias 0, is its run unb_x33). In the ff_hot run the
buffer's closest approach was M6's VDS 2.57 V (rating 3.0 V) at the end of the standby's fade, vdd12
first, and M5's drain 1.24 V when ibias arrived. The soa bench's rating count and its printed
margins at ss_cold, and the cmfb, buffer and noise benches at tt and ss_cold, are unchanged by
the fix (`signoff sim` of each, one corner at a time, before and after on the same tree): cmfb PM
80.15 / 84.47 deg before, 80.07 / 84.40 deg after (tt / ss_cold), UGB 3.02 / 2.84 MHz both; buffer
deviation 0.153 / 1.682 mV and noise 204.3 / 178.4 uV, identical; soa 0 violations and the margins
at ss_cold (LS source VSD 0.331 V, M5's drain 1.483 V, output 0.374 V, top plates 0.051 V) identical.
