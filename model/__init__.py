"""ullage-track's behavioural model: each lane's held sample from block runs at the same corner.

    u      the pin differential (a tone)
    y      the buffer's output:        y = B[u]        model/describing.py (1), the buffer run's coefficients
    w      each lane's tracked value:  Cs dw/dt = (e - w) / (R_bot(w) + R_top)     model/track.py (2)
    h_k    the held sample:            h_k = L[w](t_k) + n_k                       model/chain.py
    t_k    the sampling instant: the lane's clock edge plus its delay (both clkgens, the lanes' run)
    n_k    kT/C, the buffer's noise, jitter                                        model/noise.py
    codes  ideal 10-bit SAR, then ti_correct's arithmetic                          model/correct.py
    ti     the two lanes interleaved, before and after correction                  model/interleave.py

model/blocks.py runs the blocks (model/decks/*.sp) and reads their parameters; model/bench.py is the
`model` bench of signoff/ullage.toml.
"""
