# clkgen: phase delays spread by about 1.9 x between ss_cold and ff_hot

**Seen.** The first cut of `clkgen` (phi1 three inverters behind y; the phi2 NAND stack 2 um) ran,
by `signoff sim signoff/ullage.toml clk` at tt / ss_cold / ff_hot, phi1 fall after phi1e fall
103 ps (tt), and, after moving phi1 behind z (two stages), phi1-to-phi2 non-overlap 92.8 / 129.5 /
68.7 ps and phi1 after phi1e 80.8 / 105.1 / 65.8 ps: above 100 ps at ss_cold.

**Cause.** Both figures are differences of CMOS gate delays, and the whole path scales with the
corner: ss_cold (1.14 V, -40 C) over ff_hot (1.26 V, 85 C) is 1.70 for a plain inverter in the
delay table (Wn 4 um into 40 fF: tphl 46.4 / 27.3 ps), but 1.9-2.0 for the non-overlap, whose NAND
stack starts conducting only when the slow phi1b edge (60 fF) crosses the nMOS threshold, a larger
share of VDD at ss_cold. The 50-100 ps window is a ratio of 2, so the spread has to stay under it
with the window centred.

**Fix.** Sharper phi1 / phi1b edges (drivers nMOS 8 um, pMOS 16 um: table Wn 8 into 60 fF, tf about
21 ps tt) and a wider NAND stack (4.5 um) brought the non-overlap's ss_cold / ff_hot ratio to 1.84;
the delay stage before the phi1 driver (nMOS 1.8 um) and the stack width were then chosen by
simulating a small grid (stage 1.5-2.2 um, stack 3-6 um, phi2 driver 2.5-4 um) at the three corners
for the largest margin. Final, same bench: phi1 after phi1e 69.0 / 89.7 / 56.3 ps, non-overlap
70.5 / 96.7 / 52.5 ps. The margin at the window's edges is 3.3 ps (ss_cold) and 2.5 ps (ff_hot):
real lane loads, wiring or mismatch can push it out; a less corner-dependent non-overlap (for
instance a poly-resistor RC in the feedback) is the next step if it does.
