# bootstrap_sw: boost-cap bottom pulled below ground at turn-on

**Seen.** `bootstrap_sw` per the sketch (cb to ground on ckb, cb to a only through Mcba with
gate g). Run: `signoff sim signoff/ullage.toml lane --corner tt`, hold switch of lane A at
phi2 rising (10.15 ns): cb went to -0.46 V and x to -0.42 V; g took about 180 ps to reach
1.1 V instead of about 40 ps.

**Cause.** When ck rises, ckb releases cb while g is still low, so Mcba is off and cb floats.
Mtg then moves charge from ct to g; the boost cap keeps its voltage, so ct and cb fall
together until cb's junctions forward-bias. Only then does g pass cb + Vth, Mcba turn on and
cb climb to a. The forward-biased junctions also supplied part of g's charge, which made the
boost look better than it is (g - a fell from 0.98 V to 0.92 V once fixed, 0.7 pF cap).

**Fix.** Mcbs, an nMOS from cb to a with gate ck (6 um), holds cb near a from the start of
track, as Mx1 does for x; Mcba (gate g) keeps it there once cb > VDD - Vth. Mx1 went from 1 um
to 3 um (x fell in 120 ps at 1 um). The boost cap went from 0.7 pF to 1.0 pF to restore
g - a = 0.99 V at tt (0.83 VDD). Lowest cb after the fix: no excursion below ground (raw file
of the tt run).
