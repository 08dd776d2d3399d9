about = """Register mode, N_LOG2 6: a -1 dBFS tone near 100 MHz with lane A 0.4 mV off and lane B 3.4 mV off and
2 % high; the registers hold the inverse of what was planted (LSB 0.578 mV: off_a = round(0.692 x 16) = 11,
off_b = round(5.881 x 16) = 94, gain_b = round(16384 / 1.02) = 16063), so both lanes are moved to mid-scale
and unity gain. The estimator runs behind the registers (its read-back is checked too)."""
n_log2 = 6
samples = 4096
mode = "registers"

[registers]
off_a = 11
off_b = 94
gain_a = 16384
gain_b = 16063

[stimulus]
kind = "tone"
f_mhz = 100
amplitude_dbfs = -1
offset_mv = [0.4, 3.4]
gain = [1.0, 1.02]
window = 2048
