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

## Sign-off run: ss_hot above the window

**Seen.** The sign-off run gave the non-overlap 52.5 ps at ff_hot and 100.86 ps at ss_hot (window
50-100 ps). In this cell's copy the four corners ran, by `signoff sim signoff/ullage.toml clk
--corner <corner>`: 70.5 (tt) / 96.7 (ss_cold) / 100.9 (ss_hot) / 52.5 ps (ff_hot); phi1 after phi1e
69.0 / 89.7 / 94.2 / 56.3 ps.

**Cause.** The non-overlap was made of gates alone: phi1b (driver) -> NAND(ck, phi1b) -> phi2 driver,
two full gate delays behind phi1's 50 % point. A gate delay spreads about 1.9 x from ff_hot to
ss_hot, and the window allows 2 x, so no sizing of that chain leaves margin at both ends. A poly
RC between the NAND and the phi2 driver (tried, rppd 0.5 x 4 um) did not help: the RC itself held
at 23-24 ps over the corners, but the driver's delay behind its slow input grew from 49 ps (ff_hot)
to 86 ps (ss_hot), and the window moved to 84-143 ps (1.7 x).

**Fix.** phi2 is now NOR(ckb, c1d) and phi2b its mirror NAND(ck, a1d), where c1 and a1 are the
inputs of the phi1b and phi1 drivers and c1d, a1d the same nodes through an rppd resistor
(w 0.5 um, l 4.6 um, 2.48 kOhm typ) into the NOR / NAND gate capacitance. The non-overlap is then
RC + (NOR delay - phi1 driver delay): the two gate delays scale alike and mostly cancel, and the RC
(c1 -> c1d 32-35 ps at all four corners with l 4 um) moves little, so the spread fell to 1.48 x.
The NOR pull-up stack is 12 um (table Wn 3, doubled for the series pair); the mirror's nMOS stack
3 um puts phi2b's fall on phi2's rise. The RCs load a1 and c1, so XMa1p went 3.6 -> 4 um (phi1
after phi1e stays 54.6-93.8 ps) and XMc1n 2.25 -> 2.6 um (phi1b back on phi1). phi2 now falls one
stage after ckb at ck falling instead of two, which lengthens the track window by 16 ps (ff_hot) to 32 ps (ss_hot).
The resistor length was set from runs at 4, 4.5, 4.6, 5, 6 and 8 um (4 um: 54-78 ps, 5 um: 64-94 ps
with the earlier XMa1p / XMc1n). The interlock now senses c1, one stage before phi1b, so phi1b's
own driver and load are no longer inside it; phi1b and phi1 stay within 3.4 ps of each other here.

**New figures** (`signoff sim signoff/ullage.toml clk --corner tt`, then `ss_cold`, `ss_hot`,
`ff_hot`, each with `--out build/clk_<corner>`; lane B equal to lane A within 0.01 ps):

| figure              | tt     | ss_cold | ss_hot | ff_hot |
|---------------------|--------|---------|--------|--------|
| nonoverlap_ps       | 72.07  | 88.46   | 86.65  | 59.64  |
| phi1_after_phi1e_ps | 67.90  | 89.70   | 93.77  | 54.63  |
| track_ns            | 1.800  | 1.729   | 1.719  | 1.844  |
| a_to_b_ps, b_to_a_ps| 199.87 | 271.31  | 281.42 | 155.56 |
| phi2b_skew_ps       | -0.24  | -1.01   | 2.27   | 1.24   |
| phi1b_skew_ps       | 0.22   | 2.60    | 3.31   | -1.92  |
| phi1_after_phi2_ps  | 218.5  | 295.4   | 305.3  | 167.1  |
| phi1e_after_phi2_ps | 110.9  | 145.7   | 152.9  | 84.8   |
| phi1e_fall_ps       | 24.27  | 29.92   | 33.49  | 20.80  |
| t_sample_ps         | 64.18  | 83.32   | 88.23  | 49.63  |
| idd_uA              | 462.8  | 431.6   | 432.8  | 504.4  |

The non-overlap margin is 9.6 ps at ff_hot and 11.5 ps at ss_cold. phi1 after phi1e keeps 4.6 ps
(ff_hot) and 6.2 ps (ss_hot) to its window; t_sample moved by under 0.7 ps and phi1e_fall by
under 0.25 ps (the wider XMc1n loads y). The 60 / 30 fF loads are still assumptions: rerun the bench with the lane's real loads.
