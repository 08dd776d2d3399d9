cm: buffer output common mode, untrimmed, idle and over full swing; net DC current into each pin
* One transient from the operating point, clock running: idle (no input signal) until 100 ns, then a
* full-scale (0.8 Vppd) 240 MHz tone from 100 ns (its sine starts at phase 0: no step). The output CM,
* (v(outp) + v(outn))/2, is averaged idle over 52-100 ns (12 whole clock periods) and with the tone over
* 150-250 ns (25 whole clock periods, 24 whole tone periods); err_mV is the larger distance from 0.6 V.
* The net DC current into each input pin is the source current averaged over the tone's window.
* The CMFB loop (UGB 2.3-4.7 MHz, time constant some 50 ns) is still settling from the clock's start in
* the idle window and from the tone's start in the tone's: both windows read no better than settled.
* (Two 200 ns runs, each averaged over 100-200 ns, until 2026-12-20: 400 ns of chain a corner against
* 250 now; review D4.)
.include cells/ullage_top.spice
.include benches/fixture.spice
* vicm: both sources' DC, 0.6 V (the datasheet's input condition); --at vicm=0.55,0.65 prints the output CM
* that follows another input CM (review D5); err_mV stays the distance from 0.6 V, the row's
.param fin=240e6 amp=0.2 ton=100n vicm=0.6
Vsp sp 0 dc {vicm} sin({vicm} {2*amp} {fin} {ton})
Vsn sn 0 dc {vicm} sin({vicm} {-2*amp} {fin} {ton})
.save v(xdut.xchain.outp) v(xdut.xchain.outn) v(sp) v(sn) v(inp) v(inn)
.control
tran 5p 250n 0 10p
let cm = (v(xdut.xchain.outp)+v(xdut.xchain.outn))/2
meas tran cm_idle avg cm from=52n to=100n
meas tran cm_swing avg cm from=150n to=250n
let ipp = (v(sp)-v(inp))/50
let ipn = (v(sn)-v(inn))/50
meas tran ip avg ipp from=150n to=250n
meas tran in avg ipn from=150n to=250n
meas tran sp_lo min v(sp) from=150n to=250n
meas tran sp_hi max v(sp) from=150n to=250n
let e1 = 1e3*abs(cm_idle-0.6)
let e2 = 1e3*abs(cm_swing-0.6)
let err = (e1 + e2 + abs(e1 - e2))/2
let ipu = 1e6*ip
let inu = 1e6*in
let cmi = 1e3*cm_idle
let cms = 1e3*cm_swing
echo "out_cm_idle_mV = $&cmi"
echo "out_cm_swing_mV = $&cms"
echo "idle_err_mV = $&e1"
echo "swing_err_mV = $&e2"
echo "err_mV = $&err"
echo "ipin_p_uA = $&ipu"
echo "ipin_n_uA = $&inu"
let ipmax = (abs(ipu) + abs(inu) + abs(abs(ipu) - abs(inu)))/2
echo "ipin_max_uA = $&ipmax"
* anchor: the tone is on in its window (a source that never started would read as a quiet swing)
if (sp_hi - sp_lo) < 0.79
  echo "Error: the tone at the pin source spans $&sp_lo to $&sp_hi V, not 0.8 Vpp"
end
.endc
