noise: track-mode noise, differential, .noise plus kT/C (an estimate)
* The termination, the buffer and the CMFB drive one lane's track-mode load: the 0.5 pF sampling
* capacitors straight on the outputs (the switches left out, since the bootstrap's charge has no DC
* solution; that widens the noise bandwidth, so the figure over-estimates), the other lane's
* 0.16 pF hold-mode parasitic and 60 fF of wiring. The 50 ohm sources are resistors here, so their
* noise is counted with the termination's.
* Integrated output noise across the capacitors, 1 kHz to 100 GHz, plus 2kT/Cs for the switches;
* kT/Cs comes from a second .noise of an RC with the same Cs, so it is at the corner's temperature.
xbuf inp inn outp outn vcm ctl ibias vdd33 vdd12 0 fe_buffer
xcm outp outn vcm ctl ibias vdd12 0 cmfb
V33 vdd33 0 {vdd33}
V12 vdd12 0 {vdd}
Ibias vdd12 ibias 100u
Vsp sp 0 dc 0.6 ac 1
Vsn sn 0 dc 0.6
Rsp sp inp 50
Rsn sn inn 50
XCsp outp 0 cap_cmim w=18.2u l=18.2u
XCsn outn 0 cap_cmim w=18.2u l=18.2u
Chp outp 0 0.22p
Chn outn 0 0.22p
* kT/Cs reference: 1 kohm into the same cap_cmim
Vref rin 0 dc 0 ac 1
Rref rin rout 1k
XCref rout 0 cap_cmim w=18.2u l=18.2u
.control
noise v(outp,outn) vsp dec 30 1k 100g
let vbuf = onoise_total
noise v(rout) vref dec 30 1 100g
let ktc = onoise_total
let vn = 1e6*sqrt(noise2.vbuf^2 + 2*ktc^2)
let vbufu = 1e6*noise2.vbuf
let ktcu = 1e6*sqrt(2)*ktc
echo "buffer_uVrms = $&vbufu"
echo "ktc_diff_uVrms = $&ktcu"
echo "vn_uVrms = $&vn"
.endc
