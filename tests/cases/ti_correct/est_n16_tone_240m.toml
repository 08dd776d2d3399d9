about = """Estimator mode at the synthesised default, N_LOG2 16 (65536-sample blocks, the widths the flow
builds): a -1 dBFS tone near 240 MHz, lane B 3 mV off and 2 % high, three blocks. The tone is coherent
over its 3000-pair window, not over a block, but a block holds some 2600 cycles of each lane's 10 MHz
alias, so the words land close to the planted mismatch and the interleaving spurs fall near the floor."""
n_log2 = 16
samples = 196608
mode = "estimator"

[stimulus]
kind = "tone"
f_mhz = 240
amplitude_dbfs = -1
offset_mv = [0.4, 3.4]
gain = [1.0, 1.02]
window = 3000
