# The cross-coupled pull device M3b costs linearity, so it is not fitted

**Seen.** The plan splits each half's pull side into the mirror sink M3a and a small nMOS M3b whose
gate is AC-coupled from the opposite pin, so that its gm cancels the follower's gmb and the gain comes
near one (architecture, "what bulk changes", item 1). The first cut of `fe_buffer`, driven from
50 ohm sources at -1 dBFS into a lumped lane load (80 ohm + 0.5 pF + 0.15 pF per side), gave at tt
(27 C, 1.2 V / 3.3 V), with the CMFB loop closed, the differential output's harmonics from ngspice's
`fourier` over four periods after 40 ns:

| pull side | gain | HD3 at 29.85 MHz | HD3 at 238.8 MHz |
|---|---|---|---|
| M3b 5 units (0.5 mA), 1 pF coupling | 0.91 | -61.0 dBc | -60.8 dBc |
| M3b 9 units (0.9 mA), 1 pF coupling | 0.96 | -56.0 dBc | not run |
| M3b 9 units, 0.15 pF coupling (gate swing about halved) | 0.90 | -66.2 dBc | not run |
| M3b's gate not coupled (a fixed sink) | 0.83 | -77.7 dBc | -78.9 dBc |
| M3a alone, 50 units (5 mA), M3b removed | 0.84 | -77.5 dBc | -78.5 dBc |

**Cause.** M3b's gate swings by the whole pin signal (+/-0.18 V at -1 dBFS) around an overdrive of
about 0.25 V, so its own transconductance is strongly non-linear; the pseudo-differential output
cancels its even terms but not its third-order term. The gain that it restores buys nothing in SFDR
and its HD3 is 16-22 dB above the follower's own.

**Fix.** M3b is removed and M3a carries the whole 5 mA (50 units of the 4 um / 0.5 um bias unit).
The buffer's gain stays near 0.84 (gm4 against gm4 + gmb4 + the conductances at the output); the
datasheet states it as the fourth cost of the move to bulk. Those runs were made by hand with a
lumped load, before the chain existed; the chain benches (`sfdr30`, `sfdr240`) are the figures.
