* boost_sw: clock-boosted lv nMOS switch between a and b, bulk at ground, for the switches that sit
* at the common mode (top-plate switches to vcm, hold switches taking the bottom plates to vcm).
* ck high: gate g = VDD + VDD Cb/(Cb + Cpar), about 1.5 VDD (1.8 V at tt), whatever V(a) is;
* ck low: switch off, g at 0, the boost cap recharged to VDD.
* Unlike bootstrap_sw, the boost cap's bottom plate is driven from the 1.2 V rail by an inverter,
* so the booster takes no charge from a: vcm carries no DC current into the lanes, and the input
* pins, whose termination centre tap is vcm, carry none either (architecture items 4 and 6;
* design note vcm-booster-current).
* Nodes: ct boost cap top, cb boost cap bottom, g switch gate, x gate of Mtg, y cascode tap,
* ckm and ckd the delayed copy of ckb, cbm the NOR's stack node.
* Ratings (architecture, device ratings): g and ct reach 1.5 VDD (1.9 V at ff_hot). The pMOS on
* ct have their well on ct; Mtg's gate follows cb up to VDD - Vth, so its VGS stays near -1.1 V; the g pull-down
* has an hv cascode; the switch's VGS is 1.5 VDD - V(a), 1.1-1.3 V.
.subckt boost_sw a b ck ckb vdd vss
* main switch: 36 um, 24.8 ohm at the slow corners (40) as the top-plate switch
XMsw  a  g  b   vss sg13_lv_nmos w=36u l=0.13u ng=12
* cb driver: a NOR of ckb and ckd (ckb delayed by about 100 ps) from the 1.2 V rail. cb falls
* with ckb at once (so ct drops and Mtg lets go of g at the sampling edge), but rises only once
* ckd has fallen too, when g has followed ct up to about VDD: raised earlier, it lifts ct above VDD
* while g is still low, and Mct (gate g) returns the boost charge to the rail (design note
* vcm-booster-current)
XMcbp1 cbm ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMcbp2 cb  ckd cbm vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMcb1  cb  ckb vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMcb2  cb  ckd vss vss sg13_lv_nmos w=12u l=0.13u ng=3
* the delay: a weak inverter (L = 0.25 um) sets it; a stiff one drives ckd, which carries the NOR's
* 20 um of gate and must not be pulled below ground when cb falls through their gate-drain capacitance.
* 3 / 1.5 um (first 1 / 0.5 um): with the drawn cell's wire on ckm and ckd the first delay held g at
* its charge-sharing plateau (about 0.86 V) some 250 ps at ss_cold, and the top switch closed last
* (bench clk on the extracted lanes; design note clkgen-extracted-loads)
XMd1p ckm ckb vdd vdd sg13_lv_pmos w=3u l=0.25u ng=1
XMd1n ckm ckb vss vss sg13_lv_nmos w=1.5u l=0.25u ng=1
XMd2p ckd ckm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMd2n ckd ckm vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* recharges the boost cap to VDD in hold (gate g = 0); well on ct
XMct  ct g  vdd ct  sg13_lv_pmos w=4u l=0.13u ng=2
* connects the boost cap to g in track (gate x); 24 um, as in bootstrap_sw
XMtg  g  x  ct  ct  sg13_lv_pmos w=24u l=0.13u ng=8
* x to cb in track (gate ck): cb is still at 0 when track starts, so Mtg turns on hard (VGS -VDD)
* and g follows ct up to about VDD; x then follows cb only to VDD - Vth (about 0.75 V), so Mtg's VGS
* stays near -1.1 V at ff_hot (rating 1.6 V); 8 um, as in bootstrap_sw (Mtg's 24 um of gate and the
* drawn x's wire). No Mx2 here (gate g, holding x at cb as in bootstrap_sw): with x at cb its gate sat
* at the boosted level with source and drain at VDD, channel off, and in the first cycle after the
* clock starts (the boost cap not yet back at VDD, g at 1.68 V) its VGB passed the 1.6 V rating at
* ff_hot (ramp bench, sign-off run of f615514); removed, ramp and soa hold (design note
* clkgen-extracted-loads)
XMx1  x  ck cb  vss sg13_lv_nmos w=8u l=0.13u ng=2
* x to VDD in hold (gate ck): turns Mtg off once ct is back at VDD
XMpx  x  ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* g pull-down: hv cascode (gate VDD) over an lv switch on ckb, as in bootstrap_sw (this edge is
* the sampling instant of the top switch)
XMdnh g  vdd y  vss sg13_hv_nmos w=30u l=0.45u ng=10
XMdn  y  ckb vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* boost cap 0.35 pF (15.3 um square) against about 0.2 pF on g and ct: boost about 0.5 VDD
XCb   ct cb cap_cmim w=15.3u l=15.3u
.ends boost_sw
