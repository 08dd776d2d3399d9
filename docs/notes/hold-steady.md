# The held value moved in hold, and the first definition of its figure read the hold transition

**Seen.** With the 240 MHz tone at ff_hot each lane's held difference drifted by some 0.25 mV through
hold, at about 0.13 mV/ns, in step with the buffer output. The figure asked for, the largest change of
the held difference from phi2's rise + 0.3 ns to the read, printed 3.3 mV at ff_hot and 215 mV at
ss_cold on the same runs (`signoff sim signoff/ullage.toml sfdr240 --corner ss_cold`, 8614cef).

**Cause.** Two things. The drift: each bottom plate, held at vbh through its hold switch (about 20 ohm),
coupled more to one input than to the other (C(bp, inp) 24.8 fF against C(bp, inn) 9.5 fF), so the
input's slope drove a differential current through the hold switches. The large figures: the hold
switches are boost_sw units, and their gates wait on the booster's charge-sharing plateau (about 0.83 V
at ss_cold) until the NOR lifts cb; they cross vbh + Vth 0.33-0.38 ns after phi2 rises at ss_cold. At
phi2 + 0.3 ns the bottom plates have not yet started towards vbh.

**Fix.** The figure starts 0.3 ns after the later of the lane's two hold switches closes (its gate
through vbh + 0.5 V, the kit's lv Vth), read from the gates that the sfdr240 deck saves
(`measure.held.hold_starts`); the phi2-based figure is printed beside it as `hold_move_phi2_mV`. The
drawing makes each bottom plate couple alike to both inputs (design note th-lanes-layout, F1): the
differential coupling went from 38.6 to 15.9 fF, then to 0.53 fF once the switches' own stripe coupling
was matched by a deliberate one to the other input. `hold_move_mV` at ff_hot: 0.25 mV (from phi2 + 0.5
ns, before), 0.153 mV, 0.075 mV (`--out build/dev/sfdr240_ff4`); row `hold_steady`, 0.1 mV, at every
corner in the sign-off run.

The SAR must not use the held value before the hold switches close: 0.38 ns after phi2 rises at
ss_cold. Faster hold switches would need a shorter booster delay, which protects the boost charge
(design note vcm-booster-current).
