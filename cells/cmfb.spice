* cmfb: the buffer's common-mode loop of ullage-track (architecture item 3).
* Senses (outp + outn) / 2 with 2 x 50 kohm, each bypassed by a MIM so the divider is flat (design
* review R4), compares it with vcm (the termination's centre tap, item 4) in a two-stage Miller op-amp
* on 1.2 V and drives ctl, which sets the level-shifter currents in fe_buffer. Loop sign: ctl up ->
* shifter current up -> out CM up, so the sense goes to the inverting input.
* ibias is the gate of fe_buffer's 100 uA diode (4 um / 0.5 um); the mirrors here are fractions of it.
.subckt cmfb outp outn vcm ctl ibias vdd12 vss
* Sense: 50 kohm rppd (0.5 um x 96 um, 192 squares) each, bypassed by 0.3 pF; with the input pair's gate
* (about 0.1 pF) the divider's pole-zero doublet sits at 10-13 MHz, far above the crossover.
XRSP outp sen vss rppd w=0.5u l=96u
XRSN outn sen vss rppd w=0.5u l=96u
XCSP outp sen cap_cmim w=14u l=14u
XCSN outn sen cap_cmim w=14u l=14u
* Input pair: long-L lv nMOS (L = 2 um, Vth about 0.25 V) so the 0.6 V input CM leaves the tail
* saturated at 1.14 V; 5 uA each, weak inversion (gm about 0.1 mS).
XM1 o1a sen tail vss sg13_lv_nmos w=10u l=2u
XM2 o1 vcm tail vss sg13_lv_nmos w=10u l=2u
* Tail: 10 uA, a tenth of the 4 um / 0.5 um bias unit.
XMT tail ibias vss vss sg13_lv_nmos w=0.4u l=0.5u
* pMOS mirror load, L = 1 um.
XM3 o1a o1a vdd12 vdd12 sg13_lv_pmos w=4u l=1u
XM4 o1 o1a vdd12 vdd12 sg13_lv_pmos w=4u l=1u
* Second stage: pMOS common source, 40 uA; sink 0.4 of the unit (40 uA).
XM5 ctl o1 vdd12 vdd12 sg13_lv_pmos w=16u l=0.5u
XM6 ctl ibias vss vss sg13_lv_nmos w=1.6u l=0.5u
* Second stage off with the bias absent (review of the first chain, C2). Without ibias the tail and
* the sink are off and o1 is left to leakage: at ff_hot it sat at 0.45 V, so M5 pulled ctl up to
* 0.33 V against fe_buffer's pull-down, and let go of ctl when ibias arrived took it to 0.68 V, the
* shift current to 1.4 times nominal before M3a sank, and M5's drain in fe_buffer to 2.17 V.
* bn1 (1.2 Mohm rhigh to vdd12) is pulled low by a 1/4 copy of the bias once ibias exceeds about
* 4 uA; bn2 is its inverse; with the bias absent bn2 is low and MPU holds o1 at vdd12 (M5 off).
* With the bias present bn2 sits at vdd12 and MPU is off (its leakage into o1 is far below 5 uA).
XRB1 vdd12 bn1 vss rhigh w=0.5u l=370u
XMB1 bn1 ibias vss vss sg13_lv_nmos w=1u l=0.5u
XRB2 vdd12 bn2 vss rhigh w=0.5u l=370u
XMB2 bn2 bn1 vss vss sg13_lv_nmos w=1u l=0.5u
XMPU o1 bn2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.5u
* Miller capacitor 5.5 pF with a 4 kohm nulling resistor (zero moved past the second pole): the loop
* crosses over at <= 3 MHz at ff_hot (architecture item 3).
XRZ o1 oz vss rppd w=1u l=15u
XCC oz ctl cap_cmim w=60u l=60u
.ends cmfb
