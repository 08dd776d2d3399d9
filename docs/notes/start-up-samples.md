# The first held samples after start-up are not settled

**Seen.** The first chain run of `sfdr30` at tt (samples from 13 ns) gave lane B 67.7 dBc, limited
not by a harmonic but by low bins 0-4 at -67.6 to -68.9 dBc. A sine fit over the 67 held values left
a residual of -1.4 mV (lane A) and -2.0 mV (lane B) in the first sample and about +/-0.1 mV in the
rest: one step at the start that leaks into the low bins.

**Cause.** The run starts from the operating point, where the bootstrap capacitors hold no charge
(a capacitor is open in DC) and the clock generators start from rest; the first hold of each lane
comes before the boost capacitors are charged to VDD and the gates reach their swing.

**Fix.** The chain benches take no sample before tskip = 25 ns (six clock periods); the record is
still 67 samples a lane, so each run is 12 ns longer (294.5 ns).
