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
 clkp/clkn -> clkgen A (clkp, clkn), clkgen B (clkn, clkp) -> phi1, phi1e and phi1eb (early; phi1eb rising samples), phi2 and complements
 ibias 100 uA -> diode in fe_buffer; every bias mirror copies it
```

## Results

The chain's rows on the lanes' schematic, from the `signoff run signoff/ullage.toml` that `.ci/run`
made on a clean clone of commit 593ced7 (2026-12-20, 8 cores, 87 min in all; spec check 4406 s,
faults 78 s), over the corners of the specification: tt (27 C, 1.2 V / 3.3 V), ss_cold (-40 C,
-5 %), ss_hot (85 C, -5 %), ff_hot (85 C, +5 %). That run's one failed row, `startup_ratings`, was a
time-step check of the ramp bench at tt and ff_hot (0 violations at ss_cold and ss_hot); the bench's
step pacer was mended after it (`signoff sim signoff/ullage.toml ramp`, all four corners: 0 violations,
every run accepted; docs/review.md, C2). The drawn lanes (`th_lanes`, `layout/th_lanes.py`) are DRC and LVS clean and meet
their bandwidth row extracted (`signoff run signoff/lanes.toml` in the same `.ci/run`: SIGNOFF PASS,
2.68-3.54 GHz, worst ss_hot); the chain does not simulate them yet (pending: lanes-layout). A run leaves
every corner's figure in `build/signoff/ullage/spec/table.md`. Plots: `docs/plots/` (the CMFB loop and
the 240 MHz held spectrum from a sign-off run of 2026-12-19; the lanes' layout).

| row | limit | worst (corner) | range over corners | status |
|---|---|---|---|---|
| single-lane SFDR, 30 MHz, -1 dBFS (`sfdr_30m`) | >= 66 dBc, tt | 76.0 dBc (tt) | - | met |
| single-lane SFDR, 240 MHz, -1 dBFS (`sfdr_240m`) | >= 60 dBc | 74.8 dBc (ss_hot) | 74.8-84.2 | met on the schematic lanes; extracted lanes pending |
| tracking bandwidth, held samples (`bandwidth`) | >= 1.0 GHz | 2.76 GHz (ss_hot) | 2.76-3.21 | met on the schematic lanes; extracted lanes pending |
| the drawn lanes' bandwidth, extracted (`lane_bandwidth`, signoff/lanes.toml) | >= 1.0 GHz | 2.68 GHz (ss_hot) | 2.68-3.54 | met, extracted |
| track-mode noise, differential (`noise`) | <= 300 uV rms, tt and hot | 227 uV (ff_hot) | 204-227 | met |
| CMFB phase margin (`cmfb_pm`) | >= 55 deg | 76.8 deg (ff_hot) | 76.8-84.4 | met |
| output common mode, idle and full swing (`out_cm`) | <= 30 mV from 0.6 V | 2.8 mV (ss_hot) | 1.4-2.8 | met |
| power, 3.3 V and 1.2 V (`power`) | <= 90 mW, tt | 39.5 mW (tt) | - | met |
| kickback, DC +/-FS and a full-scale 240 MHz tone (`kickback`) | <= 0.4 mV | 0.202 mV (ff_hot) | 0.173-0.202 | met |
| device ratings, +FS, -FS, +0.5 dB (`ratings`) | 0 | 0 | 0 at every corner | met |
| lane-to-lane offset sigma, 30 mismatch samples (`lane_offset`, stretch) | <= 1.5 mV, tt | 0.55 mV | - | met |
| model against transistors (`model_fit`); interleaved SFDR on the model (`ti_sfdr`, stretch) | <= 2 dB; >= 55 dBc | - | - | not built |

Project rows from the design reviews, same run: the closing lane's top-plate switches open 66.5-133.7
ps before the opening lane's phi1 rises (timed on the switches' gates through vcm + Vth, the sampling
edge being phi1eb's rise); phase non-overlap 62.9-89.6 ps (50-100); switch non-overlap 236-361 ps,
bottom switches open 99-181 ps after the top ones and close 158-301 ps after the hold switches open;
track window >= 1.69 ns; bottom switch <= 20.6 ohm, top switch <= 21.0 ohm at the slow corners (40);
hold residual 1.2e-4 mV (0.1); net DC current into each input pin 0.08-4.4 uA (10). Mismatch at tt:
lane skew within 1.12 ps in all 30 samples (2.36), sigma 0.57 ps (0.8, stretch); output CM within
5.1 mV of 0.6 V in all 30 samples (30); 240 MHz SFDR 77.6-78.8 dBc in 8 samples on a 31-sample record
(60). Printed only (stretch): the buffer's DC deviation 0.14-1.68 mV (1 mV target missed at ss_cold);
the level shifters' source VSD 0.33 V at ss_cold (0.4 V budget missed); M5's drain <= 1.48 V (1.6);
the outputs' lowest level 0.318 V at ff_hot (0.35 V target missed; every rating holds); top plates
>= 0.088 V.

Not built yet (listed in `signoff/pending`): the model (`model_fit`, `ti_sfdr`), the correction logic
and its flow, the datasheet, and the third lane. Every chain row simulates the lanes as drawn: Magic's
extraction of `layout/th_lanes.py`, each device's fingers written as one instance
(`layout/merge_fingers.py`).

## Commands

    make test     # the test command: the measurement code's tests (pytest), then the sign-off runs
    make sim      # the typical chain bench: single-lane SFDR at 30 MHz, tt, with all its figures
    make layout   # th_lanes drawn (build/gds/th_lanes.gds) and extracted (build/extracted/th_lanes_merged.spice)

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
| `layout/` | `th_lanes.py`, the gdstk script that draws the lanes; `merge_fingers.py` writes their extraction with each device's fingers as one instance (the netlist the benches simulate); `plot_layout.py` makes the layout's PNG |
| `benches/` | plain ngspice decks, one a row (`sfdr30`, `sfdr240`, `bw`, `noise`, `cmfb`, `cm`, `power`, `kick`, `soa`, `offset`), the mismatch benches (`cmm`, `sfdr240m`, `skew`), `ramp` (power-up and the unbiased state), `lanebw` (the drawn lanes alone) and block benches (`lane`, `clk`, `buffer`); `fixture.spice` is the chain's shared set-up, `clocks_lanes.spice` the clk and skew benches' |
| `measure/` | raw reader, held samples, SFDR, phase margin, device ratings and margins (tests in `tests/`) |
| `sizing/` | gm/ID and delay tables from ngspice sweeps of the kit (`make tables`) |
| `signoff/` | the configurations (`ullage.toml` the chain, `lanes.toml` the drawn lanes, `crossings.toml`), the locked limits (equal copies of the specification's) and `pending` |
| `tests/` | pytest cases of the measurement code; `cases/` the project's own inputs; `faults/` the planted faults (patches) |
| `docs/` | the review table (`review.md`), design notes (`notes/`), plots (`plots/`); `doc/design_review.rst` holds the second review's cases |
