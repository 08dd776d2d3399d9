# Plots

Generated files: `make_plots.py` in this folder makes them from the run folders that
`signoff run signoff/ullage.toml` leaves in `build/signoff/ullage/spec`; rerun it after a sign-off run.
The PNGs here were made from the sign-off run of 2026-12-19 (schematic, no block drawn).

- `cmfb_loop.png`: the CMFB loop gain at the four corners (bench `cmfb`), with the phase margin and
  crossover that `measure.loop` reads from the same data.
- `sfdr240_tt.png`: the held-sample spectrum of both lanes at 238.8 MHz, -1 dBFS, tt (bench `sfdr240`).
