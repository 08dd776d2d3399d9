# lane bench: no DC operating point at ss_cold

**Seen.** `signoff sim signoff/ullage.toml lane --corner ss_cold`: "Dynamic gmin stepping
failed", "True gmin stepping failed", "source stepping failed", then "Transient op finished
successfully". tt, ss_hot and ff_hot find the operating point.

**Cause.** At t = 0 the bench holds every phase low, so every switch of both lanes is off: the
top plates, the bottom plates and each booster's ct/g island are held only by the off
switches' leakage, which at -40 C is too small for the Newton steps to converge.

**Fix (for now).** None in the circuit: the first track phase (0.1 ns) sets every node, and the
bench reads nothing before 4 ns, so the figures do not depend on the start. The ss_cold
figures are sane (held values, gain, R_on in line with the other corners). If the lead wants
no fallback at all, start the bench with phi2 high (bottom plates at vcm) and add .nodeset
on the top plates; not done yet.
