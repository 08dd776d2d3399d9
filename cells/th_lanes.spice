* th_lanes: two ping-pong sampler lanes on one buffer output.
* Lane A samples at clkp rising (phia*), lane B at clkn rising (phib*).
.subckt th_lanes inp inn topa_p topa_n topb_p topb_n vcm phia1 phia1b phia1e phia1eb phia2
+ phia2b phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss
XA inp inn topa_p topa_n vcm vbh phia1 phia1b phia1e phia1eb phia2 phia2b vdd12 vss sampler_lane
XB inp inn topb_p topb_n vcm vbh phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 vss sampler_lane
* vbh: the bottom plates' level in hold, about 0.6 V, from the 1.2 V rail. A long-L lv nMOS follower
* (Vth about 0.25 V at L = 1 um) from a 0.82 VDD divider; it sources the plates' charge (about 25 uA
* for both lanes) and a 6 uA bleeder keeps it biased. The level moves with VDD and Vth (about 0.5-0.7 V
* over the corners): it sets only the top plates' common mode in hold, not the held difference.
XRH1 vdd12 vbg vss rhigh w=0.5u l=11u
XRH2 vbg vss vss rhigh w=0.5u l=51u
XCHG vbg vss cap_cmim w=18u l=18u
* follower: 10 um / 1 um (two 5 um fingers), VGS about 0.38 V at 30 uA; 2 pF on vbh holds the
* dip of one hold edge (two plates, about 50 fC) under 30 mV
XMHF vdd12 vbg vbh vss sg13_lv_nmos w=10u l=1u ng=2
XCHB vbh vss cap_cmim w=36u l=36u
XRHB vbh vss vss rhigh w=0.5u l=31u
.ends th_lanes
