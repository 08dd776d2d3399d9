about = """Estimator mode, N_LOG2 6: random codes with lane A spread over the full range and lane B over a
narrow one (ratio of magnitudes far above 2: the gain saturates at 1.99994), alternating every 512 samples
with the ranges swapped (ratio below 0.5); exercises the divider's overflow bit and its small quotients."""
n_log2 = 6
samples = 2048
mode = "estimator"

[stimulus]
kind = "random"
seed = 11
a = [0, 1023]
b = [500, 530]
swap_every = 512
