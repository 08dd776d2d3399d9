about = """Estimator mode, N_LOG2 6: a small tone (-20 dBFS) near 30 MHz, lane B 3 mV off and 2 % high: small
magnitude sums in the divider, offsets that are large against the signal."""
n_log2 = 6
samples = 4096
mode = "estimator"

[stimulus]
kind = "tone"
f_mhz = 30
amplitude_dbfs = -20
offset_mv = [-1.0, 2.0]
gain = [1.0, 1.02]
window = 2048
