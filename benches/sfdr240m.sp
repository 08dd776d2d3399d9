sfdr240m: single-lane SFDR at 240 MHz under mismatch, a short coherent record (one mismatch sample a run)
* As sfdr240, on a record of 31 held samples a lane: a coherent tone of k = 30 cycles in 31 samples
* (31 is prime, so the tone is coherent), fin = 30/31 x 250 MHz = 241.9 MHz, -1 dBFS at the pins.
* signoff draws the mismatch sample (the row's samples); the deck sets no seed. measure.held anchors
* each lane's held fundamental to the expected gain and prints the worse lane's SFDR. The shorter
* record (25 + 31 x 4 ns, half of sfdr240's) keeps eight mismatch samples within the run-time budget
* (design review, D4); its harmonics land on other bins than sfdr240's 67-sample record.
.include cells/ullage_top.spice
.include benches/fixture.spice
.param fin=241.93548387096774e6 amp=0.1783 nsamp=31 tskip=25n
Vsp sp 0 dc 0.6 sin(0.6 {2*amp} {fin})
Vsn sn 0 dc 0.6 sin(0.6 {-2*amp} {fin})
.save v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.control
tran 2p 150.5n 0 5p
write chain.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.endc
