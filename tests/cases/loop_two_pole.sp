* a known two-pole loop gain: T(s) = 1000 / ((1 + s/(2 pi 1 kHz)) (1 + s/(2 pi 2 MHz)))
vin in 0 dc 0 ac 1
* first pole: 1 mS into 1 Mohm || 159.155 pF (1 kHz), gain 1000
g1 0 n1 in 0 1m
r1 n1 0 1meg
c1 n1 0 159.1549431p
* second pole: a buffer into 1 kohm and 79.5775 pF (2 MHz)
e2 n2 0 n1 0 1
r2 n2 out 1k
c2 out 0 79.57747155p
.control
ac dec 20 1 1g
let loopgain = v(out) / v(in)
write cmfb.raw loopgain
.endc
.end
