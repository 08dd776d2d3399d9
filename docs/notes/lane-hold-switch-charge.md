# Lane hold switch: its booster drained the floating bottom plates

**Seen.** First cut of `sampler_lane`, hold switch a `bootstrap_sw` between the bottom plates
(a = bp, b = bn), 0.4 pF boost cap. Run: `signoff sim signoff/ullage.toml lane --corner tt`.
The held difference was right (-380.9 mV at +FS), but in hold both bottom plates ended near
0.09 V instead of 0.6 V, and the top plates at -0.12 V and 0.26 V (raw file of that run).

**Cause.** Once the top plates float, a bottom plate has only Cs in series with Ctop (about
21 fF) plus junctions to ground, under 0.1 pF. A bootstrapped hold switch with a = bp pulls its
boost-cap bottom from 0 to V(bp) through Mcba when phi2 rises: tens of fC out of bp. The
bottom plates then sag, the top plates follow by Cs/(Cs+Ctop), and a top plate below ground
forward-biases the top switch's drain and lets it conduct from vcm (a held error at hot
corners, signal dependent because the side that dips depends on the sign of the input).

**Fix.** The hold connects each bottom plate to vcm through a `bootstrap_sw` with a = vcm
(XHp, XHn): the plates still meet (through vcm), so their difference goes to 0 and the held
value is unchanged, but the boosters draw their charge from vcm, and the plates' common mode
is vcm instead of whatever the injected charge leaves. Same run after the fix: top plates
held at 0.36 V / 0.75 V at +FS; lowest top plate during the hold transition -0.02 V at tt,
-0.03 V at ss_cold, +0.03 V at ff_hot (these dips come from the bottom switches' turn-off,
see below).

**Left.** The bottom switches' own turn-off still drops the floating bottom plates by
0.4-0.6 V for about 150 ps before the hold switches take them to vcm; the top plates touch
0 V for that time. It costs no held accuracy in these runs (held error 0.3 mV at tt), but the
architecture's "hold switch between the bottom plates" now reads "bottom plates to vcm";
the lead should carry that into the architecture (it also puts the hold boosters' charge,
with the top switches', on vcm).

**Later.** The hold switches are now clock-boosted (`boost_sw`, no charge from their terminal) and
take the bottom plates to vbh, a 0.6 V level made from the 1.2 V rail in `th_lanes`, not to vcm:
the plates' charge, taken from vcm, came through the terminations from the input pins (design note
vcm-booster-current).
