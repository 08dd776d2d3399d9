* sampler_lane: one bottom-plate sampling lane (pseudo-differential).
* Track (phi1, phi1e high): bottom plates bp/bn follow inp/inn, top plates held at vcm.
* Sample: phi1eb rises first and turns the top-plate switches off (top plates float: the sampling
* instant; boost_sw turns off on its ckb), phi1e falls with it, then phi1.
* Hold (phi2 high): both bottom plates to vbh, a 0.6 V level that th_lanes makes from the 1.2 V
* rail, so their difference is 0 and their common mode is defined; the top-plate difference is
* -(V(inp)-V(inn)) x Cs/(Cs+Ctop) at the sampling instant.
* Every switch is boosted, since at 0.6 V a 0/1.2 V gate has VGS 0.54 V at ss_cold, below the lv
* Vth: the bottom-plate switches are bootstrap_sw units, the top-plate and hold switches boost_sw.
.subckt sampler_lane inp inn topp topn vcm vbh phi1 phi1b phi1e phi1eb phi2 phi2b vdd12 vss
* bottom-plate switches, two units in parallel a side: R_on <= 40 ohm at ss_hot with the body
* effect at +FS and spread <= +/-3 ohm need about twice the top switch; gate tracks the input
XSp1 inp bp phi1 phi1b vdd12 vss bootstrap_sw
XSp2 inp bp phi1 phi1b vdd12 vss bootstrap_sw
XSn1 inn bn phi1 phi1b vdd12 vss bootstrap_sw
XSn2 inn bn phi1 phi1b vdd12 vss bootstrap_sw
* sampling capacitors 0.5 pF each (stand for the SAR DAC), each four parallel 9.07 um square cmim
* units, as drawn in the common-centroid array of th_lanes (layout/th_lanes.py):
* 4 x (82.3 um2 x 1.5 fF/um2 + 36.3 um x 40 aF/um) = 0.499 pF; cmim top plate = lane top plate
XCp1 topp bp cap_cmim w=9.07u l=9.07u
XCp2 topp bp cap_cmim w=9.07u l=9.07u
XCp3 topp bp cap_cmim w=9.07u l=9.07u
XCp4 topp bp cap_cmim w=9.07u l=9.07u
XCn1 topn bn cap_cmim w=9.07u l=9.07u
XCn2 topn bn cap_cmim w=9.07u l=9.07u
XCn3 topn bn cap_cmim w=9.07u l=9.07u
XCn4 topn bn cap_cmim w=9.07u l=9.07u
* top-plate switches to vcm on the early phase, one boost_sw each. Its 36 um gives 24.8 ohm at the slow
* corners and 28.2 at ss_hot with best-case passives; the 23 um that just meets 40 ohm at the locked
* corners would leave none at that crossing. The gate sits at about 1.5 VDD whatever the signal, so
* the switch's charge is common mode, and the booster draws it from the 1.2 V rail, not from vcm
XTp vcm topp phi1e phi1eb vdd12 vss boost_sw
XTn vcm topn phi1e phi1eb vdd12 vss boost_sw
* hold: each bottom plate to vbh (one unit each). The plates meet through vbh. Each bottom switch's
* turn-off leaves its floating plate 0.4-0.6 V low; bringing it back takes about 25 fC a plate a
* cycle, which vbh supplies from the 1.2 V rail: taken from vcm, it came through the terminations
* from the input pins (design note vcm-booster-current)
XHp vbh bp phi2 phi2b vdd12 vss boost_sw
XHn vbh bn phi2 phi2b vdd12 vss boost_sw
.ends sampler_lane
