model bufsw: the buffer into two switched lumped lanes, ideal phases, the sfdr240 tone
* A block run of the behavioural model (model/blocks.py). fe_buffer and cmfb, driven as in the chain
* (50 ohm sources, EMF twice the pin swing, the sfdr240 tone at -1 dBFS), drive two lanes drawn as
* lumped parts with ideal switches, timed by ideal phases (benches/phases_ideal.spice): a side of a
* lane is the bottom switch (rbot) from the buffer's output to the bottom plate while phi1 is high,
* the sampling capacitor cs, the top-plate switch (rtop) to vcm while phi1e is high (it opens at the
* sampling instant, 2 ns + 4k for lane A), the hold switch (rhold) from the bottom plate to vbh while
* phi2 is high, and ctop from the top plate to ground; the trunk's capacitance (ctrunk + cwire) sits
* on each output. So the buffer meets the lanes' switched load, each track start's charge and its
* settling, without the lanes' own devices (the model sets rbot, rtop, ctop from the lanes' run and
* ctrunk from the extracted netlist). The model reads the buffer's outputs at the sampling instants,
* 31 a lane from 25 ns (the chain's tskip).
.include benches/phases_ideal.spice
.param fin=238.80597014925374e6 amp=0.1783 rbot=16.2 rtop=20.3 rhold=30 cs=0.5p ctop=85f ctrunk=47f cwire=20f
.model swon sw vt={vdd/2} vh=0 ron=1e-3 roff=1e12
V33 vdd33 0 {vdd33}
V12 vdd12 0 {vdd}
Ibias vdd12 ibias 100u
Vbh vbh 0 0.6
Vsp sp 0 dc 0.6 sin(0.6 {2*amp} {fin})
Vsn sn 0 dc 0.6 sin(0.6 {-2*amp} {fin})
Rsp sp inp 50
Rsn sn inn 50
xbuf inp inn outp outn vcm ctl ibias vdd33 vdd12 0 fe_buffer
xcm outp outn vcm ctl ibias vdd12 0 cmfb
Cwp outp 0 {ctrunk+cwire}
Cwn outn 0 {ctrunk+cwire}
.subckt lumped_side out top vcm vbh ph1 ph1e ph2 vss
S1 out b1 ph1 vss swon
R1 b1 bp {rbot}
Cs bp top {cs}
S2 top t2 ph1e vss swon
R2 t2 vcm {rtop}
S3 bp b3 ph2 vss swon
R3 b3 vbh {rhold}
Ct top vss {ctop}
.ends lumped_side
xap outp topa_p vcm vbh phia1 phia1e phia2 0 lumped_side
xan outn topa_n vcm vbh phia1 phia1e phia2 0 lumped_side
xbp outp topb_p vcm vbh phib1 phib1e phib2 0 lumped_side
xbn outn topb_n vcm vbh phib1 phib1e phib2 0 lumped_side
.control
tran 2p 149n 0 5p
write bufsw.raw v(inp) v(inn) v(outp) v(outn) v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(phia2) v(phib2)
.endc
.end
