# gm/ID tables hold 5 um fingers: the kit's VT moves with finger width

**Seen.** Sizing an lv nMOS from the first tt table (L 0.3 um, gm/ID 12, 100 uA, VDS 0.6 V,
VSB 0.3 V) gave W = 11.4 um at VGS 0.456 V; ngspice, with that device drawn as one finger, ran
129 uA, 29 % over (the table's own check in `python3 -m sizing.gmid`).

**Cause.** The PSP cards shift the threshold with finger width (narrow-width effect). At the same bias
(L 0.3 um, VSB 0.3 V, tt 27 C) ngspice gave VT 0.366 V at W 1 um, 0.345 V at 5 um, 0.305 V at 20 um,
and ID/W 6.3, 8.8 and 13.5 uA/um at VGS 0.456 V. A W 20 um device drawn as ng = 4 (5 um fingers)
gave exactly the 5 um numbers.

**Fix.** The tables are swept at W = 5 um, ng = 1, and a width from them is drawn as
ng = round(W / 5 um) fingers (`sizing.gmid.width_um` says so). With that, the same check ran 104.0 uA
(tt), 92.6 uA (ss_cold), 102.3 uA (ff_hot) for the 100 uA asked, the rest being the 3.9-5.7 um
fingers that rounding leaves. A block drawn with much wider or narrower fingers needs its own table.
