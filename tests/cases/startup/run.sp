* start-up case: stand-ins of the chain's cells, for the start-up rule and the printed margins
* (node waveforms written by startup_case.py; the clock stops until tckon, then runs three periods)
.include cells.spice
.param tclk=4n tckon=20n
vdd vdd33 0 3.3
xbuf inp inn outp outn vdd33 fe_buffer
xlanes outp outn topa_p topa_n topb_p topb_n th_lanes
.control
tran 10p 32n 0 2n
write ramp.raw
.endc
.end
