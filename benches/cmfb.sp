cmfb: phase margin of the buffer's common-mode loop (design review R3, R4)
* The loop is broken at ctl with a DC-closed, AC-open break: a 1 kH inductor carries the DC from the
* amplifier's output (ctla) to the buffer's control input (ctlb), so the operating point is the
* closed loop's; a 1 F capacitor injects the AC test signal at ctlb. Loop gain T = -v(ctla)/v(ctlb).
* The outputs carry one lane's track-mode load (switch and top-plate switch, about 60 ohm, with the
* 0.5 pF sampling capacitor) and the other lane's hold-mode parasitic (0.1 pF), plus 60 fF of wiring.
* Input: 50 ohm sources at 0.6 V (no signal).
xbuf inp inn outp outn vcm ctlb ibias vdd33 vdd12 0 fe_buffer
xcm outp outn vcm ctla ibias vdd12 0 cmfb
V33 vdd33 0 {vdd33}
V12 vdd12 0 {vdd}
Ibias vdd12 ibias 100u
Vsp sp 0 0.6
Vsn sn 0 0.6
Rsp sp inp 50
Rsn sn inn 50
Lbreak ctla ctlb 1k
Cinj inj ctlb 1
Vinj inj 0 dc 0 ac 1
Rtp outp ltp 60
Ctp ltp 0 0.5p
Rtn outn ltn 60
Ctn ltn 0 0.5p
Chp outp 0 0.16p
Chn outn 0 0.16p
.control
op
echo "ctl_V = $&v(ctla)"
let cmerr = 1000*((v(outp)+v(outn))/2-v(vcm))
echo "cm_idle_err_mV = $&cmerr"
ac dec 40 1k 10g
let loopgain = -v(ctla)/v(ctlb)
write cmfb.raw loopgain
.endc
