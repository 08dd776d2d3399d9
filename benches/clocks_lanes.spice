* clocks_lanes: the set-up shared by the clk and skew benches (not a block). Both clock generators
* (A on ck = clkp, B on ck = clkn) drive th_lanes itself, as in the chain; inputs at 0.6 V from ideal
* sources through 25 ohm (the buffer's output-resistance budget), vcm an ideal 0.6 V, vdd12 from {vdd};
* 20 fF of wire estimate on each of the twelve phase lines between the clock generators and the lanes
* (as ullage_chain; the lines inside th_lanes are the cell's own); and XMvt, a nominal replica
* (mm_ok = 0) of the lanes' 36 um switch, source and drain at vcm, whose PSP vth the benches read at
* the operating point to set the switches' turn-off level vcm + Vth.
.param vcmv = 0.6
.param rsrc = 25

Vdd vdd12 0 {vdd}
Vcm vcm 0 {vcmv}
Vip ip0 0 {vcmv}
Vin in0 0 {vcmv}
Rip ip0 inp {rsrc}
Rin in0 inn {rsrc}
* 250 MHz complementary clock, 0/vdd, 20 ps edges; clkp first rises at 1 ns
Vclkp clkp 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vclkn clkn 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)

XA clkp clkn p1a p1ba p1ea p1eba p2a p2ba vdd12 0 clkgen
XB clkn clkp p1b p1bb p1eb p1ebb p2b p2bb vdd12 0 clkgen

* clkgen to lane wires (estimates, see above)
CwA1 p1a 0 20f
CwA1b p1ba 0 20f
CwA1e p1ea 0 20f
CwA1eb p1eba 0 20f
CwA2 p2a 0 20f
CwA2b p2ba 0 20f
CwB1 p1b 0 20f
CwB1b p1bb 0 20f
CwB1e p1eb 0 20f
CwB1eb p1ebb 0 20f
CwB2 p2b 0 20f
CwB2b p2bb 0 20f

xl inp inn topa_p topa_n topb_p topb_n vcm p1a p1ba p1ea p1eba p2a p2ba
+ p1b p1bb p1eb p1ebb p2b p2bb vdd12 0 th_lanes

* Vth replica of the lanes' switch device (nominal, no mismatch draw), see above
XMvt vcm vtg vcm 0 sg13_lv_nmos w=36u l=0.13u ng=12 mm_ok=0
Vvtg vtg 0 1.1
