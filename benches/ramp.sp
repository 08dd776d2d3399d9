ramp: device ratings (invariant 3) and start-up through power-up and with the bias absent (review of the first chain, C2)
* The whole chain (ullage_top) with every node saved; measure.ratings reads each device's terminals
* from the simulated netlist against the rating table of the architecture, and counts the
* violations of every run below into one figure, violations_startup (a project row: 0).
* Set-up: the fixture's (50 ohm sources, the clock 0/vdd with 20 ps edges), except that the supplies,
* the bias current and the clock start as at power-up; the sources hold the pins at 0.6 V from
* t = 0 (the datasheet's DC-coupled source). Three runs at each supply set: the corner's own, then
* vdd33 +5 % with vdd12 -5 % (3.465 V, 1.14 V) and the reverse (3.135 V, 1.26 V), by alterparam in
* this one deck (one netlist for every run, cheaper than the row's at = ...):
*   ramp33_*.raw  vdd33 rises over tramp (1 us) from 10 ns, then vdd12 over tramp; ibias arrives over
*                 100 ns at tib; the CMFB settles and the standby current fades (fe_buffer) with
*                 the clock stopped (both inputs low); the clock starts at tckon (clkp rises
*                 first); after one period the pins step to a DC difference of 2 vdc (at tin)
*   ramp12_*.raw  the same with vdd12 first
*   unb_*.raw     the unbiased state from its operating point: both supplies up, ibias 0, the
*                 clock stopped throughout, the pins at 0.6 V
*   op_*.raw      the biased operating point at the same supplies, both clock inputs high; none at
*                 3.465 V / 1.14 V, whose op fails at ss_cold on the drawn lanes (design note start-up-check)
* Start-up (review of the extracted chain, F7; measure.startup): at tckon, in each ramp, the standby
* current (fe_buffer's XMSB), ctl's pull-down (XMCP), ctl and vbh against the operating point and
* the output common mode; then lane B's held sample of the DC step (its hold starts after tsample).
* Time steps: at most 5 ns with the clock stopped; from tckon the pacer (vpace, below) keeps every
* step well under a tenth of the clock period while the clock runs. measure.ratings checks both bounds on each raw file, that each run reaches tstop, and that
* two whole periods follow tckon (its start-up rule).
.include cells/ullage_top.spice
.param tclk=4n tramp=1u tib=2.01u tckon=5.01u tin=5.014u tsample=5.015u tstop=5.0185u vdc=0.1
* t33, t12: start of each supply's ramp; up: 1 for supplies and bias that are up from t = 0 (the
* unbiased runs, ib 0, and the operating points); ib: the bias current once it arrives; ckon: 1 for
* a clock that starts at tckon and a DC step at tin; ckhigh: 1 for both clock inputs high at t = 0
.param t33=10n t12=1.01u up=0 ib=100u ckon=1 ckhigh=0
xdut inp inn clkp clkn ibias topa_p topa_n topb_p topb_n vcm vdd33 vdd12 0 ullage_top
V33 vdd33 0 pwl(0 {up*vdd33} {t33} {up*vdd33} {t33+tramp} {vdd33})
V12 vdd12 0 pwl(0 {up*vdd} {t12} {up*vdd} {t12+tramp} {vdd})
Ibias vdd12 ibias pwl(0 {up*ib} {tib} {up*ib} {tib+100n} {ib})
* EMF 0.6 V +/- 2 vdc: the termination halves it at the pins
Vsp sp 0 pwl(0 0.6 {tin} 0.6 {tin+100p} {0.6+2*ckon*vdc})
Vsn sn 0 pwl(0 0.6 {tin} 0.6 {tin+100p} {0.6-2*ckon*vdc})
Rsp sp inp 50
Rsn sn inn 50
* The operating points take both clock inputs high, where phi1 and phi2 are low and every lane
* switch has a DC state. With both low the clock generators' interlock is bistable, and in its track
* state the bootstrapped switches' gates have no DC solution of their own (design note start-up-check).
Vckp clkp 0 pulse({vdd*ckhigh} {vdd*ckon} {tckon} 20p 20p {tclk/2-20p} {tclk})
Vckn clkn 0 pulse({vdd*ckhigh} {vdd*ckon} {tckon+tclk/2} 20p 20p {tclk/2-20p} {tclk})
* step pacer (not part of the circuit): from tckon a 2.5 GHz sine charges 1 pF through 1 kohm, so
* ngspice's error control on that capacitor's charge keeps every step a fraction of the sine's 400 ps
* period while the clock runs. Breakpoints did not serve: a pulse source with one every tclk/20 (and
* then tclk/40) left steps of 410-430 ps in the quiet last nanosecond of the runs at tt and ff_hot
* (sign-off run of 593ced7), over the ratings check's tclk/10.
Vpace pace 0 sin(0 1 {10/tclk} {tckon})
Rpace pace pc 1k
Cpace pc 0 1p
* every node for the ratings; the standby switch's drain current for the start-up check
.save all @n.xdut.xchain.xbuf.xmsb.nsg13_hv_nmos[ids]
.control
* the corner's own supplies
alterparam up=1
alterparam ib=100u
alterparam ckon=0
alterparam ckhigh=1
reset
op
write op_nom.raw
alterparam up=0
alterparam ckon=1
alterparam ckhigh=0
alterparam t33=10n
alterparam t12=1.01u
reset
tran 100p 5.0185u 0 5n
write ramp33_nom.raw
alterparam t33=1.01u
alterparam t12=10n
reset
tran 100p 5.0185u 0 5n
write ramp12_nom.raw
alterparam up=1
alterparam ib=0
alterparam ckon=0
reset
tran 100p 5.0185u 0 5n
write unb_nom.raw
* vdd33 +5 % with vdd12 -5 %
alterparam vdd33=3.465
alterparam vdd=1.14
alterparam ib=100u
alterparam up=0
alterparam ckon=1
alterparam ckhigh=0
alterparam t33=10n
alterparam t12=1.01u
reset
tran 100p 5.0185u 0 5n
write ramp33_x33.raw
alterparam t33=1.01u
alterparam t12=10n
reset
tran 100p 5.0185u 0 5n
write ramp12_x33.raw
alterparam up=1
alterparam ib=0
alterparam ckon=0
reset
tran 100p 5.0185u 0 5n
write unb_x33.raw
* vdd33 -5 % with vdd12 +5 %
alterparam vdd33=3.135
alterparam vdd=1.26
alterparam up=1
alterparam ib=100u
alterparam ckon=0
alterparam ckhigh=1
reset
op
write op_x12.raw
alterparam up=0
alterparam ckon=1
alterparam ckhigh=0
alterparam t33=10n
alterparam t12=1.01u
reset
tran 100p 5.0185u 0 5n
write ramp33_x12.raw
alterparam t33=1.01u
alterparam t12=10n
reset
tran 100p 5.0185u 0 5n
write ramp12_x12.raw
alterparam up=1
alterparam ib=0
alterparam ckon=0
reset
tran 100p 5.0185u 0 5n
write unb_x12.raw
.endc
