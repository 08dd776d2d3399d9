Second review of the plan
=========================

Three cases found by reading the plan and the specification, before the chain was simulated. Each
is entered here in the project's words, with what was run on it. The first review's findings R1-R11
and their runs are in the project's review table (``docs/review.md``).

1. Kickback was measured only with a DC input
---------------------------------------------

*Case.* With a DC input the opening lane's sampling capacitors already hold nearly the charge of the
new sample, so only parasitics recharge. With a full-scale 240 MHz tone the opening lane meets an
input nearly inverted since its last sample and draws about 200 fC a side from the buffer; nothing
in the plan ordered the closing lane's sampling edge (phi1e fall) before the opening lane's phi1
rise, so that step could reach the held lane's sampling instant. The error is mostly linear in the
signal, so the SFDR rows would not show it.

*Held for the plan:* yes.

*Done.* The ``kick`` bench runs three cases, DC at +FS, DC at -FS and a full-scale 240 MHz tone, and
subtracts, sample by sample, the held values of a chain whose other lane is tied to hold; the row's
figure is the largest difference. The clock generator's bench prints the time from lane A's phi1e
fall to lane B's phi1 rise (and the reverse), kept as the project rows ``sample_order`` and
``sample_order_b`` (at least 0 ps) at every corner.

2. Lane B was never measured for linearity or disturbance
---------------------------------------------------------

*Case.* Both SFDR benches read lane A only, and ``kick`` took lane A as the held lane; lane B's held
values appeared only in ``offset``. A lane B made worse by its routing would pass every row.

*Held for the plan:* yes.

*Done.* ``sfdr30``, ``sfdr240`` and ``bw`` read both lanes from the same transient, anchor each lane's
held fundamental, and report the worse lane; ``kick`` takes lane A against a chain with lane B tied,
and lane B against a chain with lane A tied, and reports the larger.

3. The interleaved SFDR row left out the two clock generators' skew
-------------------------------------------------------------------

*Case.* The model bench was to take its parameters from lane and buffer benches with ideal phases,
which see none of the skew between the two ``clkgen`` instances; 3 ps between them alone gives an
image spur at -52.9 dBc at 240 MHz, below the 55 dBc stretch row.

*Held for the plan:* yes.

*Not built yet.* The model and its mismatch bench are later work; the rule is written into the
model's pending row: its lane bench is driven by both transistor-level ``clkgen`` instances with
mismatch on in the same sample, and the skew is taken from the two lanes' sampling instants
relative to clkp and clkn.
