lanebw: tracking bandwidth of the drawn lanes alone (th_lanes, extracted), held samples, clock running
* The locked row lane_bandwidth (signoff/lanes.toml): each side of the lanes is driven from 25 ohm, the
* buffer's output-resistance budget (architecture, budgets), around a 0.6 V common mode; vcm is an ideal
* 0.6 V. The phases come from two clkgen instances (cells/clkgen.spice), A on clkp and B on clkn, as in
* the chain, so the lanes see real edges; the lanes' own wires are in the extracted netlist, so no wire
* estimate is added. Eleven small coherent tones at once, 10 mV peak a side (20 mV differential), from
* 32.3 MHz to 3.92 GHz, as benches/bw.sp but in 31 samples of 4 ns a lane (the extracted lanes cost some
* 20 CPU-minutes for bw.sp's 67; the lanes alone settle in a few cycles, so 13 ns are skipped, not 25):
* tone i has j_i cycles in 31 samples, and every alias lands on a bin of its own
* (4, 6, 1, 5, 2, 7, 12, 3, 8, 9, 10). measure.held lanebw reads each lane's held amplitude of each tone against the lowest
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
.save v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.control
tran 1p 138.5n 0 4p
write chain.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.endc
