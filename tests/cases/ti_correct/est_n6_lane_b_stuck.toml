about = """Estimator mode, N_LOG2 6: lane A carries a -3 dBFS tone, lane B is stuck at code 300 (a dead lane):
from its second block on lane B's magnitude sum is 0, so the gain holds the first block's word while the
offsets follow; lane B's output sits at lane A's mean."""
n_log2 = 6
samples = 2048
mode = "estimator"

[stimulus]
kind = "tone"
f_mhz = 30
amplitude_dbfs = -3
window = 2048
stuck_b = 300
