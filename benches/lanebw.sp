lanebw: tracking bandwidth of the drawn lanes alone (th_lanes, extracted), held samples, clock running
* The locked row lane_bandwidth (signoff/lanes.toml): each side of the lanes is driven from 25 ohm, the
* buffer's output-resistance budget (architecture, budgets), around a 0.6 V common mode; vcm is an ideal
* 0.6 V. The phases come from two clkgen instances (cells/clkgen.spice), A on clkp and B on clkn, as in
* the chain, so the lanes see real edges; the lanes' own wires are in the extracted netlist, so no wire
* estimate is added. Eleven small coherent tones at once, 10 mV peak a side (20 mV differential), from
* 32.3 MHz to 3.92 GHz, as benches/bw.sp but in 31 samples of 4 ns a lane, after 13 ns (the lanes alone
* settle in a few cycles): tone i has k_i cycles in 31 samples, k = 4, 25, 61, 98, 122, 162, 198, 245,
* 302, 363, 486, and every alias lands on a bin of its own (4, 6, 1, 5, 2, 7, 12, 3, 8, 9, 10).
* Run time (design note th-lanes-layout): the extracted lanes and two clkgens cost about 37 ms a time
* point; with a 4 ps step ceiling ngspice took ~35,000 points, 22 CPU-minutes a corner. The ceiling is
* 16 ps (16 points on the 3.92 GHz tone's period; gear's error control still shortens the steps at the
* edges): at ss_hot the held response moved by 0.06 dB at 3.9 GHz and f3db by 0.5 % against 4 ps
* (2.683 / 2.679 GHz against 2.670 / 2.668, lanes A / B), 10.5 CPU-minutes. A 23-sample record read
* 0.05-0.18 dB less loss on the four highest tones at ss_hot (f3db 2.6 % higher) for a cause not
* found, so the record stays at 31 samples.
* measure.held lanebw reads each lane's held amplitude of each tone against the lowest
* tone's, interpolates -3 dB in log f, and voids the run when the lowest tone's held gain is more than
* 1 dB from Cs/(Cs + Ctop) = 0.86 (measure.held LANE_GAIN), when a lane does not switch, or when the raw file is short.
.include cells/clkgen.spice
.param tclk=4n tclk0=1n nsamp=31 tskip=13n tone_a=0.01 rsrc=25
.param tone_f0={4*250e6/31}
.param tone_f1={25*250e6/31}
.param tone_f2={61*250e6/31}
.param tone_f3={98*250e6/31}
.param tone_f4={122*250e6/31}
.param tone_f5={162*250e6/31}
.param tone_f6={198*250e6/31}
.param tone_f7={245*250e6/31}
.param tone_f8={302*250e6/31}
.param tone_f9={363*250e6/31}
.param tone_f10={486*250e6/31}

* the lanes and their two clock generators (the chain's wiring of ullage_top, without the buffer)
.subckt lanes_fixture inp inn clkp clkn topa_p topa_n topb_p topb_n vcm vdd12 vss
xlanes inp inn topa_p topa_n topb_p topb_n vcm
+ phia1 phia1b phia1e phia1eb phia2 phia2b phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss th_lanes
xclka clkp clkn phia1 phia1b phia1e phia1eb phia2 phia2b vdd12 vss clkgen
xclkb clkn clkp phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss clkgen
.ends lanes_fixture
xdut inp inn clkp clkn topa_p topa_n topb_p topb_n vcm vdd12 0 lanes_fixture

V12 vdd12 0 {vdd}
Vcm vcm 0 0.6
Vckp clkp 0 pulse(0 {vdd} {tclk0} 20p 20p {tclk/2-20p} {tclk})
Vckn clkn 0 pulse({vdd} 0 {tclk0} 20p 20p {tclk/2-20p} {tclk})
* each side: 0.6 V plus the tones (EMF = the side's swing, no termination), through 25 ohm
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}
Vp0 sp sp1 dc 0 sin(0 {tone_a} {tone_f0})
Vp1 sp1 sp2 dc 0 sin(0 {tone_a} {tone_f1})
Vp2 sp2 sp3 dc 0 sin(0 {tone_a} {tone_f2})
Vp3 sp3 sp4 dc 0 sin(0 {tone_a} {tone_f3})
Vp4 sp4 sp5 dc 0 sin(0 {tone_a} {tone_f4})
Vp5 sp5 sp6 dc 0 sin(0 {tone_a} {tone_f5})
Vp6 sp6 sp7 dc 0 sin(0 {tone_a} {tone_f6})
Vp7 sp7 sp8 dc 0 sin(0 {tone_a} {tone_f7})
Vp8 sp8 sp9 dc 0 sin(0 {tone_a} {tone_f8})
Vp9 sp9 sp10 dc 0 sin(0 {tone_a} {tone_f9})
Vp10 sp10 0 dc 0.6 sin(0.6 {tone_a} {tone_f10})
Vn0 sn sn1 dc 0 sin(0 {-tone_a} {tone_f0})
Vn1 sn1 sn2 dc 0 sin(0 {-tone_a} {tone_f1})
Vn2 sn2 sn3 dc 0 sin(0 {-tone_a} {tone_f2})
Vn3 sn3 sn4 dc 0 sin(0 {-tone_a} {tone_f3})
Vn4 sn4 sn5 dc 0 sin(0 {-tone_a} {tone_f4})
Vn5 sn5 sn6 dc 0 sin(0 {-tone_a} {tone_f5})
Vn6 sn6 sn7 dc 0 sin(0 {-tone_a} {tone_f6})
Vn7 sn7 sn8 dc 0 sin(0 {-tone_a} {tone_f7})
Vn8 sn8 sn9 dc 0 sin(0 {-tone_a} {tone_f8})
Vn9 sn9 sn10 dc 0 sin(0 {-tone_a} {tone_f9})
Vn10 sn10 0 dc 0.6 sin(0.6 {-tone_a} {tone_f10})
* Start (design note th-lanes-layout, "lanebw at tt"): at t = 0 clkp is low, so lane A tracks and lane B
* holds. The extracted lanes have no DC solution that Newton finds from zero (dynamic gmin, true gmin and
* source stepping all failed at tt), and ngspice's transient fallback stopped at tt with the fingered
* clkgen ("timestep too small ... xdut.xlanes.xb_bp"). These guesses are the levels of that state
* (the transient-op solution of this deck at tt): bottom plates at the input's 0.6 V (A) and at vbh (B),
* top plates at vcm (A) and a little above (B, floating), each boost_sw's nodes on (A's top switches,
* B's hold switches) or off (the others). Only a start for the solver: nothing is read before tskip.
.nodeset v(xdut.xlanes.vbh)=0.66 v(topa_p)=0.6 v(topa_n)=0.6 v(topb_p)=0.68 v(topb_n)=0.68
.nodeset v(xdut.xlanes.xa_bp)=0.6 v(xdut.xlanes.xa_bn)=0.6 v(xdut.xlanes.xb_bp)=0.66 v(xdut.xlanes.xb_bn)=0.66
* switches on: lane A's top-plate switches (phia1e high), lane B's hold switches (phib2 high)
.nodeset v(xdut.xlanes.xa_xtp_cb)=1.2 v(xdut.xlanes.xa_xtp_cbm)=1.2 v(xdut.xlanes.xa_xtp_ckd)=0 v(xdut.xlanes.xa_xtp_ckm)=1.2 v(xdut.xlanes.xa_xtp_ct)=1.18 v(xdut.xlanes.xa_xtp_g)=1.1 v(xdut.xlanes.xa_xtp_x)=1.1 v(xdut.xlanes.xa_xtp_y)=0.78
.nodeset v(xdut.xlanes.xa_xtn_cb)=1.2 v(xdut.xlanes.xa_xtn_cbm)=1.2 v(xdut.xlanes.xa_xtn_ckd)=0 v(xdut.xlanes.xa_xtn_ckm)=1.2 v(xdut.xlanes.xa_xtn_ct)=1.18 v(xdut.xlanes.xa_xtn_g)=1.1 v(xdut.xlanes.xa_xtn_x)=1.1 v(xdut.xlanes.xa_xtn_y)=0.78
.nodeset v(xdut.xlanes.xb_xhp_cb)=1.2 v(xdut.xlanes.xb_xhp_cbm)=1.2 v(xdut.xlanes.xb_xhp_ckd)=0 v(xdut.xlanes.xb_xhp_ckm)=1.2 v(xdut.xlanes.xb_xhp_ct)=1.18 v(xdut.xlanes.xb_xhp_g)=1.1 v(xdut.xlanes.xb_xhp_x)=1.1 v(xdut.xlanes.xb_xhp_y)=0.78
.nodeset v(xdut.xlanes.xb_xhn_cb)=1.2 v(xdut.xlanes.xb_xhn_cbm)=1.2 v(xdut.xlanes.xb_xhn_ckd)=0 v(xdut.xlanes.xb_xhn_ckm)=1.2 v(xdut.xlanes.xb_xhn_ct)=1.18 v(xdut.xlanes.xb_xhn_g)=1.1 v(xdut.xlanes.xb_xhn_x)=1.1 v(xdut.xlanes.xb_xhn_y)=0.78
* switches off: lane A's hold switches, lane B's top-plate switches
.nodeset v(xdut.xlanes.xa_xhp_cb)=0 v(xdut.xlanes.xa_xhp_cbm)=1.0 v(xdut.xlanes.xa_xhp_ckd)=1.2 v(xdut.xlanes.xa_xhp_ckm)=0 v(xdut.xlanes.xa_xhp_ct)=1.2 v(xdut.xlanes.xa_xhp_g)=0 v(xdut.xlanes.xa_xhp_x)=1.2 v(xdut.xlanes.xa_xhp_y)=0
.nodeset v(xdut.xlanes.xa_xhn_cb)=0 v(xdut.xlanes.xa_xhn_cbm)=1.0 v(xdut.xlanes.xa_xhn_ckd)=1.2 v(xdut.xlanes.xa_xhn_ckm)=0 v(xdut.xlanes.xa_xhn_ct)=1.2 v(xdut.xlanes.xa_xhn_g)=0 v(xdut.xlanes.xa_xhn_x)=1.2 v(xdut.xlanes.xa_xhn_y)=0
.nodeset v(xdut.xlanes.xb_xtp_cb)=0 v(xdut.xlanes.xb_xtp_cbm)=1.0 v(xdut.xlanes.xb_xtp_ckd)=1.2 v(xdut.xlanes.xb_xtp_ckm)=0 v(xdut.xlanes.xb_xtp_ct)=1.2 v(xdut.xlanes.xb_xtp_g)=0 v(xdut.xlanes.xb_xtp_x)=1.2 v(xdut.xlanes.xb_xtp_y)=0
.nodeset v(xdut.xlanes.xb_xtn_cb)=0 v(xdut.xlanes.xb_xtn_cbm)=1.0 v(xdut.xlanes.xb_xtn_ckd)=1.2 v(xdut.xlanes.xb_xtn_ckm)=0 v(xdut.xlanes.xb_xtn_ct)=1.2 v(xdut.xlanes.xb_xtn_g)=0 v(xdut.xlanes.xb_xtn_x)=1.2 v(xdut.xlanes.xb_xtn_y)=0
.save v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.control
tran 1p 138.5n 0 16p
write chain.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.endc
