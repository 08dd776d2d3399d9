* ratings case: a netlist whose node waveforms (written by ratings_case.py) exceed ratings at known times
.include cells.spice
.param tclk=4n
vdd vdd33 0 3.3
xdut a y b vdd33 pair
* a switch at the top level: drain and source on p, bulk at ground
xm3 p g p 0 sg13_lv_nmos w=4u l=0.13u
rbias p 0 1k
.control
tran 10p 40n
write soa.raw
.endc
.end
