sfdr240: single-lane SFDR at 240 MHz, -1 dBFS, whole chain (both lanes read from one transient)
* A coherent tone of k = 64 cycles in nsamp = 67 held samples a lane (67 is prime, so any k is
* coherent): fin = 64/67 x 250 MHz. -1 dBFS at the pins: 0.8 Vppd full scale, so 0.1783 V peak a pin;
* the 50 ohm sources' EMF is twice that. Samples start after tskip, once the bootstrap capacitors
* and the buffer have settled from the operating point. measure.held reads lane A and lane B
* (a second review, case 2), anchors each lane's held fundamental to the expected gain, and prints
* the worse lane's SFDR.
.include cells/ullage_top.spice
.include benches/fixture.spice
.param fin=238.80597014925374e6 amp=0.1783 nsamp=67 tskip=25n
Vsp sp 0 dc 0.6 sin(0.6 {2*amp} {fin})
Vsn sn 0 dc 0.6 sin(0.6 {-2*amp} {fin})
.save v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2) v(xdut.xchain.xlanes.xa_xhp_g) v(xdut.xchain.xlanes.xa_xhn_g) v(xdut.xchain.xlanes.xb_xhp_g) v(xdut.xchain.xlanes.xb_xhn_g) v(xdut.xchain.xlanes.vbh)
.control
tran 2p 294.5n 0 5p
write chain.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2) v(xdut.xchain.xlanes.xa_xhp_g) v(xdut.xchain.xlanes.xa_xhn_g) v(xdut.xchain.xlanes.xb_xhp_g) v(xdut.xchain.xlanes.xb_xhn_g) v(xdut.xchain.xlanes.vbh)
.endc
