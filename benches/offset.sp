offset: lane-to-lane offset before correction, one mismatch sample a run
* Zero differential input; lane A's mean held value minus lane B's, over four samples each from 17 ns
* (the held values of a run agree within a few uV; three mismatch samples at tt gave the same lane_mV
* within 4 uV as eight samples from 25 ns, at 1.0 against 1.6 CPU-min a sample: review D4).
* signoff draws the mismatch sample (the row's samples); the deck sets no seed.
.include cells/ullage_top.spice
.include benches/fixture.spice
.param nsamp=4 tskip=17n
Vsp sp 0 dc 0.6
Vsn sn 0 dc 0.6
.save v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.control
tran 5p 34n 0 10p
write chain.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.endc
