* th_lanes: two ping-pong sampler lanes on one buffer output.
* Lane A samples at clkp rising (phia*), lane B at clkn rising (phib*).
.subckt th_lanes inp inn topa_p topa_n topb_p topb_n vcm phia1 phia1b phia1e phia1eb phia2
+ phia2b phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss
XA inp inn topa_p topa_n vcm phia1 phia1b phia1e phia1eb phia2 phia2b vdd12 vss sampler_lane
XB inp inn topb_p topb_n vcm phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss sampler_lane
.ends th_lanes
