model lanes: both clock generators drive the lanes; five DC input levels, one clock period each
* A block run of the behavioural model (model/blocks.py writes the includes and runs it). The clk and
* skew benches' set-up (benches/clocks_lanes.spice): both clkgen instances, as in the chain, drive the
* lanes (extracted where drawn); inputs at vcm through 25 ohm; with signoff's samples, one mismatch
* draw of every device. Each input level is a Norton current into the set-up's 25 ohm sources, so
* v(inp) = 0.6 + d and v(inn) = 0.6 - d. Level i holds from 7.2 + 4i ns to 11.2 + 4i ns, after the
* clocks' first two periods (clkp first rises at 1 ns; in lane A's first track window, 3.4-5.1 ns, its
* bottom switch read 23.7 ohm against 20.6 for lane B's at ss_cold: the boost capacitors still charging):
*   lane A tracks 7.37-9.11 ns (+4i), samples at the top switches' turn-off near 9.11, holds, read at 10.95
*   lane B tracks 9.37-11.11 ns (+4i), samples near 11.11, holds, read at 12.95
* In each track window a known current irr is drawn out of both bottom plates and both top plates
* (7.55-8.35 ns for A, 9.55-10.35 ns for B, +4i), so R_on = (v(in) - v(bottom plate)) / irr and
* (vcm - v(top)) / irr at 8.3 / 10.3 ns; it stops 0.75 ns (some 30 track time constants) before the
* sampling instant, so the sample of the same cycle is clean. The run stops after the last level that
* the model asks for (it fills in the stop time): the first three at a corner (d = 0, +0.2, -0.2 V: R_on
* a quadratic through them); at a mismatch sample the first two, which give the offset, the gain, R_on at
* vcm and the skew (both clkgens under mismatch: the lane_skew rows take their figures from these runs).
* A lane's sampling instant is its top-plate switches' gate falling through vcm + Vth (design review D1;
* the skew bench's definition), taken against its own clock (clkp for A, clkn for B) at each level.
* Nets inside the drawn lanes are probed by their extracted, flattened names (xl.xa_bp; review D3).
.include @ROOT@/benches/clocks_lanes.spice
.param irr=0.5m
.param d0=0 d1=0.2 d2=-0.2 d3=0.1 d4=-0.1
Ilvp 0 inp PWL(0 0 7.15n 0 7.2n {d0/rsrc} 11.15n {d0/rsrc} 11.2n {d1/rsrc} 15.15n {d1/rsrc} 15.2n {d2/rsrc}
+ 19.15n {d2/rsrc} 19.2n {d3/rsrc} 23.15n {d3/rsrc} 23.2n {d4/rsrc})
Ilvn 0 inn PWL(0 0 7.15n 0 7.2n {-d0/rsrc} 11.15n {-d0/rsrc} 11.2n {-d1/rsrc} 15.15n {-d1/rsrc} 15.2n {-d2/rsrc}
+ 19.15n {-d2/rsrc} 19.2n {-d3/rsrc} 23.15n {-d3/rsrc} 23.2n {-d4/rsrc})
Iabp xl.xa_bp 0 PULSE(0 {irr} 7.55n 50p 50p 0.75n 4n 5)
Iabn xl.xa_bn 0 PULSE(0 {irr} 7.55n 50p 50p 0.75n 4n 5)
Iatp topa_p 0 PULSE(0 {irr} 7.55n 50p 50p 0.75n 4n 5)
Iatn topa_n 0 PULSE(0 {irr} 7.55n 50p 50p 0.75n 4n 5)
Ibbp xl.xb_bp 0 PULSE(0 {irr} 9.55n 50p 50p 0.75n 4n 5)
Ibbn xl.xb_bn 0 PULSE(0 {irr} 9.55n 50p 50p 0.75n 4n 5)
Ibtp topb_p 0 PULSE(0 {irr} 9.55n 50p 50p 0.75n 4n 5)
Ibtn topb_n 0 PULSE(0 {irr} 9.55n 50p 50p 0.75n 4n 5)
.save v(clkp) v(clkn) v(inp) v(inn) v(vcm) v(topa_p) v(topa_n) v(topb_p) v(topb_n)
+ v(xl.xa_bp) v(xl.xa_bn) v(xl.xb_bp) v(xl.xb_bn)
+ v(xl.xa_xtp_g) v(xl.xa_xtn_g) v(xl.xb_xtp_g) v(xl.xb_xtn_g)
.control
op
let vth = @n.xmvt.nsg13_lv_nmos[vth]
let lvl = v(vcm) + vth
echo "vth_top_V = $&vth"
set lvlv = "$&lvl"
tran 2p @TSTOP@
let vtf = $lvlv
write lanes.raw
echo "level_V = $&vtf"
.endc
.end
