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
                │      M5  drain bootstrap <── g5 ├ level_shift: I x R  │   boost_sw hold bp ─ vbh (0.6 V from 1.2 V)
                │      M4  follower     <── g4 ┘  string from the pin   │
                │      out ──────────────────────────── outp/outn ──────┤
                │      M3a mirror sink 5 mA                             └─ lane B (phib*): the same
                └── cmfb: 2 x 50 k || 0.3 pF sense -> two-stage Miller amp -> ctl
                      ctl -> nMOS transconductor -> hv pMOS mirror -> level-shifter currents
 clkp/clkn -> clkgen A (clkp, clkn), clkgen B (clkn, clkp) -> phi1, phi1e (early), phi2 and complements
 ibias 100 uA -> diode in fe_buffer; every bias mirror copies it
```

## Results

Schematic level (no block is drawn yet), from the `signoff run signoff/ullage.toml` that `.ci/run`
made on a clean clone of commit 223a725 (2026-12-19, 8 cores: spec check 1031 s, planted fault
416 s; verdict SIGNOFF OPEN, every open item on the pending list), over the corners of the
specification: tt (27 C, 1.2 V / 3.3 V), ss_cold (-40 C, -5 %), ss_hot (85 C, -5 %), ff_hot (85 C,
+5 %). A run leaves every corner's figure in `build/signoff/ullage/spec/table.md`. Plots:
`docs/plots/` (made by `docs/plots/make_plots.py` from an earlier sign-off run of the same day).

| row | limit | worst (corner) | range over corners | status |
|---|---|---|---|---|
| single-lane SFDR, 30 MHz, -1 dBFS (`sfdr_30m`) | >= 66 dBc, tt | 71.5 dBc (tt) | - | met |
| single-lane SFDR, 240 MHz, -1 dBFS (`sfdr_240m`) | >= 60 dBc | 70.7 dBc (ss_hot) | 70.7-74.4 | met on the schematic; extracted lanes pending |
| tracking bandwidth, held samples (`bandwidth`) | >= 1.0 GHz | 2.71 GHz (ss_hot) | 2.71-3.15 | met on the schematic; extracted lanes pending |
| track-mode noise, differential (`noise`) | <= 300 uV rms, tt and hot | 227 uV (ff_hot) | 204-227 | met |
| CMFB phase margin (`cmfb_pm`) | >= 55 deg | 76.9 deg (ff_hot) | 76.9-84.5 | met |
| output common mode, idle and full swing (`out_cm`) | <= 30 mV from 0.6 V | 2.8 mV (ss_hot) | 1.4-2.8 | met |
| power, 3.3 V and 1.2 V (`power`) | <= 90 mW, tt | 39.4 mW (tt) | - | met |
| kickback, DC +/-FS and a full-scale 240 MHz tone (`kickback`) | <= 0.4 mV | 0.184 mV (ss_hot) | 0.170-0.184 | met |
| device ratings, +FS, -FS, +0.5 dB (`ratings`) | 0 | 0 | 0 at every corner | met |
| lane-to-lane offset sigma, 30 mismatch samples (`lane_offset`, stretch) | <= 1.5 mV, tt | 0.45 mV | - | met |
| model against transistors (`model_fit`); interleaved SFDR on the model (`ti_sfdr`, stretch) | <= 2 dB; >= 55 dBc | - | - | not built |

Project rows from the design reviews, same run: the closing lane's phi1e falls 156-281 ps before the
opening lane's phi1 rises; non-overlap 59.6-88.5 ps (50-100); track window >= 1.72 ns; bottom switch
<= 20.6 ohm, top switch <= 21.0 ohm at the slow corners (40); hold residual 1.2e-4 mV (0.1); net DC
current into each input pin with the clock running 0.005-4.3 uA (10). Printed only: the buffer's DC
deviation from a straight line, 0.14-1.68 mV (worst at ss_cold).

Not built yet (listed in `signoff/pending`): the lanes' layout with DRC, LVS and extraction (the
SFDR-240 and bandwidth rows are "extracted lanes"), the model (`model_fit`, `ti_sfdr`), the
mismatch sample runs of the lane offset as a locked stretch row, the correction logic and its flow,
the datasheet, and the third lane.

## Commands

    make test     # the test command: the measurement code's tests (pytest), then the sign-off runs
    make sim      # the typical chain bench: single-lane SFDR at 30 MHz, tt, with all its figures
    make layout   # th_lanes drawn: build/gds/th_lanes.gds (gdstk and the kit's KLayout PCells)

`make test` needs `signoff`, the sign-off command of this machine: it is a tool the project needs,
not part of it. It draws the lanes, runs `signoff run signoff/lanes.toml` (the drawn lanes: DRC, LVS,
extraction and their bandwidth row), then `signoff run signoff/ullage.toml` (every chain row). The
last line of each is its verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which the test command prints first.
Each make target installs the pinned Python packages (`requirements.txt`) first; `.ci/run` installs
what else it needs and runs `make test`. It also needs ngspice, KLayout, Magic and netgen, and the
IHP SG13G2 kit under `$PDK_ROOT`. The crossings outside the locked corners are a configuration of
their own, for `signoff sim` only: `signoff sim signoff/crossings.toml BENCH --corner ff_cold_hi`.

## Files

| folder | what |
|---|---|
| `cells/` | the blocks, hand-written SPICE, one a file: `fe_buffer` (with `level_shift`), `cmfb`, `th_lanes` (with `sampler_lane`, `bootstrap_sw`, `boost_sw`), `clkgen`, and `ullage_top` (wiring; `ullage_chain` is its part below the clock generators) |
| `layout/` | `th_lanes.py`, the gdstk script that draws the lanes; `plot_layout.py` makes the layout's PNG |
| `benches/` | plain ngspice decks, one a row (`sfdr30`, `sfdr240`, `bw`, `noise`, `cmfb`, `cm`, `power`, `kick`, `soa`, `offset`), the mismatch benches (`cmm`, `sfdr240m`, `skew`), `ramp` (power-up and the unbiased state), `lanebw` (the drawn lanes alone) and block benches (`lane`, `clk`, `buffer`); `fixture.spice` is the chain's shared set-up |
| `measure/` | raw reader, held samples, SFDR, phase margin, device ratings and margins (tests in `tests/`) |
| `sizing/` | gm/ID and delay tables from ngspice sweeps of the kit (`make tables`) |
| `signoff/` | the configurations (`ullage.toml` the chain, `lanes.toml` the drawn lanes, `crossings.toml`), the locked limits (equal copies of the specification's) and `pending` |
| `tests/` | pytest cases of the measurement code; `cases/` the project's own inputs; `faults/` the planted faults (patches) |
| `docs/` | the review table (`review.md`), design notes (`notes/`), plots (`plots/`); `doc/design_review.rst` holds the second review's cases |
