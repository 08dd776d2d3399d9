bw: small-signal tracking bandwidth from held samples, clock running (design review R6)
* Eleven small coherent tones at once, 10 mV peak a pin each, from 29.9 MHz to 4.03 GHz: tone i has
* j_i cycles in 67 samples of 4 ns (f = j x 250 MHz / 67), and the j_i are chosen so that every alias
* lands on its own bin (8, 13, 3, 14, 5, 15, 27, 4, 7, 6, 9). measure.held reads each lane's held
* amplitude of each tone against the lowest tone's, interpolates -3 dB in log f, and fails when the
* lowest tone is more than 1 dB off the expected held gain. Not .ac, and no node inside a lane.
* Step ceiling 8 ps (31 points a period of the 4.03 GHz tone): at tt on the extracted lanes it gave
* 2.3726 GHz against 2.3747 at 4 ps, in 8.5 against 11.2 CPU-min (2026-12-20; review D4).
.include cells/ullage_top.spice
.include benches/fixture.spice
.param nsamp=67 tskip=25n tone_a=0.01
.param tone_f0={8*250e6/67}
.param tone_f1={54*250e6/67}
.param tone_f2={137*250e6/67}
.param tone_f3={215*250e6/67}
.param tone_f4={273*250e6/67}
.param tone_f5={350*250e6/67}
.param tone_f6={429*250e6/67}
.param tone_f7={540*250e6/67}
.param tone_f8={677*250e6/67}
.param tone_f9={810*250e6/67}
.param tone_f10={1081*250e6/67}
Vp0 sp sp1 dc 0 sin(0 {2*tone_a} {tone_f0})
Vp1 sp1 sp2 dc 0 sin(0 {2*tone_a} {tone_f1})
Vp2 sp2 sp3 dc 0 sin(0 {2*tone_a} {tone_f2})
Vp3 sp3 sp4 dc 0 sin(0 {2*tone_a} {tone_f3})
Vp4 sp4 sp5 dc 0 sin(0 {2*tone_a} {tone_f4})
Vp5 sp5 sp6 dc 0 sin(0 {2*tone_a} {tone_f5})
Vp6 sp6 sp7 dc 0 sin(0 {2*tone_a} {tone_f6})
Vp7 sp7 sp8 dc 0 sin(0 {2*tone_a} {tone_f7})
Vp8 sp8 sp9 dc 0 sin(0 {2*tone_a} {tone_f8})
Vp9 sp9 sp10 dc 0 sin(0 {2*tone_a} {tone_f9})
Vp10 sp10 0 dc 0.6 sin(0.6 {2*tone_a} {tone_f10})
Vn0 sn sn1 dc 0 sin(0 {-2*tone_a} {tone_f0})
Vn1 sn1 sn2 dc 0 sin(0 {-2*tone_a} {tone_f1})
Vn2 sn2 sn3 dc 0 sin(0 {-2*tone_a} {tone_f2})
Vn3 sn3 sn4 dc 0 sin(0 {-2*tone_a} {tone_f3})
Vn4 sn4 sn5 dc 0 sin(0 {-2*tone_a} {tone_f4})
Vn5 sn5 sn6 dc 0 sin(0 {-2*tone_a} {tone_f5})
Vn6 sn6 sn7 dc 0 sin(0 {-2*tone_a} {tone_f6})
Vn7 sn7 sn8 dc 0 sin(0 {-2*tone_a} {tone_f7})
Vn8 sn8 sn9 dc 0 sin(0 {-2*tone_a} {tone_f8})
Vn9 sn9 sn10 dc 0 sin(0 {-2*tone_a} {tone_f9})
Vn10 sn10 0 dc 0.6 sin(0.6 {-2*tone_a} {tone_f10})
.save v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.control
tran 2p 294.5n 0 8p
write chain.raw v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.endc
