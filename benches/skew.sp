skew: lane-to-lane sampling skew, both clock generators driving the lanes, one mismatch sample a run (ullage-track)
* Design review R10 and the review of the plan for extraction, D1: the two clkgen instances (A on
* ck = clkp, B on ck = clkn) drive th_lanes itself, as in the chain; with signoff's --samples each
* run is one mismatch draw of every device of both clock generators and both lanes (the extracted
* lanes once th_lanes has its layout key). The models, temperature, seed and {vdd} come from signoff.
*
* A lane's sampling instant is its top-plate switches' turn-off: the gate g of boost_sw XTp and XTn
* (ck = phi1e, ckb = phi1eb) falling through vcm + Vth, the mean of the p and n switches (the
* differential sample's instant). Vth: the PSP "vth" of a nominal replica (mm_ok = 0, no mismatch
* draw) of the 36 um / 0.13 um lv nMOS switch, source and drain at vcm (0.6 V), bulk at ground, at
* this run's corner, read from the operating point; the same level for both lanes.
* Each lane's delay is taken from its own clock edge (the clock's 50 % crossing: clkp rising for A,
* clkn rising for B) to that instant, at two edges a lane (A at 5 and 9 ns, B at 7 and 11 ns, after
* a first whole period); skew_ps is lane A's delay minus lane B's, averaged over the two edges, and
* skew_abs_ps its absolute value (the row bounds every sample: a sigma alone passes a constant skew).
* The interleaved image at 240 MHz stays below -55 dBc for |skew| <= 2.36 ps (architecture,
* budgets); the budget for the sigma is 0.8 ps (design review R10). With every device nominal and the
* lanes' schematic the figure was -0.02 ps at tt (this deck by hand with mm_ok = 0 on every device, at
* a 1 ps step). The step is 2 ps (CI's time, review D4): on the extracted lanes, three mismatch samples
* at tt gave 0.4510 / 0.3743 / 0.3725 ps at 1 ps and 0.4548 / 0.3728 / 0.3728 ps at 2 ps (0.85 against
* 1.5 CPU-min a sample, 2026-12-20).
*
* Set-up as the clk bench: inputs at 0.6 V from ideal sources through 25 ohm, vcm an ideal 0.6 V,
* vdd12 from {vdd}, 20 fF of wire on each phase line between the clock generators and the lanes
* (the estimate ullage_top gives; the lines inside th_lanes are the cell's own).

* the clock generators, the lanes and their set-up: benches/clocks_lanes.spice (shared with the clk bench)
.include benches/clocks_lanes.spice

.save v(clkp) v(clkn) v(p1eba) v(p1ebb) v(vdd12) v(vcm)
+ v(xl.xa.xtp.g) v(xl.xa.xtn.g) v(xl.xb.xtp.g) v(xl.xb.xtn.g)

.control
op
let vth = @n.xmvt.nsg13_lv_nmos[vth]
let vcm0 = v(vcm)
let lvl = vcm0 + vth
echo "vth_top_V = $&vth"
set vthv = "$&vth"
set lvlv = "$&lvl"
tran 2p 11.3n
let vth = $vthv
let vtf = $lvlv
let vh = v(vdd12)[0] / 2
let tend = time[length(time) - 1]
* anchors: both lanes' top-switch gates are boosted and pulled down
meas tran a_tg_lo min v(xl.xa.xtp.g) from=4n to=11.3n
meas tran a_tg_hi max v(xl.xa.xtp.g) from=4n to=11.3n
meas tran b_tg_lo min v(xl.xb.xtp.g) from=4n to=11.3n
meas tran b_tg_hi max v(xl.xb.xtp.g) from=4n to=11.3n
* lane A: clkp rises at 5 and 9 ns
meas tran a_ck1 when v(clkp)=$&vh rise=1 td=4.5n
meas tran a_ck2 when v(clkp)=$&vh rise=1 td=8.5n
meas tran a_p1 when v(xl.xa.xtp.g)=$&vtf fall=1 td=$&a_ck1
meas tran a_n1 when v(xl.xa.xtn.g)=$&vtf fall=1 td=$&a_ck1
meas tran a_p2 when v(xl.xa.xtp.g)=$&vtf fall=1 td=$&a_ck2
meas tran a_n2 when v(xl.xa.xtn.g)=$&vtf fall=1 td=$&a_ck2
* lane B: clkn rises at 7 and 11 ns
meas tran b_ck1 when v(clkn)=$&vh rise=1 td=6.5n
meas tran b_ck2 when v(clkn)=$&vh rise=1 td=10.5n
meas tran b_p1 when v(xl.xb.xtp.g)=$&vtf fall=1 td=$&b_ck1
meas tran b_n1 when v(xl.xb.xtn.g)=$&vtf fall=1 td=$&b_ck1
meas tran b_p2 when v(xl.xb.xtp.g)=$&vtf fall=1 td=$&b_ck2
meas tran b_n2 when v(xl.xb.xtn.g)=$&vtf fall=1 td=$&b_ck2

let da1 = (a_p1 + a_n1) / 2 - a_ck1
let da2 = (a_p2 + a_n2) / 2 - a_ck2
let db1 = (b_p1 + b_n1) / 2 - b_ck1
let db2 = (b_p2 + b_n2) / 2 - b_ck2
let delay_a_ps = (da1 + da2) / 2 * 1e12
let delay_b_ps = (db1 + db2) / 2 * 1e12
let skew_ps = delay_a_ps - delay_b_ps
let skew_abs_ps = abs(skew_ps)
let edge_diff_ps = max(abs(da1 - da2), abs(db1 - db2)) * 1e12
let pn_a_ps = (a_p1 - a_n1) * 1e12
let pn_b_ps = (b_p1 - b_n1) * 1e12
echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "skew_ps = $&skew_ps"
echo "skew_abs_ps = $&skew_abs_ps"
echo "edge_diff_ps = $&edge_diff_ps"
echo "pn_a_ps = $&pn_a_ps"
echo "pn_b_ps = $&pn_b_ps"

* anchors: a run that stopped early, a lane whose top switch does not switch, or a lane whose two
* edges disagree (not in steady state) voids the run
if tend < 11.29e-9
  echo "Error: transient stopped at $&tend s"
end
if (vth < 0.3) | (vth > 0.8)
  echo "Error: the replica's Vth $&vth V is not a plausible lv nMOS threshold"
end
if (a_tg_lo > 0.2) | (a_tg_hi < vtf + 0.3) | (b_tg_lo > 0.2) | (b_tg_hi < vtf + 0.3)
  echo "Error: a lane's top-switch gate is not boosted above vcm + Vth + 0.3 V or not pulled below 0.2 V"
end
if edge_diff_ps > 0.5
  echo "Error: a lane's two sampling delays differ by $&edge_diff_ps ps (not in steady state)"
end
.endc
.end
