# ti_correct at 250 MHz on SG13G2: what missed, and what closed it

`ti_correct` (rtl/ti_correct.sv) corrects the two lanes' codes in fixed point; the `flow` bench places
and routes it with OpenROAD-flow-scripts (flow/). The figures below are from trial runs of the flow
(scratch folders, slow and fast corners, 2 threads, 2026-12-20), and from the flow bench's own run,
`signoff sim signoff/ullage.toml flow` of the same day.

| cut | cause of the miss | fix |
|---|---|---|
| one stage: a 15 x 15 multiply and its add into a flop | -2.8 ns at the slow corner (1.08 V, 125 C) after the clock tree with the stock synthesis; -1.0 ns with SWAP_ARITH_OPERATORS | the multiply spread over three stages as shift-and-add of three gain bits at a time; no stage holds more than one 31-bit add or a three-operand add (latency 3 -> 5 cycles) |
| the first three-stage RTL, stock flow | global routing stopped with GRT-0116 (congestion) in its second, incremental pass, at 13 % routing usage (OpenROAD issue 10254 reports the same); with that pass skipped the run completed at -2.9 ns, 197 endpoints failing | SKIP_INCREMENTAL_REPAIR = 1: timing is repaired once, after the tree (flow/post_cts.tcl) |
| the repair after the tree | chains of 30 and more sg13g2_buf_1 in series on failing paths, some 4 ns (xb -> sum_b) | repair_timing with -skip_buffering in post_cts.tcl |
| five stages, stock synthesis | -0.87 ns (and -0.02 ns on an earlier version with the same settings: the stock result moves from run to run); the adders were left as ripple chains | SWAP_ARITH_OPERATORS = 1 (with OPENROAD_HIERARCHICAL = 1, which it needs): +0.03 ns after the tree |
| five stages, routed | - | setup +0.139 ns (slow) / +1.816 ns (fast), hold +0.079 / +0.054 ns, 0 DRC, 0 antenna, 129855 um2 of cells (8353 cells), 15.1 min on 2 cores, detailed routing 636 s of it (the flow bench, 2026-12-20) |

The estimator's block was 2^10 samples a lane at first; the model's runs (a -1 dBFS tone, lane B
+3 mV and +2 %) gave a corrected SFDR at 240 MHz of 53.5 dBc with 2^12, 65.8 with 2^14 and 77.3 with
2^16: a block's mean and magnitude carry the tone's unfinished periods, worst for a tone that aliases
near DC in a lane. N_LOG2 is synthesised at 16 (262 us a block). Offsets carry 4 fraction bits: with 2,
the two lanes' means rounded apart put the fs/2 bin at -65 dBc and capped the corrected SFDR at 67.7 dBc.

Open: the outputs are rounded back to 10 bits. That leaves lane B's requantisation as spurs near
-77 dBc (77.7 against 82.4 dBc for an ideal 10-bit pair on the same coherent tone) and hides any lane
gain error under some 0.1 %: at full scale it moves no code (a debug run of the model's interleaving
at tt, lanes' held gains -0.85729 and -0.85806, estimator word 16369: every one of lane B's 14336 output
codes equalled its input code). Two fraction bits on `out_a` and `out_b`
would remove both; the SAR's interface would take 12 bits.

`make lvs` of the flow is left out: as installed it judges nothing (the platform names no LVS deck,
and the target prints that and exits 0).
