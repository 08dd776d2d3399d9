# sizing: gm/ID and delay tables from ngspice sweeps of the SG13G2 models

    python3 -m sizing.gmid     # gm/ID tables, tt / ss_cold / ff_hot, about 5 s; prints a summary and a check
    python3 -m sizing.delay    # lv inverter delay and slew table, tt / ss_cold / ff_hot, about 50 s

Both run ngspice in `build/sizing/` (a `.spiceinit` there loads the kit's OSDI models), at most two
runs at once, and write `sizing/tables/`. The tables are generated files; rebuild them with the
commands above, never edit them.

## gm/ID tables (`tables/<device>_<corner>.pkl`)

Devices `sg13_lv_nmos`, `sg13_lv_pmos` (L 0.13, 0.3, 1, 2 um; VGS 0-1.2 V in 25 mV; VDS 0.1, 0.3,
0.6, 1.2 V) and `sg13_hv_nmos`, `sg13_hv_pmos` (L 0.45, 1, 2 um; VGS 0-3.3 V in 75 mV; VDS 0.2,
0.6, 1.5, 3.3 V); VSB 0, 0.3, 0.6, 0.9, 1.3 V with the bulk at ground; corners tt 27 C, ss -40 C,
ff 85 C. One 5 um finger (ng 1). The files are in pygmid's own format (its `Lookup` reads them):
ID, GM, GMB, GDS, CGG (with overlaps), CGS, CGD, CDD (with the drain junction), VT, VDSAT, STH, over
[L, VGS, VDS, VSB]; pMOS values are magnitudes. INFO holds the generator and conditions.

```python
from sizing.gmid import lookup, width_um
nm = lookup("sg13_lv_nmos", "tt")                             # a pygmid Lookup
nm.look_up("ID_W", GM_ID=12, L=0.3, VDS=0.6, VSB=0.3)         # A/um at that inversion level
nm.look_up("GM_GDS", GM_ID=12, L=0.3, VDS=0.6)                # intrinsic gain
nm.look_up("GM_CGG", GM_ID=12, L=0.3, VDS=0.6) / 6.283        # fT in Hz
nm.look_upVGS(GM_ID=12, L=0.3, VDS=0.6, VSB=0.3)              # VGS
width_um("sg13_lv_nmos", 12, 100e-6, 0.3, VDS=0.6, VSB=0.3)   # W for 100 uA at gm/ID 12: 11.4 um
```

Draw a width as ng = round(W / 5 um) fingers: the kit's VT falls with finger width, so one wide
finger carries more than the table says (design note `finger-width`). `python3 -m sizing.gmid`
ends with a check that sizes two devices from the tables and simulates them.

## Delay table (`tables/delay_lv_inv.csv`)

lv inverter, nMOS Wn 0.5-8 um, pMOS 2 Wn, L 0.13 um, loads 5-160 fF, at tt (1.2 V, 27 C), ss_cold
(1.14 V, -40 C), ff_hot (1.26 V, 85 C): tphl, tplh (50-50 %), tf, tr (20-80 %), the inverter's input
capacitance and the fanout. The input edge is made by an identical inverter. `sizing.delay.delay
(corner, wn, c_ff, "tphl_ps")` interpolates. The clock generator's device comments cite it as
"table Wn X into C fF".
