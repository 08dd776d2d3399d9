cm: buffer output common mode, untrimmed, idle and over full swing; net DC current into each pin
* Two transients from the operating point, clock running: idle (no input signal) and a full-scale
* (0.8 Vppd) 240 MHz tone. The output CM, (v(outp) + v(outn))/2, is averaged over 100 ns from 100 ns:
* 25 whole clock periods and 24 whole tone periods. err_mV is the larger distance from 0.6 V.
* The net DC current into each input pin is the source current averaged over the same window.
.include cells/ullage_top.spice
.include benches/fixture.spice
.param fin=240e6 amp=0
Vsp sp 0 dc 0.6 sin(0.6 {2*amp} {fin})
Vsn sn 0 dc 0.6 sin(0.6 {-2*amp} {fin})
.save v(xdut.xchain.outp) v(xdut.xchain.outn) v(sp) v(sn) v(inp) v(inn)
.control
tran 5p 200n 0 10p
let cm = (v(xdut.xchain.outp)+v(xdut.xchain.outn))/2
meas tran cm_idle avg cm from=100n to=200n
let e1 = 1e3*abs(cm_idle-0.6)
set e1v = "$&e1"
alterparam amp=0.2
reset
tran 5p 200n 0 10p
let cm = (v(xdut.xchain.outp)+v(xdut.xchain.outn))/2
let ipp = (v(sp)-v(inp))/50
let ipn = (v(sn)-v(inn))/50
meas tran cm_swing avg cm from=100n to=200n
meas tran ip avg ipp from=100n to=200n
meas tran in avg ipn from=100n to=200n
let e1 = $e1v
let e2 = 1e3*abs(cm_swing-0.6)
let err = (e1 + e2 + abs(e1 - e2))/2
let ipu = 1e6*ip
let inu = 1e6*in
echo "idle_err_mV = $&e1"
echo "swing_err_mV = $&e2"
echo "err_mV = $&err"
echo "ipin_p_uA = $&ipu"
echo "ipin_n_uA = $&inu"
let ipmax = (abs(ipu) + abs(inu) + abs(abs(ipu) - abs(inu)))/2
echo "ipin_max_uA = $&ipmax"
.endc
