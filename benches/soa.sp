soa: device ratings (invariant 3) over full swing, and the stack's and plates' margins
* Every node is saved and measure.ratings reads each device's terminals from the simulated netlist,
* against the rating table of the architecture. Runs, each of seven whole clock periods from 0 s:
*   soa_pos.raw   DC input at +FS (+0.2 V a pin, differential 0.4 V)
*   soa_neg.raw   DC input at -FS
*   soa_over.raw  a 240 MHz tone at +0.5 dB over full scale
* measure.ratings fails unless each raw file reaches the stop time with whole clock periods, and
* prints, over the three runs, the thin margins of the review of the first chain (C5): the level
* shifters' source VSD, M5's drain, the outputs and the top plates (each with its run and time).
* The unbiased state and the supply ramps are the ramp bench's (design review R9, C2).
.include cells/ullage_top.spice
.include benches/fixture.spice
.param fin=240e6 amp=0 vdc=0.2
Vsp sp 0 dc {0.6+2*vdc} sin({0.6+2*vdc} {2*amp} {fin})
Vsn sn 0 dc {0.6-2*vdc} sin({0.6-2*vdc} {-2*amp} {fin})
.control
tran 5p 29n 0 10p
write soa_pos.raw
alterparam vdc=-0.2
reset
tran 5p 29n 0 10p
write soa_neg.raw
alterparam vdc=0
alterparam amp=0.2119
reset
tran 5p 29n 0 10p
write soa_over.raw
.endc
