track: tracking time constant of the drawn lanes alone, from held samples of input steps
.include cells/clkgen.spice
* clock; the first stepped edge; a lane's held difference read tread after its edge, before the next step
.param tclk=4n tclk0=1n hp={tclk/2} tfirst=9n tread=1.3n halves=36
* differential EMF from -swing to +swing, back to -swing after the lane has sampled; 25 ohm a side as lanebw
.param swing=0.05 rise=10p back=500p rsrc=25 nostep=-1 settled=1.2n
* step<h>: the step's lead on the clock edge of half period h (lane A on even h), nostep none, settled the
* reference; the leads out of order so that a slow drift of the held level does not follow them
.param step0={nostep} step1={nostep} step2={settled} step3={nostep} step4={nostep} step5={settled}
.param step6=0p step7=0p step8=480p step9=480p step10=-65p step11=-65p
.param step12=215p step13=215p step14=-25p step15=-25p step16=380p step17=380p
.param step18=30p step19=30p step20=155p step21=155p step22=-45p step23=-45p
.param step24=290p step25=290p step26=65p step27=65p step28=105p step29=105p
.param step30={nostep} step31={nostep} step32={settled} step33={nostep} step34={nostep} step35={settled}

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
* input: 0.6 V plus and minus x/2
Vx x 0 pwl(0 {-swing}
+ {tfirst+2*hp-step2} {-swing} {tfirst+2*hp-step2+rise} {swing} {tfirst+2*hp+back} {swing} {tfirst+2*hp+back+rise} {-swing}
+ {tfirst+5*hp-step5} {-swing} {tfirst+5*hp-step5+rise} {swing} {tfirst+5*hp+back} {swing} {tfirst+5*hp+back+rise} {-swing}
+ {tfirst+6*hp-step6} {-swing} {tfirst+6*hp-step6+rise} {swing} {tfirst+6*hp+back} {swing} {tfirst+6*hp+back+rise} {-swing}
+ {tfirst+7*hp-step7} {-swing} {tfirst+7*hp-step7+rise} {swing} {tfirst+7*hp+back} {swing} {tfirst+7*hp+back+rise} {-swing}
+ {tfirst+8*hp-step8} {-swing} {tfirst+8*hp-step8+rise} {swing} {tfirst+8*hp+back} {swing} {tfirst+8*hp+back+rise} {-swing}
+ {tfirst+9*hp-step9} {-swing} {tfirst+9*hp-step9+rise} {swing} {tfirst+9*hp+back} {swing} {tfirst+9*hp+back+rise} {-swing}
+ {tfirst+10*hp-step10} {-swing} {tfirst+10*hp-step10+rise} {swing} {tfirst+10*hp+back} {swing} {tfirst+10*hp+back+rise} {-swing}
+ {tfirst+11*hp-step11} {-swing} {tfirst+11*hp-step11+rise} {swing} {tfirst+11*hp+back} {swing} {tfirst+11*hp+back+rise} {-swing}
+ {tfirst+12*hp-step12} {-swing} {tfirst+12*hp-step12+rise} {swing} {tfirst+12*hp+back} {swing} {tfirst+12*hp+back+rise} {-swing}
+ {tfirst+13*hp-step13} {-swing} {tfirst+13*hp-step13+rise} {swing} {tfirst+13*hp+back} {swing} {tfirst+13*hp+back+rise} {-swing}
+ {tfirst+14*hp-step14} {-swing} {tfirst+14*hp-step14+rise} {swing} {tfirst+14*hp+back} {swing} {tfirst+14*hp+back+rise} {-swing}
+ {tfirst+15*hp-step15} {-swing} {tfirst+15*hp-step15+rise} {swing} {tfirst+15*hp+back} {swing} {tfirst+15*hp+back+rise} {-swing}
+ {tfirst+16*hp-step16} {-swing} {tfirst+16*hp-step16+rise} {swing} {tfirst+16*hp+back} {swing} {tfirst+16*hp+back+rise} {-swing}
+ {tfirst+17*hp-step17} {-swing} {tfirst+17*hp-step17+rise} {swing} {tfirst+17*hp+back} {swing} {tfirst+17*hp+back+rise} {-swing}
+ {tfirst+18*hp-step18} {-swing} {tfirst+18*hp-step18+rise} {swing} {tfirst+18*hp+back} {swing} {tfirst+18*hp+back+rise} {-swing}
+ {tfirst+19*hp-step19} {-swing} {tfirst+19*hp-step19+rise} {swing} {tfirst+19*hp+back} {swing} {tfirst+19*hp+back+rise} {-swing}
+ {tfirst+20*hp-step20} {-swing} {tfirst+20*hp-step20+rise} {swing} {tfirst+20*hp+back} {swing} {tfirst+20*hp+back+rise} {-swing}
+ {tfirst+21*hp-step21} {-swing} {tfirst+21*hp-step21+rise} {swing} {tfirst+21*hp+back} {swing} {tfirst+21*hp+back+rise} {-swing}
+ {tfirst+22*hp-step22} {-swing} {tfirst+22*hp-step22+rise} {swing} {tfirst+22*hp+back} {swing} {tfirst+22*hp+back+rise} {-swing}
+ {tfirst+23*hp-step23} {-swing} {tfirst+23*hp-step23+rise} {swing} {tfirst+23*hp+back} {swing} {tfirst+23*hp+back+rise} {-swing}
+ {tfirst+24*hp-step24} {-swing} {tfirst+24*hp-step24+rise} {swing} {tfirst+24*hp+back} {swing} {tfirst+24*hp+back+rise} {-swing}
+ {tfirst+25*hp-step25} {-swing} {tfirst+25*hp-step25+rise} {swing} {tfirst+25*hp+back} {swing} {tfirst+25*hp+back+rise} {-swing}
+ {tfirst+26*hp-step26} {-swing} {tfirst+26*hp-step26+rise} {swing} {tfirst+26*hp+back} {swing} {tfirst+26*hp+back+rise} {-swing}
+ {tfirst+27*hp-step27} {-swing} {tfirst+27*hp-step27+rise} {swing} {tfirst+27*hp+back} {swing} {tfirst+27*hp+back+rise} {-swing}
+ {tfirst+28*hp-step28} {-swing} {tfirst+28*hp-step28+rise} {swing} {tfirst+28*hp+back} {swing} {tfirst+28*hp+back+rise} {-swing}
+ {tfirst+29*hp-step29} {-swing} {tfirst+29*hp-step29+rise} {swing} {tfirst+29*hp+back} {swing} {tfirst+29*hp+back+rise} {-swing}
+ {tfirst+32*hp-step32} {-swing} {tfirst+32*hp-step32+rise} {swing} {tfirst+32*hp+back} {swing} {tfirst+32*hp+back+rise} {-swing}
+ {tfirst+35*hp-step35} {-swing} {tfirst+35*hp-step35+rise} {swing} {tfirst+35*hp+back} {swing} {tfirst+35*hp+back+rise} {-swing})
Vmid mid 0 0.6
Ep sp mid x 0 0.5
En sn mid x 0 -0.5
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}
* start levels as lanebw's: lane A tracking, lane B holding
.nodeset v(xdut.xlanes.vbh)=0.66 v(topa_p)=0.6 v(topa_n)=0.6 v(topb_p)=0.68 v(topb_n)=0.68
.nodeset v(xdut.xlanes.xa_bp)=0.6 v(xdut.xlanes.xa_bn)=0.6 v(xdut.xlanes.xb_bp)=0.66 v(xdut.xlanes.xb_bn)=0.66
.nodeset v(xdut.xlanes.xa_xtp_cb)=1.2 v(xdut.xlanes.xa_xtp_cbm)=1.2 v(xdut.xlanes.xa_xtp_ckd)=0 v(xdut.xlanes.xa_xtp_ckm)=1.2 v(xdut.xlanes.xa_xtp_ct)=1.18 v(xdut.xlanes.xa_xtp_g)=1.1 v(xdut.xlanes.xa_xtp_x)=1.1 v(xdut.xlanes.xa_xtp_y)=0.78
.nodeset v(xdut.xlanes.xa_xtn_cb)=1.2 v(xdut.xlanes.xa_xtn_cbm)=1.2 v(xdut.xlanes.xa_xtn_ckd)=0 v(xdut.xlanes.xa_xtn_ckm)=1.2 v(xdut.xlanes.xa_xtn_ct)=1.18 v(xdut.xlanes.xa_xtn_g)=1.1 v(xdut.xlanes.xa_xtn_x)=1.1 v(xdut.xlanes.xa_xtn_y)=0.78
.nodeset v(xdut.xlanes.xb_xhp_cb)=1.2 v(xdut.xlanes.xb_xhp_cbm)=1.2 v(xdut.xlanes.xb_xhp_ckd)=0 v(xdut.xlanes.xb_xhp_ckm)=1.2 v(xdut.xlanes.xb_xhp_ct)=1.18 v(xdut.xlanes.xb_xhp_g)=1.1 v(xdut.xlanes.xb_xhp_x)=1.1 v(xdut.xlanes.xb_xhp_y)=0.78
.nodeset v(xdut.xlanes.xb_xhn_cb)=1.2 v(xdut.xlanes.xb_xhn_cbm)=1.2 v(xdut.xlanes.xb_xhn_ckd)=0 v(xdut.xlanes.xb_xhn_ckm)=1.2 v(xdut.xlanes.xb_xhn_ct)=1.18 v(xdut.xlanes.xb_xhn_g)=1.1 v(xdut.xlanes.xb_xhn_x)=1.1 v(xdut.xlanes.xb_xhn_y)=0.78
.nodeset v(xdut.xlanes.xa_xhp_cb)=0 v(xdut.xlanes.xa_xhp_cbm)=1.0 v(xdut.xlanes.xa_xhp_ckd)=1.2 v(xdut.xlanes.xa_xhp_ckm)=0 v(xdut.xlanes.xa_xhp_ct)=1.2 v(xdut.xlanes.xa_xhp_g)=0 v(xdut.xlanes.xa_xhp_x)=1.2 v(xdut.xlanes.xa_xhp_y)=0
.nodeset v(xdut.xlanes.xa_xhn_cb)=0 v(xdut.xlanes.xa_xhn_cbm)=1.0 v(xdut.xlanes.xa_xhn_ckd)=1.2 v(xdut.xlanes.xa_xhn_ckm)=0 v(xdut.xlanes.xa_xhn_ct)=1.2 v(xdut.xlanes.xa_xhn_g)=0 v(xdut.xlanes.xa_xhn_x)=1.2 v(xdut.xlanes.xa_xhn_y)=0
.nodeset v(xdut.xlanes.xb_xtp_cb)=0 v(xdut.xlanes.xb_xtp_cbm)=1.0 v(xdut.xlanes.xb_xtp_ckd)=1.2 v(xdut.xlanes.xb_xtp_ckm)=0 v(xdut.xlanes.xb_xtp_ct)=1.2 v(xdut.xlanes.xb_xtp_g)=0 v(xdut.xlanes.xb_xtp_x)=1.2 v(xdut.xlanes.xb_xtp_y)=0
.nodeset v(xdut.xlanes.xb_xtn_cb)=0 v(xdut.xlanes.xb_xtn_cbm)=1.0 v(xdut.xlanes.xb_xtn_ckd)=1.2 v(xdut.xlanes.xb_xtn_ckm)=0 v(xdut.xlanes.xb_xtn_ct)=1.2 v(xdut.xlanes.xb_xtn_g)=0 v(xdut.xlanes.xb_xtn_x)=1.2 v(xdut.xlanes.xb_xtn_y)=0
.save v(x) v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.control
* 8 ps step ceiling (design note lanes-wiring-resistance)
tran 1p 80.5n 0 8p
rusage trantime
write track.raw v(x) v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(xdut.phia2) v(xdut.phib2)
.endc
