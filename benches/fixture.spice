* fixture: the test set-up shared by the chain benches of ullage-track (not a block).
* Supplies from the corner (vdd = 1.2 V rail, vdd33), a 100 uA bias current, two 50 ohm sources whose
* EMF is twice the pin swing (the on-chip 100 ohm termination halves it), and the 250 MHz differential
* clock with 20 ps edges: clkp rises at tclk0 + k tclk (lane A samples), clkn rises half a period later.
* The bench drives the source nodes sp and sn (each 0.6 V plus twice the pin signal, against ground).
* ib (the bias current) and ckon (1: clock running, 0: both clock inputs held low) default to the
* normal state; the soa bench also runs the unbiased state.
.param tclk=4n tclk0=1n ib=100u ckon=1
xdut inp inn clkp clkn ibias topa_p topa_n topb_p topb_n vcm vdd33 vdd12 0 ullage_top
V33 vdd33 0 {vdd33}
V12 vdd12 0 {vdd}
Ibias vdd12 ibias {ib}
Rsp sp inp 50
Rsn sn inn 50
Vckp clkp 0 pulse(0 {vdd*ckon} {tclk0} 20p 20p {tclk/2-20p} {tclk})
Vckn clkn 0 pulse({vdd*ckon} 0 {tclk0} 20p 20p {tclk/2-20p} {tclk})
