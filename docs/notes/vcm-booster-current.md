# The top-plate and hold boosters drew their charge from vcm

**Seen.** The first whole-chain `cm` run at tt (idle and a full-scale 240 MHz tone, clock running)
gave an output common mode of 576.1 mV (23.9 mV from 0.6 V, against the 30 mV row) and a net DC
current of 243 uA into each input pin, against the architecture's 10 uA (design review R3).

**Cause.** The first cut of the lanes made every switch, the top-plate and hold switches too, from
the bootstrapped unit `bootstrap_sw` with a = vcm. A bootstrapped switch tops its boost capacitor's
bottom plate up to V(a) at each turn-on, about Cb x 0.6 V = 0.6 pC from 1 pF; eight such boosters
at 250 MHz drew about 1.2 mA from vcm. vcm is the termination's centre tap, so that current came
through the two 50 ohm terminations from the source: the pins carried it, and vcm, which the CMFB
copies to the outputs, sagged by about 24 mV. With an AC-coupled source (vcm held only by the weak
divider) vcm would have collapsed.

**Fix.** The switches that sit at the common mode (top-plate switches to vcm, hold switches from
each bottom plate to vcm) use a clock booster, `boost_sw`: its boost capacitor's bottom plate is
driven from the 1.2 V rail by an inverter, so the gate reaches about 1.5 VDD (VGS 1.1-1.3 V at
0.6 V) and no charge comes from vcm. The bottom-plate switches stay bootstrapped from the buffer
outputs (their gate must track the signal).

**Seen next.** The sign-off run of 2026-12-19 with that fix: output CM within 3.7 mV at every corner,
but still 9.2-13.7 uA into each pin with the clock running (row `pin_current`, 10 uA).

**Cause.** The hold switches took each bottom plate to vcm. A bootstrapped bottom switch's turn-off
leaves its floating plate 0.4-0.6 V low (design note lane-hold-switch-charge); restoring it at each
hold takes about 25 fC a plate, which came from vcm: about 25 uA for the four plates, half through
each termination.

**Fix.** The hold switches take the bottom plates to vbh, a 0.6 V level that `th_lanes` makes from
the 1.2 V rail with a long-L nMOS follower (about 30 uA, 2 pF). vbh sets only the plates' common
mode in hold; the held difference is unchanged. `signoff sim signoff/ullage.toml cm` after the fix:
3.4 uA a pin at tt, 4.3 uA at ff_hot; output CM within 1.9 mV (tt) and 1.4 mV (ff_hot).
