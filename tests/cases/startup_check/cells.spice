* start-up check case: stand-ins named as the chain's cells, with the nodes that the check reads
.subckt fe_buffer inp inn outp outn ctl vdd33 vss
xmcp ctl nob vss vss sg13_lv_nmos w=2u l=0.5u
xmsb sb nsb vss vss sg13_hv_nmos w=10u l=0.45u
xm4p vdd33 inp outp vss sg13_lv_nmos w=2u l=0.13u
xm4n vdd33 inn outn vss sg13_lv_nmos w=2u l=0.13u
.ends
.subckt th_lanes inp inn topa_p topa_n topb_p topb_n
xca inp topa_p cap_cmim w=10u l=10u
xcb inn topa_n cap_cmim w=10u l=10u
xcc inp topb_p cap_cmim w=10u l=10u
xcd inn topb_n cap_cmim w=10u l=10u
xhf vbh vbh 0 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt ullage_chain inp inn topa_p topa_n topb_p topb_n vdd33
xbuf inp inn outp outn ctl vdd33 0 fe_buffer
xlanes outp outn topa_p topa_n topb_p topb_n th_lanes
.ends
