# The chain had no operating point at ss_cold

**Seen.** The first whole `signoff run signoff/ullage.toml` voided `kick` and `soa` at ss_cold:
"Transient op failed, timestep too small", after dynamic gmin, true gmin and source stepping had
failed. `sfdr240`, `bw`, `cm` and `lane` reached their operating point there only through ngspice's
transient fallback (a note of the run).

**Cause.** At t = 0 lane B is in hold (clkn high): its top plates float, held only by Cs in series
and the off switches' junctions, and so do the boost islands (ct, g) of the switches that are off.
A node that only capacitors and off junctions touch has no DC solution; at -40 C the leakage that
ngspice leans on is too small for Newton to converge, and the kick bench, with three chains, has
three times the floating nodes.

**Fix.** The configuration's simulator options give every node a 1 Tohm shunt to ground
(`rshunt=1e12`), a numerical aid only: on a 0.5 pF plate it is a 0.5 s time constant, nothing in a
300 ns run. With it, `signoff sim signoff/ullage.toml soa --corner ss_cold` converged by gmin
stepping for its three biased runs (0 violations) and `kick --corner ss_cold` gave 0.113 mV.
