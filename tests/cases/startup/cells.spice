* start-up case: stand-ins named as the chain's cells, each device where the printed margins look
.subckt level_shift in top vdd
xms top in vdd vdd sg13_hv_pmos w=2u l=1u
.ends
.subckt fe_buffer inp inn outp outn vdd33
xlsp inp g6p vdd33 level_shift
xlsn inn g6n vdd33 level_shift
xm5p d5p d4p d4p 0 sg13_lv_nmos w=2u l=0.13u
xm4p d4p inp outp 0 sg13_lv_nmos w=2u l=0.13u
xm5n d5n d4n d4n 0 sg13_lv_nmos w=2u l=0.13u
xm4n d4n inn outn 0 sg13_lv_nmos w=2u l=0.13u
.ends
.subckt th_lanes inp inn topa_p topa_n topb_p topb_n
xca inp topa_p cap_cmim w=10u l=10u
xcb inn topa_n cap_cmim w=10u l=10u
xcc inp topb_p cap_cmim w=10u l=10u
xcd inn topb_n cap_cmim w=10u l=10u
.ends
