# bootstrap_sw: slow gate pull-down made the top switch open with the bottom switch

**Seen.** First cut, g pull-down an hv nMOS 10 um / 0.45 um (gate VDD) over an lv nMOS 6 um.
Run: `signoff sim signoff/ullage.toml lane --corner tt`: the top switch's gate took about
200 ps to fall after phi1e fell, so it was still conducting when phi1 turned the bottom
switches off 75 ps later; held value 1.36 mV short of -Vin_diff x Cs/(Cs+Ctop) at +FS and
-FS (a 0.36 % gain error), 2.08 mV at ss_hot, which tripped the bench's 2 mV anchor.

**Cause.** The hv cascode has only VDD - Vth_hv (about 0.5 V) of drive, and g carries the
36 um switch gate plus the booster's devices (over 0.1 pF). At turn-off Mtg also keeps feeding g
from the boost cap until cb has fallen and taken ct below VDD + |Vtp|.

**Fix.** hv cascode 30 um (ng 10), lv pull-down 16 um, Mcb 4 um so ct drops quickly. The top
switch's gate now falls below 1.1 V (vcm + Vth) 44 ps after phi1e's edge at tt, 52 ps at
ss_cold, 40 ps at ff_hot, ahead of the bottom switches (below a + Vth at about 108 ps).
Held error after the fix: 0.30 mV at tt.
