about = """Estimator mode, N_LOG2 6: rail codes and full-scale steps. Lane A steps 0 -> 1023 -> 0 in runs
that end mid-block, lane B the opposite way; then both lanes sit at a rail for several whole blocks
(magnitude sums of 0 about a rail's mean: the gain must hold its last value, not divide by 0)."""
n_log2 = 6
samples = 4096
mode = "estimator"

[stimulus]
kind = "levels"
a = [[0, 100], [1023, 100], [0, 100], [1023, 300], [0, 300], [1023, 124]]
b = [[1023, 100], [0, 100], [1023, 100], [0, 300], [1023, 300], [0, 124]]
