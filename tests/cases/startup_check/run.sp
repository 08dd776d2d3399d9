* start-up check case: the ramp bench's params and transient, on stand-ins (waveforms by startup_check_case.py)
.include cells.spice
.param tclk=4n tib=20n tckon=60n tin=64n tsample=65n tstop=69.5n vdc=0.1
vdd vdd33 0 3.3
xdut inp inn topa_p topa_n topb_p topb_n vdd33 ullage_chain
.control
op
write op.raw
tran 10p 69.5n 0 1n
write ramp33.raw
.endc
.end
