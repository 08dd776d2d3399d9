power: total power from 3.3 V and 1.2 V, clock running, full-scale input
* A full-scale (0.8 Vppd) tone at 238.8 MHz; supply currents averaged over ten whole clock periods
* after the bootstrap capacitors have charged. The 100 uA bias current is drawn from the 1.2 V rail.
.include cells/ullage_top.spice
.include benches/fixture.spice
.param fin=238.80597014925374e6 amp=0.2
Vsp sp 0 dc 0.6 sin(0.6 {2*amp} {fin})
Vsn sn 0 dc 0.6 sin(0.6 {-2*amp} {fin})
.save i(v33) i(v12)
.tran 5p 53n 0 10p
.meas tran i33 avg i(v33) from=13n to=53n
.meas tran i12 avg i(v12) from=13n to=53n
.meas tran p33_mW param='-i33*vdd33*1e3'
.meas tran p12_mW param='-i12*vdd*1e3'
.meas tran p_mW param='p33_mW+p12_mW'
