cmm: buffer output common mode under mismatch, the operating point (one mismatch sample a run)
* The mismatch moves the output CM through the CMFB amplifier's input offset and the level shifters'
* and sinks' mismatch: a DC error that the loop's DC solution carries in full. So the figure is the
* operating point of the whole chain with the clock paused in its start state (clkp low: lane A
* tracking, lane B holding), no input signal: err_mV = |(out_p + out_n)/2 - 0.6 V|. A short transient
* does not serve: from the operating point the loop (crossover about 3 MHz) needs some 200 ns to take
* up the clock's charge, and the first 20 ns read 4.9 mV at tt against the settled 1.4 mV. The
* clock-running and full-swing shifts (1.4-2.8 mV at the four corners) are the `cm` bench's, on 200 ns
* runs. signoff draws the mismatch sample (the row's samples); the deck sets no seed.
.include cells/ullage_top.spice
.include benches/fixture.spice
Vsp sp 0 dc 0.6
Vsn sn 0 dc 0.6
.control
op
* anchor: the buffer is biased (the follower carries its current through R_VDD: the output sits
* within 0.2 V of 0.6 V) and the CMFB's ctl is inside its rails
let cm = (v(xdut.xchain.outp)+v(xdut.xchain.outn))/2
let ctl = v(xdut.xchain.ctl)
if abs(cm - 0.6) > 0.2
  echo "cmm: the output CM is $&cm V at the operating point: the buffer is not biased"
  quit 1
end
if ctl < 0.05
  echo "cmm: ctl is at the rail: the loop is not closed"
  quit 1
end
if ctl > v(vdd12) - 0.05
  echo "cmm: ctl is at the rail: the loop is not closed"
  quit 1
end
let err = 1e3*abs(cm-0.6)
echo "cm_V = $&cm"
echo "ctl_V = $&ctl"
echo "err_mV = $&err"
.endc
