about = """Estimator mode, N_LOG2 6 (64-sample blocks): a -1 dBFS tone near 240 MHz, lane B 3 mV off and
2 % high. Each lane sees the tone aliased to about 10 MHz, so a 64-sample block holds some 2.6 cycles
and its mean and magnitude swing from block to block: the words change every block (many commits, large
steps), which is what this case checks bit for bit; the spurs it prints show why short blocks don't serve
a tone near a lane's Nyquist rate."""
n_log2 = 6
samples = 4096
mode = "estimator"

[stimulus]
kind = "tone"
f_mhz = 240
amplitude_dbfs = -1
offset_mv = [0.4, 3.4]
gain = [1.0, 1.02]
window = 2048
