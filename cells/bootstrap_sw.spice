* bootstrap_sw: bootstrapped lv nMOS switch between a and b, bulk at ground. The lane's
* bottom-plate switches are two of these units in parallel a side.
* ck high: gate g follows V(a) + about 0.83 VDD (boost cap charged to VDD in hold).
* ck low: switch off, g at 0, boost cap recharged to VDD.
* Nodes: ct boost cap top, cb boost cap bottom, g switch gate, x gate of Mtg, y cascode tap.
* Ratings (architecture, device ratings): g and ct reach a + 0.83 VDD (1.8 V at tt, +FS).
* No lv junction or off-channel lv oxide sees that: the g pull-down has an hv cascode, the
* pMOS on ct have their well on ct, and the lv nMOS gated by g are on whenever g is high.
.subckt bootstrap_sw a b ck ckb vdd vss
* main switch: two 36 um units give 24.1 ohm at ss_hot (40) and hold its swing with the body effect to +/-2.4 ohm there (+/-3); 3 um fingers
XMsw  a  g  b   vss sg13_lv_nmos w=36u l=0.13u ng=12
* cb follows a in track (gate g); 4 um holds cb at a against the gate's and the cap's charge
XMcba cb g  a   vss sg13_lv_nmos w=4u l=0.13u ng=2
* cb to a at the start of track (gate ck); without it cb floats while the boost cap charges g
* and is pulled 0.45 V below ground (docs/notes/bootstrap-cb-floats.md)
XMcbs cb ck a   vss sg13_lv_nmos w=6u l=0.13u ng=2
* cb to ground in hold; 4 um drops ct below VDD + |Vtp| fast, so Mtg stops feeding g
XMcb  cb ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* recharges the 1 pF boost cap to VDD within the 1.8 ns hold (gate g = 0); well on ct
XMct  ct g  vdd ct  sg13_lv_pmos w=6u l=0.13u ng=2
* connects the boost cap to g in track (gate x = cb); 24 um: 12 um let g rise within about 150 ps on
* the schematic, but the drawn switch's gate carries 44 fF of wire besides Msw's 36 um (extraction), and
* the track window fell to 1.42 ns at ss_cold (bench clk; design note clkgen-extracted-loads)
XMtg  g  x  ct  ct  sg13_lv_pmos w=24u l=0.13u ng=8
* x to cb at the start of track (gate ck): moves the gate of Mtg (about 35 fF) and x's 23 fF of wire;
* 3 um did it in about 30 ps on the schematic, at 1 um it took 120 ps and delayed g; 8 um for the drawn cell
XMx1  x  ck cb  vss sg13_lv_nmos w=8u l=0.13u ng=2
* keeps x at cb once cb > VDD - Vth, where Mx1 weakens (gate g); only a gate to hold
XMx2  x  g  cb  vss sg13_lv_nmos w=1u l=0.13u ng=1
* x to VDD in hold (gate ck): turns Mtg off once ct is back at VDD; only a gate to hold
XMpx  x  ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* g pull-down, hv cascode (gate VDD): takes the 1.8 V of g, its source y stays below
* VDD - Vth_hv; 30 um at l = 0.45 um so g falls below vcm + Vth 40-52 ps after ck's edge
* (this edge is the sampling instant of the top switch; docs/notes/bootstrap-gate-pulldown.md)
XMdnh g  vdd y  vss sg13_hv_nmos w=30u l=0.45u ng=10
* g pull-down, lv switch on ckb below the cascode; 16 um, not to limit the cascode
XMdn  y  ckb vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* boost cap, cmim top plate on ct (the floating node, least parasitic), bottom on cb (driven);
* 1.0 pF (25.8 um square) against about 0.2 pF on g and ct: g - a = 0.99 V at tt (0.83 VDD)
XCb   ct cb cap_cmim w=25.8u l=25.8u
.ends bootstrap_sw
