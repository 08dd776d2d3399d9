# clkgen on the drawn lanes' loads (review of the first chain, C6)

**Seen.** With the chain on the extracted lanes, `signoff sim signoff/ullage.toml clk --corner tt`
(2026-12-20) gave the phase window (`nonoverlap`) 102.3 ps (50-100) and the track window
(`track_window`) 1.561 ns (1.6); every edge was 30-50 % later than on the lanes' schematic: phi2 rose
286 ps after ck (213 on the schematic), the bottom switches closed 547 ps after ck fell (308).

**Cause.** clkgen was sized for 20 fF of wire a phase line. The extraction puts 92-146 fF of wire on
each line inside th_lanes (phi1 146, phi1b 129, phi1eb 114, phi2b 113, phi2 105, phi1e 92 fF: sixteen
Metal4 buses a lane, run side by side over the lane's height), 1.8-4.3 times the load assumed; phi2
grew most (from some 30 fF to 140 fF). Inside the boosters, the drawn gate nets carry some 44 fF of
wire, x 23 fF, cb 38 fF: at ss_cold the bottom switch's gate reached vcm + Vth 350 ps after phi1 rose
(185 on the schematic), and the top switch's gate sat about 250 ps at its charge-sharing plateau
(0.86 V) before boost_sw's delayed cb drive lifted it.

**Tries** (each `signoff sim signoff/ullage.toml clk` at tt, ss_cold, ss_hot, ff_hot):
1. Every driver and pre-driver doubled, RC halved: phase window 117-204 ps, track 1.42-1.73 ns. The
   phi2 NOR's single wide pMOS fingers (the kit's 62 uA/um as one wide finger against 177 as 4 um
   fingers, design note finger-width) left phi2's rise 160 ps long.
2. Sizes scaled per line by its load ratio, phi2 and phi2b taken from phi1 and phi1b themselves
   through the RC instead of from inside the phi1b and phi1 chains: window 119-256 ps (single wide
   fingers still).
3. Every device over 5 um in fingers of about 4 um: window 62-100 ps, track 1.50-1.74 ns.
4. The boosters' Mx1 3 to 8 um and Mtg 12 to 24 um (bootstrap_sw and boost_sw), boost_sw's delay
   inverter 1 / 0.5 to 3 / 1.5 um: track 1.63-1.81 ns. Without the RC resistor the window was
   30-60 ps (2.0 x from ff_hot to ss_cold); with 280 ohm (rppd w 1 um, l 0.8 um) 55.3 / 70.0 / 89.7 /
   90.8 ps at ff_hot / tt / ss_hot / ss_cold.

**Fix** (commit 1bc34b8): the fourth cut. At the four corners every clock row holds on the extracted
lanes: sample order 50.5-100.5 ps, bottom switches open 67-117 ps after the sampling instant and close
141-285 ps after the hold switches open, switch non-overlap 232-417 ps, track window 1.631 ns at
ss_hot (1.814 at ff_hot). Thin: the phase window's 5 ps at ff_hot and the track window's 31 ps at
ss_hot. The lanes' phase buses are the larger lever (shorter, spaced, shielded), left for a later cut
of the layout.

**Then** (the sign-off run of f615514, `.ci/run` on a clean clone): every clock row held, but
`startup_ratings` counted 8 at ff_hot: boost_sw's Mx2 (gate g, bulk at ground, x and cb at VDD) in
the hold switches, VGB 1.680 V against 1.6 V, 2 ns after the clock started in the ramp bench's runs.
The stopped clock leaves the hold switches' boost capacitor below VDD (ct 0.66 V), so the first boost
lifts g to 1.68 V only (1.85-1.87 V in steady state), where Mx2's channel is off and its VGB counts;
in steady state its channel is on. Cut 1, boost_sw's delay inverter back to 2 / 1 um or 1 / 0.5 um:
track window 1.589 / 1.471 ns at ss_hot (1.6), not taken. Cut 2: Mx2 removed from boost_sw (x then
stops at VDD - Vth in track, Mtg's VGS near -1.1 V at ff_hot): `signoff sim ... ramp --corner ff_hot`
0 violations; soa at ff_hot and ss_cold 0; clk track window 1.636 ns at ss_hot, phase window
55.2-90.7 ps.
