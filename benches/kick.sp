kick: invariant 2, the held lane's disturbance by the opening lane, full-scale input
* Three chains run side by side from the same sources and clock: xdut (both lanes switching), xrefb
* (lane B's phases tied to hold: phi1, phi1e low, phi2 high) and xrefa (lane A tied). A lane's kick is
* its held value in xdut minus the same lane's held value in the chain where the other lane is tied,
* sample by sample; lane A is the held lane against xrefb, lane B against xrefa (the roles exchanged,
* a second review, case 2). Cases: DC at +FS, DC at -FS, and a full-scale 240 MHz tone, where the
* opening lane's capacitors draw the most charge (a second review, case 1). kick_mV is the largest.
.include cells/ullage_top.spice
.include benches/fixture.spice
.param fin=240e6 amp=0 vdc=0.2 nsamp=8 tskip=25n
Vsp sp 0 dc {0.6+2*vdc} sin({0.6+2*vdc} {2*amp} {fin})
Vsn sn 0 dc {0.6-2*vdc} sin({0.6-2*vdc} {-2*amp} {fin})

* The reference chains are ullage_top's own wiring below the clock generators (ullage_chain, with each
* lane's phases as ports): one lane driven by a clkgen, the other tied to hold (review C4).
* the hold state of a tied lane: phi1 and phi1e low, phi2 high (shared by both references)
vh1 h1 0 0
vh1b h1b 0 {vdd}
vh1e h1e 0 0
vh1eb h1eb 0 {vdd}
vh2 h2 0 {vdd}
vh2b h2b 0 0

* lane B tied: lane A samples on clkp rising, as in xdut
xrefb inpb innb ibb refa_p refa_n dumb_p dumb_n vcmb qa1 qa1b qa1e qa1eb qa2 qa2b
+ h1 h1b h1e h1eb h2 h2b vdd33 vdd12 0 ullage_chain
xclkrb clkp clkn qa1 qa1b qa1e qa1eb qa2 qa2b vdd12 0 clkgen
Rspb sp inpb 50
Rsnb sn innb 50
Ibb vdd12 ibb {ib}
* lane A tied (the roles exchanged): lane B samples on clkn rising, as in xdut
xrefa inpa inna iba dum2p dum2n refb_p refb_n vcma h1 h1b h1e h1eb h2 h2b
+ qb1 qb1b qb1e qb1eb qb2 qb2b vdd33 vdd12 0 ullage_chain
xclkra clkn clkp qb1 qb1b qb1e qb1eb qb2 qb2b vdd12 0 clkgen
Rspa sp inpa 50
Rsna sn inna 50
Iba vdd12 iba {ib}

.save v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(refa_p) v(refa_n) v(refb_p) v(refb_n) v(xdut.phia2) v(xdut.phib2)
.control
tran 5p 58n 0 10p
write kick_dc_pos.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(refa_p) v(refa_n) v(refb_p) v(refb_n) v(xdut.phia2) v(xdut.phib2)
alterparam vdc=-0.2
reset
tran 5p 58n 0 10p
write kick_dc_neg.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(refa_p) v(refa_n) v(refb_p) v(refb_n) v(xdut.phia2) v(xdut.phib2)
alterparam vdc=0
alterparam amp=0.2
reset
tran 5p 58n 0 10p
write kick_tone.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(refa_p) v(refa_n) v(refb_p) v(refb_n) v(xdut.phia2) v(xdut.phib2)
.endc
