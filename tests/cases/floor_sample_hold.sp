* measurement floor: an ideal sample-and-hold (a time-only conductance onto 1 pF) on a coherent tone
* tone: 61 cycles in 64 samples of 250 MS/s (238.28125 MHz), 0.4 V peak; the switch tracks while ctl
* is high (0.2 ns to 2.2 ns of each 4 ns period, 20 ps edges); samples are read 3.9 ns into each period.
vin in 0 sin(0 0.4 238.28125meg)
vctl ctl 0 pulse(0 1 0.2n 20p 20p 1.98n 4n)
* 10 ohm when on, 1 Tohm when off; the conductance follows ctl alone, so the held value is linear in vin
bsw in held i = v(in, held) * (1e-12 + 0.1 * v(ctl))
chold held 0 1p
.options reltol=1e-7 abstol=1e-16 vntol=1e-10
.control
tran 1p 260n 0 0.5p
write floor.raw v(held) v(in)
.endc
.end
