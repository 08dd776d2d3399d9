* ratings naming case: resistor stand-ins named as kit devices, two levels of subcircuits, upper-case
* names, a .global node and gnd, so that the check's flattened node names meet ngspice's own.
* Planted: IN rises to 2.0 V at 5.5 ns, the gate of xtop.xbuf.xm1 (source at ground): VGS +2.0 V > 1.6 V.
.param tclk=2n
.global VDDH
vdd VDDH 0 3.3
vin IN 0 pwl(0 0 5n 0 5.5n 2.0 6n 0)
XTOP IN OUT top
.subckt top a b
XBUF a N4 buf
XM9 b N4 gnd 0 sg13_lv_nmos
.ends
.subckt buf i o
XM1 o i 0 0 sg13_lv_nmos
XM2 o mid VDDH VDDH sg13_hv_pmos
R1 i mid 1k
R2 mid VDDH 1k
XC1 o 0 cap_cmim
.ends
* stand-ins: N4 sits at 3.3 V x 10k / 30k = 1.1 V, mid at (IN + 3.3 V) / 2
.subckt sg13_lv_nmos d g s b
rds d s 10k
rgb g b 1g
.ends
.subckt sg13_hv_pmos d g s b
rds d s 20k
rgb g b 1g
.ends
.subckt cap_cmim plus minus
c1 plus minus 1p
.ends
.control
tran 10p 10n
write naming.raw
.endc
.end
