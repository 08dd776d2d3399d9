# ullage-track

A two-lane, 500 MS/s ping-pong track-and-hold for the 10-bit interleaved SAR converter of a
data-acquisition chip, on IHP SG13G2 (3.3 V and 1.2 V, -40 to 85 C). A drain-bootstrapped
source-follower buffer drives two bootstrapped bottom-plate sampler lanes; a two-stage Miller op-amp
holds the buffer's output common mode at 0.6 V; one clock generator a lane makes its phases (lane A
samples on clkp rising, lane B on clkn rising, 250 MHz each). The buffer carries the technique of
*A 3-GS/s RF Track-and-Hold Amplifier Utilizing Body-Biasing With >55-dBFS SNR and >67-dBc SFDR Up To
3 GHz in 22-nm CMOS SOI* (section III) from body-biased SOI to bulk: the follower's drain is
bootstrapped by two levels of cascoded followers fed through level shifters.

```
           2 x 50 ohm                fe_buffer (one half shown)                     th_lanes
 inp ──┬──/\/\──┬── vcm (centre tap, 6 pF)                              ┌─ lane A (phia*): per side
       │        │    vdd33 ─ R_VDD 60 ohm                               │   bootstrap_sw ─ bp ─┬─ Cs 0.5 pF ─ topa_p
 inn ──┘        │      M6  hv cascode   <── g6 ┐                        │   boost_sw top ─ vcm │
                │      M5  drain bootstrap <── g5 ├ level_shift: I x R  │   boost_sw hold bp ─ vcm
                │      M4  follower     <── g4 ┘  string from the pin   │
                │      out ──────────────────────────── outp/outn ──────┤
                │      M3a mirror sink 5 mA                             └─ lane B (phib*): the same
                └── cmfb: 2 x 50 k || 0.3 pF sense -> two-stage Miller amp -> ctl
                      ctl -> nMOS transconductor -> hv pMOS mirror -> level-shifter currents
 clkp/clkn -> clkgen A (clkp, clkn), clkgen B (clkn, clkp) -> phi1, phi1e (early), phi2 and complements
 ibias 100 uA -> diode in fe_buffer; every bias mirror copies it
```

## Results

Schematic level (no block is drawn yet), from `signoff run signoff/ullage.toml` at the commit that
carries this table, over the corners of the specification: tt (27 C, 1.2 V / 3.3 V), ss_cold
(-40 C, -5 %), ss_hot (85 C, -5 %), ff_hot (85 C, +5 %). Worst corner shown; `spec/table.md`, which
the run leaves, has every corner.

RESULTS_TABLE

Not built yet (listed in `signoff/pending`): the lanes' layout with DRC, LVS and extraction (the
SFDR-240 and bandwidth rows are "extracted lanes"), the model (`model_fit`, `ti_sfdr`), the
mismatch sample runs of the lane offset as a locked stretch row, the correction logic and its flow,
the datasheet, and the third lane.

## Commands

    make test     # the test command: the measurement code's tests (pytest), then the sign-off run
    make sim      # the typical chain bench: single-lane SFDR at 30 MHz, tt, with all its figures

`make test` needs `signoff`, the sign-off command of this machine: it is a tool the project needs,
not part of it. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`, which the test command
prints first. `.ci/run` installs the Python packages (`requirements.txt`) and runs `make test`.
It also needs ngspice and the IHP SG13G2 kit under `$PDK_ROOT`.

## Files

| folder | what |
|---|---|
| `cells/` | the blocks, hand-written SPICE, one a file: `fe_buffer` (with `level_shift`), `cmfb`, `th_lanes` (with `sampler_lane`, `bootstrap_sw`, `boost_sw`), `clkgen`, and `ullage_top` (wiring) |
| `benches/` | plain ngspice decks, one a row (`sfdr30`, `sfdr240`, `bw`, `noise`, `cmfb`, `cm`, `power`, `kick`, `soa`, `offset`) and block benches (`lane`, `clk`, `buffer`); `fixture.spice` is the chain's shared set-up |
| `measure/` | raw reader, held samples, SFDR, phase margin, device ratings (tests in `tests/`) |
| `sizing/` | gm/ID and delay tables from ngspice sweeps of the kit (`make tables`) |
| `signoff/` | the configuration, the locked limits (an equal copy of the specification's) and `pending` |
| `docs/` | the review table (`review.md`), design notes (`notes/`); `doc/design_review.rst` holds the second review's cases |
