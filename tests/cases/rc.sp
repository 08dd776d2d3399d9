* reader case: an RC low-pass (1 kohm, 1 pF) and an RC stage inside a subcircuit
vin in 0 dc 0 ac 1 pulse(0 1 1n 100p 100p 5n 10n)
r1 in out 1k
c1 out 0 1p
xs out mid stage
.subckt stage a b
r1 a n 1k
c1 n 0 1p
r2 n b 1
.ends
.control
tran 10p 20n
write rc_tran.raw
set filetype=ascii
write rc_tran_ascii.raw
ac dec 10 1meg 10g
write rc_ac_ascii.raw
set filetype=binary
write rc_ac.raw
.endc
.end
