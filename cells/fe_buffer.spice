* fe_buffer: pseudo-differential drain-bootstrapped source-follower buffer of ullage-track.
* Per half (p shown, n mirrored): the pin's 50 ohm termination to the centre tap vcm; a level shifter
* (level_shift) that feeds the follower M4, its drain bootstrap M5 and the hv outer cascode M6 from the
* pin; the pull side, a mirror sink M3a (the plan's cross-coupled M3b is left out: architecture,
* "what bulk changes", item 1, and design note m3b-removed); R_VDD from 3.3 V. The technique is that of the reference design
* (a 3-GS/s RF track-and-hold with body biasing in 22-nm SOI, section III): the follower's drain is
* bootstrapped by two levels of cascoded followers fed through level shifters. Here the bulks sit at
* ground, the headroom comes from 3.3 V and the outer cascode is sg13_hv.
* The CMFB output ctl sets the level-shifter current through an nMOS transconductor and an hv pMOS
* mirror on 3.3 V (design review R3). ibias: 100 uA into the diode MB0, whose gate is the ibias net.
.subckt fe_buffer inp inn outp outn vcm ctl ibias vdd33 vdd12 vss

* ---- termination and the common-mode reference (architecture item 4)
* 2 x 50 ohm rppd: w = 10 um, 0.19 square plus the heads.
XRTP inp vcm vss rppd w=10u l=1.6u
XRTN inn vcm vss rppd w=10u l=1.6u
* vcm decoupling: 6 pF MIM (1.5 fF/um2): the lanes' top plates are reset to vcm through it.
XCVCM vcm vss cap_cmim w=63u l=63u
* Weak divider from 1.2 V (2 x 160 kohm rhigh, 3.7 uA) holds vcm at 0.6 V for an AC-coupled source.
XRV1 vdd12 vcm vss rhigh w=0.5u l=50u
XRV2 vcm vss vss rhigh w=0.5u l=50u

* ---- bias: ibias (100 uA) into the unit diode; every nMOS mirror is made of L = 0.5 um units of 4 um.
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u
* Filtered copy of the bias for the pull sinks: 20 kohm and 2 pF put a 4 MHz pole on the diode's noise.
XRBF ibias nbf vss rppd w=0.5u l=38u
XCBF nbf vss cap_cmim w=36u l=36u

* ---- CMFB actuator: ctl -> degenerated nMOS transconductor -> hv cascode -> hv pMOS diode.
* 8 um / 1 um over 5 kohm of rppd: at tt the loop settles ctl near 0.71 V with 52 uA in the branch.
* Degeneration bounds the current at ctl = 1.26 V to about 150 uA and makes dI/dctl about 1/6 kohm.
XMT tx ctl ts vss sg13_lv_nmos w=8u l=1u
XRT ts vss vss rppd w=1u l=19u
* hv cascode, gate at gc (0.45 x vdd33, 1.49 V at tt): holds the lv transconductor's drain at 0.63 V,
* saturated and far below its 1.6 V junction rating, while the diode sits at 2.3 V.
XMTC pd gc tx vss sg13_hv_nmos w=20u l=0.45u
* hv pMOS diode: unit of the level shifters' sources (level_shift XMS is 6 units: 300 uA at 50 uA here).
XMPD pd pd vdd33 vdd33 sg13_hv_pmos w=24u l=1u ng=2
* One more unit feeds the return-sink diode. The two hv diodes MND2, MND3 (16 um) stacked on it put its drain near
* 2.3 V, so its VSD (about 1 V) matches the level shifters' sources at g6 and the diode's own: the
* sinks then return what the sources put in, and the pins carry no net DC current (architecture item 4).
XMPR nd3 pd vdd33 vdd33 sg13_hv_pmos w=24u l=1u ng=2
XMND3 nd3 nd3 nd2 vss sg13_hv_nmos w=16u l=0.45u
XMND2 nd2 nd2 nd vss sg13_hv_nmos w=16u l=0.45u
* Return-sink diode: one 6 um finger, the unit of the level shifters' sinks (level_shift XMK is 6 units).
XMND nd nd vss vss sg13_lv_nmos w=6u l=2u

* ---- level shifters, one a half
XLSP inp g4p g5p g6p pd nd vdd33 vss level_shift
XLSN inn g4n g5n g6n pd nd vdd33 vss level_shift

* ---- p half (instances as d g s b)
* M4 follower: 200 um / 0.13 um (20 fingers), 5 mA: gm/ID about 10, where the lv nMOS table (tt,
* L 0.13 um, VSB 0.6 V) gives 22-25 uA/um and VGS 0.67 V; simulated gm 49 mS, gmb 4.3 mS, so
* R_out = 1/(gm + gmb) is about 19 ohm (budget 25 ohm). Its drain d4p is bootstrapped by M5.
XM4P d4p g4p outp vss sg13_lv_nmos w=200u l=0.13u ng=20
* M5 drain bootstrap: the same size as M4, so VGS5 tracks VGS4 and VDS4 = g5 - g4 - (VGS5 - VGS4)
* stays near 0.3 V over the swing; its drain d5p (1.48 V at ss_cold, +FS + 0.5 dB) stays under the lv
* junction's 1.6 V rating.
XM5P d5p g5p d4p vss sg13_lv_nmos w=200u l=0.13u ng=20
* M6 hv outer cascode: 240 um / 0.45 um, gm/ID about 5 at 5 mA: the hv nMOS table (L 0.45 um,
* VSB 1.3 V, the bulk at ground) gives VGS6 1.21 V at tt and 1.30 V at ss_cold, the stack's budget.
XM6P d6p g6p d5p vss sg13_hv_nmos w=240u l=0.45u ng=24
* R_VDD = 60 ohm (rppd 10 um wide): drops 0.3 V at 5 mA, so M6's VDS stays <= 2.6 V at ff_hot.
XRDP vdd33 d6p vss rppd w=10u l=2.2u
* M3a mirror sink: 50 units of 4 um / 0.5 um, 5 mA, Vdsat about 0.25 V at tt, so it stays saturated
* down to out = 0.35 V. L = 0.5 um: its output conductance (1.2 mS) is the largest term after gmb4.
* The cross-coupled M3b of the plan is not fitted: it cost 16-22 dB of HD3 (design note m3b-removed).
XM3AP outp nbf vss vss sg13_lv_nmos w=200u l=0.5u ng=50

* ---- n half (mirror of the p half)
XM4N d4n g4n outn vss sg13_lv_nmos w=200u l=0.13u ng=20
XM5N d5n g5n d4n vss sg13_lv_nmos w=200u l=0.13u ng=20
XM6N d6n g6n d5n vss sg13_hv_nmos w=240u l=0.45u ng=24
XRDN vdd33 d6n vss rppd w=10u l=2.2u
XM3AN outn nbf vss vss sg13_lv_nmos w=200u l=0.5u ng=50

* ---- M6 floor (design review R9): with no bias, no current flows in the stack and M6 would carry
* all of vdd33. An hv follower from a 2.4 V divider holds each g6 above about 1.6 V, and a 2 Mohm
* bleeder lets M6 conduct about 1 uA, so its source sits near 0.9 V (VDS6 <= 2.6 V at ff_hot).
* In operation g6 >= 1.9 V, so the followers stay off.
* Divider (4 uA, rhigh 3.24 kohm/um at 0.5 um): gfl = 0.75 x vdd33, gc = 0.45 x vdd33.
XRF1 vdd33 gfl vss rhigh w=0.5u l=69u
XRF2 gfl gc vss rhigh w=0.5u l=81u
XRF3 gc vss vss rhigh w=0.5u l=123u
XMFP vdd33 gfl g6p vss sg13_hv_nmos w=1u l=1u
XMFN vdd33 gfl g6n vss sg13_hv_nmos w=1u l=1u
XRBP d5p vss vss rhigh w=0.5u l=700u
XRBN d5n vss vss rhigh w=0.5u l=700u

* ---- the state with the bias absent (review of the first chain, C2). With ibias at 0 the CMFB has
* no tail and no sink, so ctl floats up to vdd12 (1.01 V at ss_cold): the transconductor then runs
* the level shifters near 900 uA, g6 reaches 3.25 V and M5's drain 2.3 V with no current in the stack.
* With ctl low instead, no shift current at all lets the strings pull g6 down to the pin, and M6
* carries all of vdd33. So with the bias absent, ctl is held at ground and a standby current from
* vdd33 alone (no vdd12 or ibias needed) runs the level shifters at about half to three quarters of
* their operating current: the taps, and with them the stack, sit near their operating levels at
* every supply and in either order. When ibias arrives, ctl is let go at once and the standby fades
* over about a microsecond, so that the CMFB (3 MHz crossover, first stage slewing 10 uA into 5.5 pF)
* takes the shift current over with only a small dip: a deep one, with M3a already sinking 5 mA,
* pulls M6's source down and puts all of vdd33 across M6 (design note unbiased-state).
* Detectors: nob and nsb are each a 0.4 x vdd33 divider (2 uA, rhigh) that a 1/4 copy of the bias
* diode pulls to ground once ibias exceeds about 8 uA (the copy sinks up to 25 uA against the
* divider's 2 uA, so with the bias present each sits at a few tens of mV). Their high level, 1.39 V
* at 3.465 V, stays under the 1.6 V lv gate rating.
XRN1 vdd33 nob vss rhigh w=0.5u l=300u
XRN2 nob vss vss rhigh w=0.5u l=200u
XMNB nob ibias vss vss sg13_lv_nmos w=1u l=0.5u
XRS1 vdd33 nsb vss rhigh w=0.5u l=300u
XRS2 nsb vss vss rhigh w=0.5u l=200u
XMNS nsb nsd vss vss sg13_lv_nmos w=1u l=0.5u
* nsb's copy sees the bias through 1.5 Mohm and 1 pF (1.5 us): the standby fades over about a
* microsecond, slower than the CMFB can slew ctl (its first stage, 10 uA into 5.5 pF) to take the
* current over; at power-up it costs nothing, since nsd starts at ground with the bias absent.
XRSD ibias nsd vss rhigh w=0.5u l=463u
XCSD nsd vss cap_cmim w=26u l=26u
* ctl pull-down: 2 um / 0.5 um, in triode with nob high, holds ctl within a few mV of ground against
* the CMFB's unbiased output, whose second stage the CMFB turns off itself with the bias absent
* (leakage only); off with the bias present.
XMCP ctl nob vss vss sg13_lv_nmos w=2u l=0.5u
* Standby current: an hv switch and 75 kohm of rppd from the hv pMOS diode pd to ground, about 30 uA
* at 3.3 V; the level shifters carry six times that (the return sinks copy it too), so each shift is
* 6 x 5.75/75 x (vdd33 - VSG): the string's and this resistor's corners cancel, and the shift follows
* vdd33 (ramp bench, vdd33 up, before ibias: g6 1.62 V, M6's source 0.91 V at ss_cold and 3.135 V;
* 1.82 V and 1.22 V at ff_hot and 3.465 V; M6's source is held up by the 2 Mohm bleeder).
* hv switch: its drain sits at pd (2.3 V) when off; 10 um / 0.45 um, whose on-resistance (estimated at
* about 2 kohm with nsb at 1.2 V) is small against the 75 kohm.
XMSB sb nsb vss vss sg13_hv_nmos w=10u l=0.45u
XRSB pd sb vss rppd w=0.5u l=143u
.ends fe_buffer
