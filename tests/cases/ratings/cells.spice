* ratings case: a two-device stage with its load capacitor
.subckt pair in out bias vdd
xm1 out in 0 0 sg13_lv_nmos w=1u l=0.13u
xm2 out bias vdd vdd sg13_hv_pmos w=2u l=0.45u
xc1 out 0 cap_cmim w=10u l=10u
xr1 out bias rppd w=0.5u l=2u
.ends
