* level_shift: the three-tap level shifter of one buffer half (fe_buffer).
* A current I, sourced from 3.3 V at the top tap and returned by a sink at the input pin, flows down
* one rppd string, so each gate sits a fixed multiple of I x R above the pin:
*   g4 = in + I R4            (follower M4: sets out CM = in CM + I R4 - VGS4, the CMFB's handle)
*   g5 = in + I (R4 + R5)     (drain bootstrap M5: VDS4 about 0.25 V)
*   g6 = in + I (R4+R5+R6)    (hv outer cascode M6: VDS5 about 0.2 V)
* All three shifts scale with the one current that the CMFB sets, so the resistor corner moves none
* of the ratios (design review R5). The pin carries no net DC current: the sink takes back at the pin
* what the source puts in at the top (R3). Each segment is bypassed by a MIM with the same R C, so the
* string is a flat divider and every tap follows the pin at high frequency.
* Ports: in (pin), g4 g5 g6 (taps), pb (gate of the hv pMOS sources, from fe_buffer's mirror),
* nb (gate of the lv nMOS return sinks), vdd33, vss.
.subckt level_shift in g4 g5 g6 pb nb vdd33 vss
* R4 = 2.1 kohm: at I = 300 uA the shift is 0.63 V, about VGS4 at 5 mA (out CM = in CM).
XR4 in g4 vss rppd w=2u l=16u
* R5 = 1.05 kohm: g5 - g4 = VDS4 + VGS5 - VGS4, about 0.3 V.
XR5 g4 g5 vss rppd w=2u l=8u
* R6 = 2.6 kohm: g6 - g5 = VDS5 + VGS6 - VGS5, about 0.75 V (hv VGS6 about 1.3 V at 5 mA with VSB 1 V).
XR6 g5 g6 vss rppd w=2u l=20u
* Bypass: C4 = 2.4 pF on 2.1 kohm puts the tap pole at 32 MHz, >= 10x the CMFB crossover, and limits the
* noise bandwidth of the source's current noise at g4; C5 and C6 keep the same R C (flat divider).
XC4 g4 in cap_cmim w=40u l=40u
XC5 g5 g4 cap_cmim w=56u l=56u
XC6 g6 g5 cap_cmim w=35u l=35u
* Source: hv pMOS, six units of the fe_buffer diode (12 um fingers, L = 1 um): 300 uA at an overdrive
* of about 0.35 V, gm/ID about 5, so its current noise at g4 stays small. Its drain sits at g6, which
* leaves it 0.33 V of VSD at ss_cold over the swing: under the 0.4 V budget, so some of its output
* resistance is lost there.
XMS g6 pb vdd33 vdd33 sg13_hv_pmos w=144u l=1u ng=12
* Sink: lv nMOS, L = 2 um (its VDS, the pin's 0.6 V, differs from the diode's VGS, so a low lambda keeps
* the copy within 2 %), six 6 um fingers, the return diode's finger (the kit's Vth moves with finger
* width: design note finger-width); saturated at the pin's lowest level (0.39 V at -FS -0.5 dB).
XMK in nb vss vss sg13_lv_nmos w=36u l=2u ng=6
.ends level_shift
