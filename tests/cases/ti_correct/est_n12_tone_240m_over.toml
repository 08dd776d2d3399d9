about = """Estimator mode, N_LOG2 12: a tone 0.5 dB over full scale near 240 MHz, lane B 2 % high and 3 mV off:
both lanes clip at codes 0 and 1023 for part of each cycle; lane B, scaled down, must land inside 0..1023
and lane A pass unchanged."""
n_log2 = 12
samples = 16384
mode = "estimator"

[stimulus]
kind = "tone"
f_mhz = 240
amplitude_dbfs = 0.5
offset_mv = [0.0, 3.0]
gain = [1.0, 1.02]
window = 4096
