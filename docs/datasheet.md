# ullage-track datasheet

Two-lane, 500 MS/s ping-pong track-and-hold for a 10-bit interleaved SAR converter, IHP SG13G2,
3.3 V and 1.2 V, -40 to 85 C.

Status: product IP before release. Every figure below names the run that made it. The table and the
curves come from the sign-off run of 02da9da, 2026-12-20 (`.ci/run` on a clean clone, 8 cores, exit 0),
in which every binding row is met at every corner, with th_lanes simulated as drawn and extracted, but
`model_fit` at ss_cold (pending, "Model" below). The verdict is SIGNOFF OPEN, not PASS. The drawn lanes
pass their own sign-off (`signoff run signoff/lanes.toml`, same `.ci/run`: SIGNOFF PASS, DRC and LVS
clean). fe_buffer, cmfb and clkgen are not drawn: their figures are from their schematics. Runs made for
this datasheet alone (the SFDR sweep, the output common mode at other input common modes) are `signoff
sim` runs of commit 8b15c5a, 2026-12-20, whose cells, layout script and extraction are those of 02da9da.
A later commit, 72da05f, changed the benches' solver (KLU) and the model bench's scheduling; its run
was slower and the change is taken back, so the benches stand as the run of 02da9da checked them.

## What it is

A differential input from two 50 ohm sources is terminated on chip (2 x 50 ohm to `vcm`) and buffered
by a pseudo-differential source follower that drives two bottom-plate sampling lanes in turn. Lane A
samples on each rising edge of `clkp`, lane B on each rising edge of `clkn`: 250 MS/s a lane, 500 MS/s
together. Each lane holds its sample as a top-plate difference on two 0.5 pF MIM capacitors, which
stand for the SAR converter's capacitor DAC; the SAR reads a lane while the other one tracks.

The buffer carries the technique of *A 3-GS/s RF Track-and-Hold Amplifier Utilizing Body-Biasing With
>55-dBFS SNR and >67-dBc SFDR Up To 3 GHz in 22-nm CMOS SOI* (section III) from body-biased SOI to bulk:
the follower's drain is bootstrapped by two levels of cascoded followers whose gates are fed from the
input through level shifters, so the follower's VDS does not move with the signal. Everything else is
plain: bootstrapped and clock-boosted nMOS switches, a two-stage Miller op-amp for the output common
mode, one non-overlapping clock generator a lane. The move to bulk has four costs, stated below with
their figures.

Beside the analog chain, the IP holds the two lanes' digital offset and gain correction, `ti_correct`
(synthesisable SystemVerilog, `rtl/ti_correct.sv`), which takes the SAR's two 10-bit codes a 250 MHz
cycle ("Correction logic" below), and a behavioural model of the chain (`model/`, "Model" below). Not in
the IP: the SAR converter, the reference for `vcm` (the input's own common mode is the reference) and
the bias current source.

## Block diagram

```
           2 x 50 ohm                fe_buffer (one half shown)                     th_lanes (drawn)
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

The top cell is `ullage_top` (`cells/ullage_top.spice`): fe_buffer, cmfb, th_lanes and two clkgen.
The held sample of a lane is its top-plate difference, -(V(inp) - V(inn)) x gain at the sampling
instant (inverting). It is valid from 0.3 ns after the lane's hold switches close (row `hold_steady`)
to 100 ps before its phi2 falls. The hold switches close only after the bottom-plate switches have
opened, and until they settle the top-plate difference still moves. With rows `bottom_after_sample`
and `switch_nonoverlap` (the table below, sign-off run of 02da9da), that puts the start of the valid
window at roughly 0.6-0.8 ns after the sampling instant, so a SAR timed from the sampling edge would
decide its first bits on a wrong value.

## Pins

The ports of `ullage_top`, with the levels that the benches drive and the architecture's port table
("Blocks and ports") names.

| pin | direction | level |
|---|---|---|
| `inp`, `inn` | analog in | 0.8 Vppd full scale (0.2 V peak a pin) around 0.6 V common mode, from a 50 ohm source a side; on-chip 100 ohm termination (2 x 50 ohm rppd) to `vcm`; net DC current into each pin 0.1-4.3 uA (row `pin_current`) |
| `clkp`, `clkn` | clock in | 0 / 1.2 V complementary, 250 MHz, 20 ps edges; lane A samples on `clkp` rising, lane B on `clkn` rising |
| `ibias` | bias in | 100 uA into a diode-connected nMOS (4 um / 0.5 um) to `vss`; the benches feed it from `vdd12` |
| `topa_p`, `topa_n`, `topb_p`, `topb_n` | analog out | the lanes' top plates, the SAR DAC nodes: 0.5 pF cap_cmim each (plus some 85 fF of drawn top plate); at `vcm` in track; held difference as above; lowest level 0.28 V (ss_cold, row `top_plates_low`) |
| `vcm` | analog, reference | the termination's centre tap, 6 pF MIM to `vss`; follows the input common mode; a weak 1.2 V divider (2 x 160 kohm rhigh) holds it only with no DC path from the source |
| `vdd33` | supply | 3.3 V +/-5 %: the buffer's follower stacks and level shifters |
| `vdd12` | supply | 1.2 V +/-5 %: clock generators, bootstraps and boosters, CMFB, `vbh`, the `vcm` divider |
| `vss` | ground | substrate; every switch's bulk |

## Operating conditions

| condition | value |
|---|---|
| supplies | `vdd33` 3.3 V +/-5 % (3.135-3.465 V), `vdd12` 1.2 V +/-5 % (1.14-1.26 V) |
| temperature | -40 to 85 C |
| corners of the sign-off | tt (27 C, 1.2 / 3.3 V); ss_cold (-40 C, -5 %); ss_hot (85 C, -5 %); ff_hot (85 C, +5 %); slow corners with the kit's worst-case resistors, capacitors and HBT, the fast one best-case |
| clocks | `clkp` / `clkn`: 250 MHz, complementary, 0 / 1.2 V, 20 ps edges |
| bias | `ibias` 100 uA |
| power-up | `vdd33` and `vdd12` each ramp over 1 us or more, in either order, with the clock stopped. `ibias` arrives after both supplies, and the clock starts 3 us or more after `ibias` (row `startup_ratings`, whose bench ramps each supply over 1 us and starts the clock 3 us after `ibias`). Not rated: `ibias` before `vdd33`, supply ramps as fast as 20 ns, and `ibias` removed while the supplies are up. Each of these takes M5's drain or M6's VDS past its rating. |
| input | DC-coupled from 50 ohm sources, common mode 0.6 V, 0.8 Vppd full scale; SFDR rows at -1 dBFS |

**The input must be DC-coupled, with its common mode at 0.6 V.** `vcm` is the termination's centre tap,
so the sources set it, and the CMFB holds the buffer's output common mode at `vcm`: the output common
mode follows the input's. With an AC-coupled source `vcm` would come from the 1.2 V divider alone,
move some 30 mV with the 1.2 V supply (+/-5 % of 0.6 V), which by itself uses the whole `out_cm` row of
30 mV, and carry the pins' residual current. That mode is not supported until `vcm` has a reference of
its own (the design review, "Review of the plan for extraction, model and logic", D5; the architecture,
"What bulk changes", item 4).

### Output common mode against the input common mode

The `cm` bench's transient (whole chain, lanes extracted, clock running; output common mode averaged
idle over 52-100 ns and with a full-scale 240 MHz tone over 150-250 ns), with both 50 ohm sources' DC
moved to 0.55 V and to 0.65 V, at tt and at ss_hot, the `out_cm` row's worst corner. The deck's input
common mode is fixed at 0.6 V, so these runs use a copy of it with the sources' DC as a parameter
(`vicm`), run through a development configuration that includes `signoff/ullage.toml`:
`signoff sim <dev config> cm_vicm --corner tt|ss_hot --at vicm=0.55,0.65`, on 8b15c5a, 2026-12-20
(17.2 CPU-min for the two tt runs, 16.5 for the two at ss_hot). The 0.6 V column is the `cm` bench of the
sign-off run of 2bb3f5f, 2026-12-20.

| input CM | 0.55 V | 0.60 V | 0.65 V |
|---|---|---|---|
| tt: output CM, idle / with the tone (mV) | 547.5 / 548.5 | 597.3 / 598.3 | 647.1 / 648.1 |
| tt: `vcm` with the tone (mV) | 550.0 | - | 649.7 |
| tt: largest distance from the input CM (mV) | 2.5 | 2.7 | 2.9 |
| tt: net DC current into each pin (uA) | 0.04 | 3.3 | 6.5 |
| ss_hot: output CM, idle / with the tone (mV) | 546.2 / 547.7 | 596.0 / 597.4 | 645.7 / 647.1 |
| ss_hot: `vcm` with the tone (mV) | 550.2 | - | 649.8 |
| ss_hot: largest distance from the input CM (mV) | 3.8 | 4.0 | 4.3 |
| ss_hot: net DC current into each pin (uA) | -3.3 | -0.1 | 3.1 |

The output common mode follows the input's, 2.5-4.3 mV below it. So the `out_cm` row (within 30 mV
of 0.6 V) holds for an input common mode within some 25 mV of 0.6 V (reading the follow as linear
between these points): at 0.55 V or 0.65 V the output sits some 50 mV from 0.6 V, by design, and a
SAR that needs its input at 0.6 V needs the source's common mode there.

## Sign-off table

Every row at every corner, with its limit and its margin, generated from the sign-off run.

<!-- BEGIN generated table: docs/make_datasheet.py; do not edit by hand -->

*Generated by `docs/make_datasheet.py` from the sign-off run of 02da9da, 2026-12-20:
`build/signoff/ullage/spec/values.csv` and `build/signoff/lanes/spec/values.csv`, with the limits of
signoff/ullage.limits.toml, signoff/lanes.limits.toml and signoff/ullage.toml. Made again by `make
datasheet`; edits between the markers are overwritten.*

Margin is the distance to the limit in the row's unit, positive where the row is met. "not run" is a row
or corner that this run does not hold. The netlist column says what the row's bench simulated, read from
its run folder: *lanes extracted* is th_lanes as drawn (Magic's C extraction of `layout/th_lanes.py`,
each device's fingers as one instance; the run's netlists/th_lanes.spice: "th_lanes, extracted by the
project", from `build/extracted/th_lanes_merged.spice`), with the blocks named after it from their
schematics (fe_buffer, cmfb and clkgen are not drawn; signoff words such statuses "met on the
schematic"); *lumped lane load* is a bench with no lanes in it.

**The specification's rows** (signoff/ullage.limits.toml, locked)

| row | corner | figure | limit | margin | status | netlist |
|---|---|---|---|---|---|---|
| `sfdr_30m`: single-lane SFDR, 30 MHz, -1 dBFS | tt | 75.77 dBc | >= 66 dBc | 9.77 | met | lanes extracted; buffer, CMFB, clkgen schematic |
| `sfdr_240m`: single-lane SFDR, 240 MHz, -1 dBFS, extracted lanes | tt | 80.61 dBc | >= 60 dBc | 20.61 | met | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 82.46 dBc |  | 22.46 | met |  |
|  | ss_hot | 77.32 dBc |  | 17.32 | met |  |
|  | ff_hot | 75.79 dBc |  | 15.79 | met |  |
| `bandwidth`: small-signal tracking bandwidth, extracted lanes | tt | 2.49 GHz | >= 1 GHz | 1.49 | met | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 2.473 GHz |  | 1.473 | met |  |
|  | ss_hot | 2.121 GHz |  | 1.121 | met |  |
|  | ff_hot | 2.335 GHz |  | 1.335 | met |  |
| `noise`: track-mode noise, differential, .noise plus kT/C (an estimate) | tt | 204.3 uV rms | <= 300 uV rms | 95.66 | met | buffer, CMFB schematic; lumped lane load |
|  | ss_hot | 211.3 uV rms |  | 88.74 | met |  |
|  | ff_hot | 227 uV rms |  | 72.96 | met |  |
| `cmfb_pm`: CMFB loop phase margin | tt | 80.07 deg | >= 55 deg | 25.07 | met | buffer, CMFB schematic; lumped lane load |
|  | ss_cold | 84.4 deg |  | 29.4 | met |  |
|  | ss_hot | 82.43 deg |  | 27.43 | met |  |
|  | ff_hot | 76.8 deg |  | 21.8 | met |  |
| `out_cm`: buffer output common mode, untrimmed, idle and over full swing: distance from 0.6 V | tt | 2.652 mV | <= 30 mV | 27.35 | met | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 3.035 mV |  | 26.96 | met |  |
|  | ss_hot | 3.988 mV |  | 26.01 | met |  |
|  | ff_hot | 2.206 mV |  | 27.79 | met |  |
| `power`: total power from 3.3 V and 1.2 V, clock running, full-scale input | tt | 41.64 mW | <= 90 mW | 48.36 | met | lanes extracted; buffer, CMFB, clkgen schematic |
| `kickback`: held lane moved by the opening lane, full-scale input | tt | 0.2679 mV | <= 0.4 mV | 0.1321 | met | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 0.2424 mV |  | 0.1576 | met |  |
|  | ss_hot | 0.2537 mV |  | 0.1463 | met |  |
|  | ff_hot | 0.319 mV |  | 0.08098 | met |  |
| `ratings`: nodes outside their device's rating over full swing | tt | 0 count | <= 0 count | 0 | met | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 0 count |  | 0 | met |  |
|  | ss_hot | 0 count |  | 0 | met |  |
|  | ff_hot | 0 count |  | 0 | met |  |
| `lane_offset`: lane-to-lane offset sigma before correction | tt, sigma of 30 samples | sigma 0.4491 mV; largest sample in magnitude -1.201 mV (sample 29 of 30 read) | <= 1.5 mV | 1.051 | met (stretch) | lanes extracted; buffer, CMFB, clkgen schematic |
| `ti_sfdr`: interleaved SFDR, 240 MHz, on the model, after offset and gain correction | tt, every sample (all 30) | worst 57.11 dBc (sample 25); range 57.11-72.39 | >= 55 dBc | 2.108 | met (stretch) | lanes extracted; buffer, CMFB, clkgen schematic |
| `model_fit`: model against transistors: single-lane SFDR at 240 MHz | tt | 0.4317 dB | <= 2 dB | 1.568 | met | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 2.831 dB |  | -0.8314 | missed |  |
|  | ss_hot | 1.506 dB |  | 0.4938 | met |  |
|  | ff_hot | 0.1716 dB |  | 1.828 | met |  |

**The drawn lanes alone** (signoff/lanes.limits.toml, locked; `signoff run signoff/lanes.toml`)

| row | corner | figure | limit | margin | status | netlist |
|---|---|---|---|---|---|---|
| `lane_bandwidth`: small-signal tracking bandwidth of the extracted lanes alone, held samples, each side driven from 25 ohm (the buffer's output-resistance budget) | tt | 3.409 GHz | >= 1 GHz | 2.409 | met | lanes extracted |
|  | ss_cold | 2.999 GHz |  | 1.999 | met |  |
|  | ss_hot | 2.797 GHz |  | 1.797 | met |  |
|  | ff_hot | 3.712 GHz |  | 2.712 | met |  |

**The project's rows** (signoff/ullage.toml: design-review findings; stretch rows print and gate nothing)

| row | corner | figure | limit | margin | status | netlist |
|---|---|---|---|---|---|---|
| `flow_setup_slack`: ti_correct placed and routed at 250 MHz (4.0 ns, IO budgets 1.0 ns a side): worst setup slack over the flow's slow and fast corners, OpenRCX parasitics | tt | 0.139 ns | >= 0 ns | 0.139 | met | - |
| `flow_hold_slack`: ti_correct placed and routed: worst hold slack over the flow's slow and fast corners, OpenRCX parasitics | tt | 0.054 ns | >= 0 ns | 0.054 | met | - |
| `flow_drc`: ti_correct: the detailed router's DRC violations left after its last iteration | tt | 0 count | <= 0 count | 0 | met | - |
| `flow_antenna`: ti_correct: nets that break the antenna rule after detailed routing (the flow's check_antennas) | tt | 0 count | <= 0 count | 0 | met | - |
| `logic_failures`: ti_correct's outputs under Icarus and Verilator that differ from model/correct.py, over every case and sample, plus one for a wrong latency or wrong read-back words | tt | 0 count | <= 0 count | 0 | met | - |
| `sample_order`: lane A's top-plate switches' gate falls through vcm + Vth before lane B's phi1 rises, with the lanes' load (a second review of the plan, case 1; D1) | tt | 72.96 ps | >= 0 ps | 72.96 | met | lanes extracted; clkgen schematic |
|  | ss_cold | 101 ps |  | 101 | met |  |
|  | ss_hot | 103.6 ps |  | 103.6 | met |  |
|  | ff_hot | 52.74 ps |  | 52.74 | met |  |
| `sample_order_b`: lane B's top-plate switches' gate falls through vcm + Vth before lane A's phi1 rises, with the lanes' load (a second review of the plan, case 1; D1) | tt | 72.92 ps | >= 0 ps | 72.92 | met | lanes extracted; clkgen schematic |
|  | ss_cold | 101 ps |  | 101 | met |  |
|  | ss_hot | 103.6 ps |  | 103.6 | met |  |
|  | ff_hot | 52.72 ps |  | 52.72 | met |  |
| `nonoverlap`: phi1 fall to phi2 rise at vdd/2, with the lanes' load (architecture, timing) | tt | 69.83 ps | 50 to 100 ps | 19.83 | met | lanes extracted; clkgen schematic |
|  | ss_cold | 90.66 ps |  | 9.344 | met |  |
|  | ss_hot | 89.53 ps |  | 10.47 | met |  |
|  | ff_hot | 55.2 ps |  | 5.202 | met |  |
| `switch_nonoverlap`: the last bottom-plate switch off before the first hold switch on, on the switches' gates with the lanes' load (review D1) | tt | 296.4 ps | >= 0 ps | 296.4 | met | lanes extracted; clkgen schematic |
|  | ss_cold | 390.8 ps |  | 390.8 | met |  |
|  | ss_hot | 407.7 ps |  | 407.7 | met |  |
|  | ff_hot | 228.5 ps |  | 228.5 | met |  |
| `bottom_after_sample`: the top-plate switches open (the sampling instant) before the first bottom-plate switch opens, on the switches' gates (review D1) | tt | 86.87 ps | >= 0 ps | 86.87 | met | lanes extracted; clkgen schematic |
|  | ss_cold | 108.9 ps |  | 108.9 | met |  |
|  | ss_hot | 120.2 ps |  | 120.2 | met |  |
|  | ff_hot | 69.09 ps |  | 69.09 | met |  |
| `bottom_after_hold`: the hold switches open before the first bottom-plate switch closes, on the switches' gates (review D1) | tt | 194.7 ps | >= 0 ps | 194.7 | met | lanes extracted; clkgen schematic |
|  | ss_cold | 286.2 ps |  | 286.2 | met |  |
|  | ss_hot | 286.2 ps |  | 286.2 | met |  |
|  | ff_hot | 142.6 ps |  | 142.6 | met |  |
| `track_window`: track window of the 2 ns half period: the later of the top and bottom switches on to the next sampling instant (architecture, timing) | tt | 1.745 ns | >= 1.6 ns | 0.1449 | met | lanes extracted; clkgen schematic |
|  | ss_cold | 1.652 ns |  | 0.05174 | met |  |
|  | ss_hot | 1.636 ns |  | 0.03627 | met |  |
|  | ff_hot | 1.815 ns |  | 0.215 | met |  |
| `lane_skew`: lane A minus lane B sampling delay (clock edge to the top-switch gate through vcm + Vth), every mismatch sample | tt, every sample (all 30) | worst 1.762 ps (sample 25); range 0.0923-1.762 | <= 2.36 ps | 0.598 | met | lanes extracted; buffer, CMFB, clkgen schematic |
| `lane_skew_nominal`: lane A minus lane B sampling delay with every device nominal: the layout's and the drivers' systematic skew | tt | 0.055 ps | <= 2.36 ps | 2.305 | met | lanes extracted; clkgen schematic |
|  | ss_cold | 0.07025 ps |  | 2.29 | met |  |
|  | ss_hot | 0.112 ps |  | 2.248 | met |  |
|  | ff_hot | 0.05175 ps |  | 2.308 | met |  |
| `lane_skew_sigma`: sigma of lane A minus lane B sampling delay over the mismatch samples (R10: 0.8 ps with bandwidth mismatch) | tt, sigma of 30 samples | sigma 0.6104 ps | <= 0.8 ps | 0.1896 | met (stretch) | lanes extracted; buffer, CMFB, clkgen schematic |
| `ron_bottom`: bottom-plate switch on-resistance at +/-FS | ss_cold | 23.48 ohm | <= 40 ohm | 16.52 | met | lanes extracted |
|  | ss_hot | 24.11 ohm |  | 15.89 | met |  |
| `ron_top`: boosted top-plate switch on-resistance | ss_cold | 20.98 ohm | <= 40 ohm | 19.02 | met | lanes extracted |
|  | ss_hot | 24.76 ohm |  | 15.24 | met |  |
| `hold_settle`: bottom-plate difference left before the read | ss_cold | 0.000871 mV | <= 0.1 mV | 0.09913 | met | lanes extracted |
| `pin_current`: net DC current into each input pin, clock running, full-scale tone (architecture item 4, design review R3) | tt | 3.33 uA | <= 10 uA | 6.67 | met | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 2.098 uA |  | 7.902 | met |  |
|  | ss_hot | 0.1057 uA |  | 9.894 | met |  |
|  | ff_hot | 4.292 uA |  | 5.708 | met |  |
| `cm_mismatch`: buffer output common mode under mismatch, operating point: every sample within 30 mV of 0.6 V | tt, every sample (all 30) | worst 5.089 mV (sample 18); range 0.1633-5.089 | <= 30 mV | 24.91 | met | lanes extracted; buffer, CMFB, clkgen schematic |
| `sfdr_240m_mismatch`: single-lane SFDR, 240 MHz, -1 dBFS, under mismatch: every sample (a coherent 31-sample record) | tt, every sample (all 8) | worst 80.09 dBc (sample 3); range 80.09-81 | >= 60 dBc | 20.09 | met | lanes extracted; buffer, CMFB, clkgen schematic |
| `startup_ratings`: nodes outside their device's rating with the bias absent from power-up and over the rated power-up (each supply ramped over 1 us, in either order, with the clock stopped and ibias after both supplies), at the corner's supplies and the crossings vdd33 +5 % / vdd12 -5 % and the reverse (design review R9; review of the first chain, C2) | tt | 0 count | <= 0 count | 0 | met | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 0 count |  | 0 | met |  |
|  | ss_hot | 0 count |  | 0 | met |  |
|  | ff_hot | 0 count |  | 0 | met |  |
| `buffer_dev`: buffer DC transfer over +/-FS + 0.5 dB: largest deviation from the end-point line (differential) | tt | 0.1528 mV | <= 1 mV | 0.8472 | met (stretch) | buffer, CMFB schematic; lumped lane load |
|  | ss_cold | 1.682 mV |  | -0.6819 | missed (stretch) |  |
|  | ss_hot | 0.8223 mV |  | 0.1777 | met (stretch) |  |
|  | ff_hot | 0.1372 mV |  | 0.8628 | met (stretch) |  |
| `ls_vsd_margin`: level shifters' hv pMOS sources: lowest VSD over +FS, -FS and +0.5 dB (budget 0.4 V, architecture item 2) | tt | 0.6886 V | >= 0.4 V | 0.2886 | met (stretch) | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 0.3315 V |  | -0.0685 | missed (stretch) |  |
|  | ss_hot | 0.4537 V |  | 0.0537 | met (stretch) |  |
|  | ff_hot | 1.063 V |  | 0.6629 | met (stretch) |  |
| `m5_drain`: M5's drain, highest over +FS, -FS and +0.5 dB (lv junction rating 1.6 V) | tt | 1.38 V | <= 1.6 V | 0.2204 | met (stretch) | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 1.48 V |  | 0.1205 | met (stretch) |  |
|  | ss_hot | 1.353 V |  | 0.2467 | met (stretch) |  |
|  | ff_hot | 1.264 V |  | 0.3362 | met (stretch) |  |
| `out_low`: buffer outputs, lowest over +FS, -FS and +0.5 dB (M3a saturated down to 0.35 V, architecture item 1) | tt | 0.3554 V | >= 0.35 V | 0.0054 | met (stretch) | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 0.3729 V |  | 0.0229 | met (stretch) |  |
|  | ss_hot | 0.3691 V |  | 0.0191 | met (stretch) |  |
|  | ff_hot | 0.3303 V |  | -0.0197 | missed (stretch) |  |
| `top_plates_low`: top plates (th_lanes ports), lowest over +FS, -FS and +0.5 dB, hold transitions included (the top-plate switches' junctions stay reverse-biased) | tt | 0.3348 V | >= 0 V | 0.3348 | met (stretch) | lanes extracted; buffer, CMFB, clkgen schematic |
|  | ss_cold | 0.28 V |  | 0.28 | met (stretch) |  |
|  | ss_hot | 0.3215 V |  | 0.3215 | met (stretch) |  |
|  | ff_hot | 0.3445 V |  | 0.3445 | met (stretch) |  |

<!-- END generated table -->

## Curves

Plots are generated: `docs/plots/make_plots.py` from a sign-off run folder (`make datasheet`), and
`docs/plots/sfdr_sweep.py` for the frequency sweep. Each plot names its run in its title.

**SFDR against input frequency** (`docs/plots/sfdr_vs_fin.png`, from `docs/plots/sfdr_vs_fin.csv`).

![SFDR against input frequency](plots/sfdr_vs_fin.png)

Single-lane SFDR at -1 dBFS, the worse of the two lanes, whole chain with the lanes extracted, at six
coherent tones from 29.9 to 238.8 MHz (k cycles in the 67 held samples of a lane, fin = k x 250 MHz / 67;
above 125 MHz a lane undersamples its input):

| fin (MHz) | 29.9 | 74.6 | 119.4 | 164.2 | 209.0 | 238.8 |
|---|---|---|---|---|---|---|
| tt (dBc) | 75.8 | 77.7 | 77.7 | 77.7 | 79.8 | 80.6 |
| ff_hot (dBc) | 74.4 | 75.6 | 75.3 | 75.3 | 75.6 | 75.8 |

The largest spur is the third harmonic at every point; the second stays below -89 dBc. Over the band
the SFDR moves by 4.8 dB at tt and 1.4 dB at ff_hot, and the held gain (lane A) falls from 0.711 to 0.677
(tt) and from 0.671 to 0.627 (ff_hot). The lowest point is 74.4 dBc at 29.9 MHz, ff_hot (the 30 MHz
row is judged at tt only: 75.8 dBc). Where each point comes from: tt at 29.9 MHz (bench `sfdr30`)
and both corners at 238.8 MHz (bench `sfdr240`) are the sign-off run of 2bb3f5f, 2026-12-20; the other
nine points are the `sfdr240` deck at other tones, `signoff sim signoff/ullage.toml sfdr240 --corner C --at fin=...` on
8b15c5a, 2026-12-20 (`python3 docs/plots/sfdr_sweep.py run`; `--at` writes `.param fin` after the deck,
which ngspice and the post script both take; 47.8 CPU-min for the four tt runs, 64.7 for the five at
ff_hot). `docs/plots/sfdr_vs_fin.csv` holds every point with its run.

The curve covers tt and ff_hot only. At the slow corners, below some 30 MHz, the level shifters'
bypass (its pole at some 32 MHz by the cell's R and C) no longer carries the signal, and the buffer's
static transfer (row `buffer_dev`) sets the SFDR. At ss_cold, -1 dBFS, the worse lane, it is 67.5 dBc at 29.9 MHz and falls
to 60.0 dBc at 11.2 MHz, with the third harmonic the largest spur at both: the `sfdr240` deck at k = 8
and 3, lanes extracted, `python3 docs/plots/sfdr_sweep.py run --corner ss_cold --k 3,8` on 40604be,
2026-12-21 (26.6 CPU-min for the two). The held error is a compressive cubic of the level, three times
larger at 11.2 MHz than at 29.9 MHz. These two points are not on the curve, and no row binds there.

**Held tracking response** (`docs/plots/bw_held.png`): the `bw` bench's eleven small coherent tones
(10 mV peak a pin, 29.9 MHz to 4.03 GHz) at every corner, each lane's held amplitude against its
29.9 MHz tone, sign-off run of 02da9da, 2026-12-20. -3 dB at 2.12 GHz (ss_hot) to 2.49 GHz (tt); the
two lanes agree within 0.01 dB at every tone. The held gain of the 29.9 MHz tone is 0.711 at tt, 0.747
at ss_cold and ss_hot, 0.672 at ff_hot (lane A; held difference over pin difference).

![held tracking response](plots/bw_held.png)

**CMFB loop gain** (`docs/plots/cmfb_loop.png`): the `cmfb` bench, the loop broken at `ctl`, buffer and
CMFB from their schematics with a lumped lane load, sign-off run of 02da9da, 2026-12-20: phase margin
76.8 deg (ff_hot) to 84.4 deg (ss_cold), crossover 1.99 MHz (ss_hot) to 3.07 MHz (ff_hot).

![CMFB loop gain](plots/cmfb_loop.png)

**Held spectrum at 238.8 MHz** (`docs/plots/sfdr240_tt.png`, `docs/plots/sfdr240_ff_hot.png`): the
`sfdr240` bench, 67 held samples a lane, -1 dBFS, sign-off run of 02da9da, 2026-12-20. The largest
spur is the third harmonic at every corner: SFDR 80.6 dBc at tt and 75.8 dBc at ff_hot (the worse lane,
B, at both); HD2 at -100.8 dBc (tt) and -100.0 dBc (ff_hot).

![held spectrum at 238.8 MHz, tt](plots/sfdr240_tt.png)
![held spectrum at 238.8 MHz, ff_hot](plots/sfdr240_ff_hot.png)

**Interleaved SFDR before and after correction, 30 mismatch samples** (`docs/plots/ti_sfdr.png`): the
model bench's mismatch samples at tt (each sample's lane offset, gain, bandwidth and skew from its own
block run, both clkgens and the lanes under mismatch), a -1 dBFS tone at 239.99 MHz, 4096 interleaved
samples at 500 MS/s through an ideal 10-bit SAR, before and after `ti_correct`'s estimator and
correction; after correction 57.1-72.4 dBc (worst: sample 25), before it 47.5-68.0 dBc, the sign-off run of 02da9da,
2026-12-20 (bench `model`, its 30 sample runs). What is left after the correction is the lanes' timing:
skew within 1.76 ps (sigma 0.60 ps) and the difference of their track time constants within 0.32 ps
(sigma 0.17 ps) in the same samples, which offset and gain correction can't remove.

![interleaved SFDR before and after correction](plots/ti_sfdr.png)

**Layout of the lanes** (`docs/plots/th_lanes_layout.png`, by `layout/plot_layout.py` from the GDS that
`layout/th_lanes.py` draws at 5ff0fbf, a later layout than the sign-off run's): lane A's switches on the
left, lane B's the mirror image on the right, and between them the sampling capacitors, four MIM units each
in a 4 x 4 common-centroid core ringed by 20 dummies (design note th-lanes-layout).

![th_lanes layout](plots/th_lanes_layout.png)

## Correction logic (`ti_correct`)

The SAR behind the lanes converts lane A and lane B; their two 10-bit codes (offset binary, 0..1023,
mid-scale 512) arrive as one pair each cycle of a 250 MHz clock. `ti_correct` subtracts each lane's
offset and scales its gain in fixed point, with the coefficients from registers or from a background
estimator, and saturates at 0 and 1023 (never wraps). The arithmetic is written out in the RTL's header
and is bit for bit that of `model/correct.py`, which the model uses.

| port | width | meaning |
|---|---|---|
| `clk` | 1 | 250 MHz; one code pair a cycle, every flop on its rising edge |
| `rst_n` | 1 | active low, asynchronous assert; release synchronous to `clk` (the chip's reset synchroniser) |
| `code_a`, `code_b` | 10 | the lanes' codes, offset binary |
| `use_regs` | 1 | 1: coefficients from `off_*` / `gain_*`; 0: from the estimator |
| `off_a`, `off_b` | 14 | offset from mid-scale, two's complement, 4 fraction bits (1/16 code) |
| `gain_a`, `gain_b` | 15 | gain, unsigned Q1.14 (1.0 = 16384), 0..1.99994 |
| `out_a`, `out_b` | 10 | corrected codes, 0..1023, saturating |
| `out_valid`, `est_valid` | 1 | first output out; the estimator's first block committed |
| `est_off_a`, `est_off_b`, `est_gain_b` | 14, 14, 15 | the estimator's words, read-back |

- Latency 5 cycles (20 ns) from a pair's input edge to its output.
- Estimator: blocks of 2^N_LOG2 samples a lane (parameter, 6..20, synthesised at 16: 262 us); each
  lane's mean and mean magnitude about the previous block's mean; lane B's gain as M_A / M_B by a serial
  divider (one quotient bit in two cycles). Lane A is the reference: in estimator mode lane B is moved
  onto lane A, so the pair keeps its own DC (a system calibration of lane A's offset and gain uses the
  registers). The words apply from 39 samples into the next block.
- Resolution: offsets 1/16 code, gains 2^-14. The output is rounded back to 10 bits, which limits what
  the correction can remove to about half a code at full scale (a lane gain error under some 0.1 %
  leaves every code unchanged) and leaves lane B's requantisation as spurs near -77 dBc: with two
  fraction bits on the outputs both would go (an open item, not built).
- Checked by the `logic` bench (`benches/ti_correct.py`, row `logic_failures`): the RTL under Icarus
  Verilog and Verilator against `model/correct.py`, eleven cases in `tests/cases/ti_correct/` (tones
  with planted offset and gain errors at N_LOG2 6, 12 and 16, overdrive, rails and steps, a stuck lane,
  the divider's limits, register mode): 11 cases, 0 failures (`logic_failures`, sign-off run of 02da9da, 2026-12-20). The case at the
  synthesised block length (N_LOG2 16, a 240 MHz tone, lane B 3.4 mV off and 2 % high) goes from 39.0 to
  77.3 dBc SFDR through the RTL.
- Placed and routed on IHP SG13G2 by the OpenROAD flow scripts (`flow/`, bench `flow`): synthesis, floorplan, placement,
  clock tree, global and detailed routing, final report at 250 MHz (4.0 ns, 1.0 ns IO budgets a side),
  with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty: setup slack +0.139 ns (slow) /
  +1.816 ns (fast), hold slack +0.079 / +0.054 ns, 0 DRC and 0 antenna violations after detailed routing,
  129,855 um2 of cells (8353 cells) at 40 % utilisation (rows `flow_*`, sign-off run of 02da9da,
  2026-12-20: 1202 s on two cores). The flow's `make lvs` judges nothing as installed (the platform names
  no LVS deck) and is left out; the layout is not run through signoff's own checks.

## Model

`model/` builds each lane's held sample from block runs at the same corner: the lanes' DC levels driven
by both clock generators (R_on over the swing, gain, offset, sampling delay), the buffer's DC transfer,
small-signal response and output resistance, the buffer's describing function at the tone into two
switched lumped lanes, the lanes' own from a tone run, the noise bench's split; the tracking equation
with R_on moving with the signal; kT/C, the buffer's noise and jitter; an ideal 10-bit SAR and
`ti_correct`'s arithmetic. Its single-lane SFDR at 240 MHz is compared with the chain's on the sfdr240
record at every corner (row `model_fit`, 2 dB; 0.43 / 2.83 / 1.51 / 0.17 dB at tt / ss_cold / ss_hot / ff_hot in the sign-off run of
02da9da, missed at ss_cold), and it gives the interleaved SFDR at 240 MHz
over 30 mismatch samples after correction (row `ti_sfdr`, stretch, 55 dBc; 57.1 dBc in the worst of the 30 samples, met). Design note
model-terms says what each term contributes at 30 and 240 MHz.

## The costs of the move to bulk

The specification asks that the datasheet state each one ("Requirement", the list under "The move to
bulk has costs"); the fourth is the project's (the architecture, "What bulk changes", item 1).

**(a) The followers take their headroom from 3.3 V, with sg13_hv outer cascodes.** Without forward
body bias the follower's Vth stays high and the stack (output, M4's VDS, M5's VDS, M6's VGS with its
body at ground, the level shifter's source) must fit under `vdd33`. The tightest corner is ss_cold
(3.135 V, -40 C). The `soa` bench (+FS, -FS and +0.5 dB over full scale, extracted lanes, sign-off run of
02da9da, 2026-12-20) at ss_cold: the level shifters' hv pMOS sources keep 0.332 V of VSD (the
architecture budgets 0.4 V: missed, a stretch row, every rating holds); M5's drain reaches 1.480 V
(the lv junction rating is 1.6 V); the outputs go down to 0.373 V (0.330 V at ff_hot, against a 0.35 V
target for M3a's saturation). No node of the 415 rated devices leaves its rating at any corner (row
`ratings`), nor with the bias absent from power-up or over the rated power-up (row `startup_ratings`).
The ratings are the kit's model-card SOA limits, 1.6 V on every terminal pair of the sg13_lv devices
and 3.0 V on VGS, VGD, VGB and VDS of the sg13_hv devices, with VGB counted only while the channel is
off, the hv junctions (VDB, VSB) rated 3.63 V where the card gives 1.6 V (which would forbid the hv
devices' own 3.3 V supply), and 15 V across each cap_cmim. The
price in power: 37.25 mW of the 41.64 mW at tt comes from `vdd33` (the `power` bench, same run). The
`buffer` bench (fe_buffer and cmfb schematics, DC over +/-FS + 0.5 dB, same run) at ss_cold: outputs
0.409-0.787 V, and the DC transfer within 1.68 mV of a straight line (0.15 mV at tt; a stretch row with
a 1 mV target), where M3a comes nearest its saturation edge at -FS.

**(b) The common-mode loop is a Miller-compensated two-stage op-amp on the level-shifter current
sources.** The SOI design's common-mode loop was bulk-driven; here `ctl` (0 to 1.2 V)
drives an nMOS transconductor whose current an hv pMOS mirror on 3.3 V delivers to the three-tap level
shifters. The `cmfb` bench (buffer and CMFB schematics, lumped lane load, sign-off run of 02da9da,
2026-12-20): phase margin 80.1 / 84.4 / 82.4 / 76.8 deg and crossover 3.02 / 2.84 / 1.99 / 3.07 MHz at tt /
ss_cold / ss_hot / ff_hot, DC loop gain 55.7-59.5 dB, with 5.5 pF of Miller capacitance and a 4 kohm
nulling resistor. The loop holds the output common mode within 2.2-4.0 mV of 0.6 V over the corners,
idle and at full swing (row `out_cm`, extracted lanes), and within 5.1 mV in all 30 mismatch samples at
tt (row `cm_mismatch`). With the loop's time constant of some 50 ns, the common mode settles over
hundreds of nanoseconds after the clock starts (the `cm` bench's comment).

**(c) The switch bulks sit at ground, so the bootstrap carries the body effect.** The bottom-plate
switch's gate follows its input plus about 0.83 x 1.2 V, so its VGS is constant, but its Vth rises with
the source's level. The `lane` bench (the drawn lanes extracted, ideal phases, 25 ohm source a side,
sign-off run of 02da9da, 2026-12-20, run at the slow corners, where the rows are budgeted): bottom-switch
R_on 17.9-18.6 ohm with its side at 0.4 V and 22.4-23.5 ohm at 0.8 V at ss_cold (19.4-20.0 and
23.2-24.1 ohm at ss_hot), a spread of +/-2.80 ohm (ss_cold) and +/-2.36 ohm (ss_hot) over +/-FS against
the architecture's +/-3 ohm; the tracking time constant 38.2 ps (ss_cold) and 40.6 ps (ss_hot). The
switches at the common mode are clock-boosted (gate about 1.5 x 1.2 V): top-plate switch 21.0 / 24.8 ohm
(ss_cold / ss_hot). Every switch stays under the 40 ohm rows.

**(d) The buffer's gain is about 0.84 to 0.89, not near one: there is no pMOS pull side.** A pMOS
follower for the pull half would need its gate below ground at -FS, so each half pulls down through an
nMOS mirror sink, M3a, and the follower's gain is gm4 / (gm4 + gmb4 + the output's conductances). The
plan's cross-coupled device M3b, which would have restored the gain, cost 16-22 dB of HD3 and is not
fitted (design note m3b-removed: gain 0.84 with M3a alone, hand runs with a lumped load before the
chain). The `buffer` bench's DC gain, sign-off run of 02da9da, 2026-12-20: 0.886 (tt), 0.869 (ss_cold),
0.876 (ss_hot), 0.886 (ff_hot). The whole chain's held gain, held difference over pin difference, is
0.711 at 29.9 MHz at tt (the buffer and the lanes' Cs / (Cs + Ctop), 0.867 in the `lane` bench), falling
to 0.677 at 238.8 MHz (tt) and 0.627 (ff_hot): a full-scale input gives some 0.57 Vppd at the SAR.

## Power

The `power` bench (whole chain, extracted lanes, clock running, full-scale 238.8 MHz input, supply
currents averaged over ten clock periods), sign-off run of 02da9da, 2026-12-20, tt: **41.64 mW**, of
which 37.25 mW from `vdd33` and 4.38 mW from `vdd12` (the latter includes the 100 uA bias current,
which the bench draws from `vdd12`). The row is 90 mW; the specification's budget is about 40 mW from
3.3 V and 5 mW from 1.2 V. The bench prints only these totals by supply; power by block is not
measured. By the cells' ports, `vdd33` feeds only fe_buffer (the follower stacks, some 5 mA a half through
R_VDD, the level shifters and their mirrors), and `vdd12` the clock generators, the lanes' bootstraps,
boosters and `vbh`, the CMFB and the `vcm` divider.

## Not built yet, and open

- **The third lane with on-chip skew detection**, which the specification says follows the rest: not
  started. The two lanes' skew is untrimmed: 0.09-1.76 ps in 30 mismatch samples at tt (row `lane_skew`, 2.36 ps), sigma 0.61 ps, and
  0.05-0.11 ps with every device nominal (row `lane_skew_nominal`), sign-off run of 02da9da.
- **The model's agreement at ss_cold**: row `model_fit` (2 dB) is met at tt, ss_hot and ff_hot and
  missed at ss_cold (2.83 dB against 2 in the sign-off run of 02da9da; `signoff/pending`, design note model-terms): the model's block runs
  time the lanes with ideal phases, the chain with its two clock generators, and at this level of
  distortion the real edges alone move the held third harmonic by up to 2 dB.
- **Two fraction bits on `ti_correct`'s outputs**: rounded back to 10 bits, the correction leaves lane
  B's requantisation as spurs near -77 dBc and cannot act on a lane gain error under some 0.1 % (design
  note ti-correct-timing).
- **fe_buffer, cmfb and clkgen are not drawn**: their figures are from their schematics, with estimated
  wire loads between the blocks (20 fF on each buffer output and each phase line, `cells/ullage_top.spice`).
  `ti_correct` is placed and routed by the flow but not part of a drawn top level.
