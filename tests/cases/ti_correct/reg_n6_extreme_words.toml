about = """Register mode, N_LOG2 6: the words at their ports' ends (off_a = -8192 i.e. -512.0 codes,
off_b = +8191 i.e. +511.9375, gain_a = 32767 i.e. 1.99994, gain_b = 0) on uniform random codes: the
largest and smallest values the product and its add can take, which must clamp and never wrap."""
n_log2 = 6
samples = 2048
mode = "registers"

[registers]
off_a = -8192
off_b = 8191
gain_a = 32767
gain_b = 0

[stimulus]
kind = "random"
seed = 7
a = [0, 1023]
b = [0, 1023]
