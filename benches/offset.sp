offset: lane-to-lane offset before correction, one mismatch sample a run
* Zero differential input; lane A's mean held value minus lane B's, over eight samples each.
* signoff draws the mismatch sample (the row's samples); the deck sets no seed.
.include cells/ullage_top.spice
.include benches/fixture.spice
.param nsamp=8 tskip=25n
Vsp sp 0 dc 0.6
Vsn sn 0 dc 0.6
.save v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.control
tran 5p 58n 0 10p
write chain.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.endc
