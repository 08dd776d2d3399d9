* ullage_top: wiring only. The buffer drives both sampler lanes; the CMFB closes the buffer's
* common-mode loop; one clock generator a lane (A on clkp rising, B on clkn rising).
* Benches .include this file; signoff simulates the four leaf blocks under it.
* ullage_chain is the wiring below the clock generators, with each lane's phases as ports: ullage_top
* drives them from the two clkgen instances, and the kick bench's reference chains drive one lane
* from a clkgen and tie the other to hold, so the chain under test and its references share one
* wiring (design review of the first chain, C4).
* Estimated wire loads (until th_lanes is drawn): 60 fF on each buffer output (the run to both lanes)
* and 20 fF on each lane's phi1, phi1e and phi2 line (clkgen to lane); they stand in the schematic only.
.subckt ullage_chain inp inn ibias topa_p topa_n topb_p topb_n vcm
+ phia1 phia1b phia1e phia1eb phia2 phia2b phib1 phib1b phib1e phib1eb phib2 phib2b vdd33 vdd12 vss
xbuf inp inn outp outn vcm ctl ibias vdd33 vdd12 vss fe_buffer
xcm outp outn vcm ctl ibias vdd12 vss cmfb
xlanes outp outn topa_p topa_n topb_p topb_n vcm
+ phia1 phia1b phia1e phia1eb phia2 phia2b phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss th_lanes
cwop outp vss 60f
cwon outn vss 60f
cwa1 phia1 vss 20f
cwa2 phia1e vss 20f
cwa3 phia2 vss 20f
cwb1 phib1 vss 20f
cwb2 phib1e vss 20f
cwb3 phib2 vss 20f
.ends ullage_chain

.subckt ullage_top inp inn clkp clkn ibias topa_p topa_n topb_p topb_n vcm vdd33 vdd12 vss
xchain inp inn ibias topa_p topa_n topb_p topb_n vcm
+ phia1 phia1b phia1e phia1eb phia2 phia2b phib1 phib1b phib1e phib1eb phib2 phib2b vdd33 vdd12 vss
+ ullage_chain
xclka clkp clkn phia1 phia1b phia1e phia1eb phia2 phia2b vdd12 vss clkgen
xclkb clkn clkp phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss clkgen
.ends ullage_top
