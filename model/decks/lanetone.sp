model lanetone: the lanes alone, ideal phases, a tone from the buffer's output resistance
* A block run of the behavioural model (model/blocks.py): th_lanes (extracted where drawn) driven by
* ideal phases (benches/phases_ideal.spice: lane A samples at 2 ns + 4k, lane B 2 ns later), each side
* from an ideal source through rsrc, around vcm = 0.6 V: the buffer's output resistance at the tone,
* which the model takes from the buffer's run (25-30 ohm; the architecture budgets 25). The tone is the sfdr240 tone at the amplitude that the buffer gives the lanes in the chain
* (asig a side, which the model sets from the buffer's run). 21 samples a lane from 25 ns (the chain's
* tskip): the model fits each lane's held samples against the tracked value of (2) from the source
* through rsrc, so the lane's describing function carries its own terms and its own current's drop.
.include benches/phases_ideal.spice
.param fin=238.80597014925374e6 asig=0.1416 rsrc=25
Vdd  vdd12 0 {vdd}
Vcm  vcm   0 0.6
Vsp  sp 0 dc 0.6 sin(0.6 {asig} {fin})
Vsn  sn 0 dc 0.6 sin(0.6 {-asig} {fin})
Rsp  sp inp {rsrc}
Rsn  sn inn {rsrc}
xl inp inn topa_p topa_n topb_p topb_n vcm phia1 phia1b phia1e phia1eb phia2 phia2b
+ phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 0 th_lanes
.save v(vcm) v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(phia2) v(phib2)
+ v(xl.xa_xtp_g) v(xl.xa_xtn_g) v(xl.xb_xtp_g) v(xl.xb_xtn_g)
.control
tran 2p 111n 0 5p
write lanetone.raw
.endc
.end
