# CI over its 60 minutes once the model, the logic and the flow came in

Cause. The sign-off run of 02da9da (`.ci/run`, clean clone, 2026-12-20) took 68.7 min: its chain spec
check's runs summed some 27,000 CPU-s on 8 cores (the model 7311 s, of which four corner runs of about
21 min each; kick 4280; sfdr240 2920; sfdr240m 2720; the flow 1202 s on two cores), and signoff starts a
configuration's runs in the order of its rows, locked rows first (seen with dummy command benches in a
scratch configuration), so the model's corner runs and the flow, the two longest single runs, began
some 36 min in and made the tail. Before this issue the run took 54.7 min (2bb3f5f).

Tried and taken back (72da05f): KLU in the transient decks, after the offset deck at tt ran 64 against
79 CPU-s alone with its figures within 0.01 uV; and the model's corner run starting its chain
transient beside its block runs (two ngspice at once). Under CI's full load the chain transients ran
slower with KLU (kick at tt 1229 against 1142 s, sfdr240 775 against 732 s, cm 487 against 364 s), and
the second ngspice of each model corner ran on cores already full; that run was stopped at 48 min.

Done that holds: the lanes' planted fault caught by the nominal skew row (faults 604 -> 127 s), the skew
rows taken from the model's mismatch samples (22 CPU-min of skew samples gone), the model's block runs
shortened (lanes at three DC levels, 21 and 31 tone samples).

Not done, because each would ease a gate: fewer kick samples (its DC samples still drift, 0.301 to
0.306 mV from the 4th to the 8th at ff_hot, 2bb3f5f's run), fewer sfdr240m samples.

Next (measured, outside CI, 2026-12-20): the flow at 55 % utilisation on four threads, 618 s wall,
detailed routing 370 s, every flow row still met; the lanes run's separate op is only some 4 s of a
mismatch sample's 75-79 s.
