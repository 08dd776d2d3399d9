about = """Register mode, N_LOG2 12: runs of the rail codes and their neighbours (0, 1, 2, 511, 512, 1021,
1022, 1023) on both lanes, lane A with gain 1.9 and offset +100 codes, lane B with gain 0.3 and offset
-300 codes: lane A saturates at both rails (never wraps), lane B is squeezed toward its centre."""
n_log2 = 12
samples = 8192
mode = "registers"

[registers]
off_a = 1600
off_b = -4800
gain_a = 31130
gain_b = 4915

[stimulus]
kind = "levels"
a = [[0, 37], [1, 11], [2, 5], [511, 17], [512, 23], [1021, 7], [1022, 13], [1023, 41]]
b = [[1023, 29], [1022, 3], [512, 19], [0, 31], [1, 7], [1021, 11], [511, 2]]
