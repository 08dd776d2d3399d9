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

* A chain with lane B's phases tied to hold, built from the leaf blocks with ullage_top's wiring loads.
.subckt chain_tied inp inn ck ckb ibias top1p top1n top2p top2n vcm vdd33 vdd12 vss
xbuf inp inn outp outn vcm ctl ibias vdd33 vdd12 vss fe_buffer
xcm outp outn vcm ctl ibias vdd12 vss cmfb
* lane 1 switches (its clock generator on ck, ckb); lane 2 is tied to hold
xlanes outp outn top1p top1n top2p top2n vcm
+ p11 p11b p11e p11eb p12 p12b h1 h1b h1e h1eb h2 h2b vdd12 vss th_lanes
xclk ck ckb p11 p11b p11e p11eb p12 p12b vdd12 vss clkgen
vh1 h1 vss 0
vh1b h1b vss {vdd}
vh1e h1e vss 0
vh1eb h1eb vss {vdd}
vh2 h2 vss {vdd}
vh2b h2b vss 0
cwop outp vss 60f
cwon outn vss 60f
cw1 p11 vss 20f
cw2 p11e vss 20f
cw3 p12 vss 20f
.ends chain_tied

* lane B tied: lane A keeps its place (topa) and its clock (clkp rising samples)
xrefb inpb innb clkp clkn ibb refa_p refa_n dumb_p dumb_n vcmb vdd33 vdd12 0 chain_tied
Rspb sp inpb 50
Rsnb sn innb 50
Ibb vdd12 ibb {ib}
* lane A tied (the same chain with the lanes' roles exchanged): lane B samples on clkn rising
xrefa inpa inna clkn clkp iba dum2p dum2n refb_p refb_n vcma vdd33 vdd12 0 chain_tied_b
Rspa sp inpa 50
Rsna sn inna 50
Iba vdd12 iba {ib}

.subckt chain_tied_b inp inn ck ckb ibias top1p top1n top2p top2n vcm vdd33 vdd12 vss
xbuf inp inn outp outn vcm ctl ibias vdd33 vdd12 vss fe_buffer
xcm outp outn vcm ctl ibias vdd12 vss cmfb
* lane A (first ports) tied to hold, lane B switching on the swapped clock
xlanes outp outn top1p top1n top2p top2n vcm
+ h1 h1b h1e h1eb h2 h2b p11 p11b p11e p11eb p12 p12b vdd12 vss th_lanes
xclk ck ckb p11 p11b p11e p11eb p12 p12b vdd12 vss clkgen
vh1 h1 vss 0
vh1b h1b vss {vdd}
vh1e h1e vss 0
vh1eb h1eb vss {vdd}
vh2 h2 vss {vdd}
vh2b h2b vss 0
cwop outp vss 60f
cwon outn vss 60f
cw1 p11 vss 20f
cw2 p11e vss 20f
cw3 p12 vss 20f
.ends chain_tied_b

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
