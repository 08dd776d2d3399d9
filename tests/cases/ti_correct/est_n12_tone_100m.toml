about = """Estimator mode, N_LOG2 12: a -6 dBFS tone near 100 MHz, lane B 3 mV off and 2 % low. The window is
one block (4096 pairs), so every block holds whole cycles of the tone in each lane and the estimate is
exact but for quantisation: the interleaving spurs must fall to the floor that lane B's rounding leaves."""
n_log2 = 12
samples = 16384
mode = "estimator"

[stimulus]
kind = "tone"
f_mhz = 100
amplitude_dbfs = -6
offset_mv = [0.4, 3.4]
gain = [1.0, 0.98]
window = 4096
