* ullage_top: wiring only. The buffer drives both sampler lanes; the CMFB closes the buffer's
* common-mode loop; one clock generator a lane (A on clkp rising, B on clkn rising).
* Benches .include this file; signoff simulates the four leaf blocks under it.
* ullage_chain is the wiring below the clock generators, with each lane's phases as ports: ullage_top
* drives them from the two clkgen instances, and the kick bench's reference chains drive one lane
* from a clkgen and tie the other to hold, so the chain under test and its references share one
* wiring (design review of the first chain, C4).
* Wire loads: th_lanes is drawn, and its extraction carries the buffer-output trunk to both lanes'
* bottom-plate switches and each phase line from its port to its switches (layout/th_lanes.py). What
* stays here are estimates of the wires outside the drawn cell: 20 fF on each buffer output, the run
* from fe_buffer's follower sources to th_lanes' inp/inn ports (about 100 um of Metal3/Metal4 at
* some 0.2 fF/um, the blocks side by side), and 20 fF on each of the twelve phase lines, clkgen to
* th_lanes' port (the same length); the clk and skew benches load the phases alike.
.subckt ullage_chain inp inn ibias topa_p topa_n topb_p topb_n vcm
+ phia1 phia1b phia1e phia1eb phia2 phia2b phib1 phib1b phib1e phib1eb phib2 phib2b vdd33 vdd12 vss
xbuf inp inn outp outn vcm ctl ibias vdd33 vdd12 vss fe_buffer
xcm outp outn vcm ctl ibias vdd12 vss cmfb
xlanes outp outn topa_p topa_n topb_p topb_n vcm
+ phia1 phia1b phia1e phia1eb phia2 phia2b phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss th_lanes
cwop outp vss 20f
cwon outn vss 20f
cwa1 phia1 vss 20f
cwa1b phia1b vss 20f
cwa1e phia1e vss 20f
cwa1eb phia1eb vss 20f
cwa2 phia2 vss 20f
cwa2b phia2b vss 20f
cwb1 phib1 vss 20f
cwb1b phib1b vss 20f
cwb1e phib1e vss 20f
cwb1eb phib1eb vss 20f
cwb2 phib2 vss 20f
cwb2b phib2b vss 20f
.ends ullage_chain

.subckt ullage_top inp inn clkp clkn ibias topa_p topa_n topb_p topb_n vcm vdd33 vdd12 vss
xchain inp inn ibias topa_p topa_n topb_p topb_n vcm
+ phia1 phia1b phia1e phia1eb phia2 phia2b phib1 phib1b phib1e phib1eb phib2 phib2b vdd33 vdd12 vss
+ ullage_chain
xclka clkp clkn phia1 phia1b phia1e phia1eb phia2 phia2b vdd12 vss clkgen
xclkb clkn clkp phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss clkgen
.ends ullage_top
