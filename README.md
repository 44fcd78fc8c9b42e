# rotatingtap

rotatingtap is a fully differential five-tap switched-capacitor FIR channel-select filter for the analog
baseband of a narrowband sub-GHz receiver, on SKY130. Its response is

    H(z) = (1 + 3z^-1 + 4z^-2 + 3z^-3 + z^-4) / 12 = (1 + z^-1)^2 (1 + z^-1 + z^-2) / 12

with unity DC gain, a double zero at fs/2, a zero at fs/3 and -0.50 dB at fs/20. It runs at 1 MS/s from a
6 MHz master clock, or at 250 kS/s from 1.5 MHz in low-power mode (`lp` = 1), on 1.62 to 1.98 V with a
0.8 Vppd input.

The delay line is multiplexed. Six hold capacitor pairs take the input in rotation, so a sample is written
once and read five times. One flip-around buffer copies each stored sample onto its tap capacitor, and one
summing integrator collects the five charges onto Cf. A tap weight is set only by its tap capacitor over Cf
(1, 3, 4, 3, 1 units of 150 fF over 12), so the hold capacitors, the buffer gain and the read order never
enter the coefficients.

```
 inp/inn --> rt_sampler --> bus --> rt_holdbank (6 pairs, top-plate select) --> rt_ota buffer --> C0..C4 (rt_array)
                ^  input gate           readback gate <---------------------------- buffer output drives bus and taps
                                                                                     |
                                                 rt_taps (charge, dump, Cf reset) --> rt_ota integrator, Cf --> outp/outn
 clk --> rt_phases (non-overlap phi1, phi1e, phi2, phi2e, one gated driver a switch) <-- enables -- rt_sequencer (SystemVerilog)
 lp  --> rt_sequencer --> rt_bias (beta multiplier with start-up, 4:1 OTA mirrors, vcm = vdd/3)
```

## Results

rt_array, rt_ota and rt_sampler are drawn, and every filter, loop, noise, model and switch run simulates their
extractions; the other analog blocks are schematics with junction areas and estimated wire loads, so signoff
labels the filter rows "on the schematic". The model row compares rt_filter_model, the real-number model in
Icarus with the block figures of each corner, against the transistors, and the flow rows come from the routed
sequencer with its extracted parasitics.

The CI run of d3ea5e8 (`bash .ci/run` in a fresh clone beside the shared folder, with an empty HOME) did not
end within this landing's session, and it cannot pass: every loop run and every model run went past signoff's
time-out for a bench run (30 minutes; 20 for the model), so the loop rows (phase margins, tail and cascode
room, open-loop gain, booster margin) and the model rows gave no value there. The drawn amplifier's operating
points are slow to solve, and the loop bench's search of the CMFB point ran its 40 steps too often. HEAD gives
both benches 60 minutes a run and stops the search at 0.5 mV (doc/design_notes.rst, Loop bench cost). One
loop run at tt with the 0.5 mV window finished in about 15 minutes beside five other runs, outside CI; the
60-minute limits have not been exercised. Those rows stand in `signoff/pending` until a CI run measures them.

The three drawn blocks' configurations ended SIGNOFF PASS in that run, and their tables follow as printed. The
filter's own table was not written, because the run had not ended; the figures below are from the logs of the
filter, noise, startup, switch, phases, logic and flow runs that had finished (build/signoff/rotatingtap/spec/BENCH/RUN).

| Row | Limit | Worst | Unit | Where | Runs |
|---|---|---|---|---|---|
| Gain at fs/20, fast mode, transistors | at least -0.75, at most -0.25 | -0.5059 to -0.4849 | dB | tt, ss, ff | 3 |
| Gain at fs/20, centred window (project row gain_centred) | at least -0.60, at most -0.40 | -0.5059 to -0.4849 | dB | tt, ss, ff | 3 |
| Attenuation at fs/3 relative to the fs/20 gain, fast mode | at least 40 | 66.488 | dB | ss | 3 |
| Attenuation at fs/3 relative to the fs/20 gain, low-power mode | at least 40 | 69.103 | dB | ss_lp_1 | 3 |
| Attenuation at fs/3, worst fixed-seed mismatch sample, typical | at least 34 | 66.513 | dB | tt_sample_1 | 8 |
| THD at fs/20, 0.8 Vppd, fast mode | at most -60 (stretch -70) | -81.206 | dBc | ss | 3 |
| Output samples against the ideal five-tap response, every corner | at most -30 (project row function_margin: -40) | -53.219 | dB | ss | 3 |
| Supply power, fast mode (1 MS/s), tt | at most 4 | 0.96786 | mW | tt | 1 |
| Supply power, low-power mode (250 kS/s), tt | at most 1.1 | 0.29799 | mW | tt_lp_1 | 1 |
| Output noise to fs/2, estimated from .noise plus sampled kT/C terms | at most 300 | 288.88 | uVrms | tt | 1 |
| Bias start-up from a 10 us supply ramp | at most 20 | 8.5043 | us | ss | 3 |
| Self-checking sequencer bench: mismatched samples, outputs compared | at most 0, at least 60 | 0, 96 |  | tt | 1 |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 1 |
| Routed sequencer: DRC, antenna and unrouted violations | at most 0 | 0 |  | tt | 1 |
| Worst setup and hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.224, 0.2077 | ns | tt | 1 |
| THD at fs/20, fast mode, at the fast hot low-supply crossing | at most -60 (stretch -70) | -79.719 | dBc | ff temp=105 vdd=1.62 | 1 |
| Gain at fs/20 at that crossing, centred window (project row gain_centred_hot) | at least -0.60, at most -0.40 | -0.51112 | dB | ff temp=105 vdd=1.62 | 1 |
| Largest switch time constant with its plate load, over its signal range | at most 2 | 1.1932 | ns | ss | 3 |
| Least non-overlap gap between any phi1 and any phi2 switch control, at the switch gates | at least 2 | 3.171 | ns | ff | 3 |
| Least lead of an early phase control before its main phase controls, at the switch gates | at least 0.5 | 0.8799 | ns | ff | 3 |

Every figure above is met, the stretch THD at the hot low-supply crossing included (-79.7 against -70 dBc,
where the schematic amplifier gave -65.0). The planted faults had not run when this was written.

signoff/rt_array.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest distance of a group centroid (taps 0+3, taps 1+4, tap 2, Cf, each side) from the centre of the active units, traced in the built GDS | at most 0.01 | 0 | um | tt | 0 | 0 | met |
| Attenuation at fs/3 relative to fs/20 of the FIR built from the measured weights | at least 60 | 95.607 | dB | ff | 95.607 | 97.944 | met |
| Sum of the tap capacitances over Cf, each side | at least 0.999, at most 1.001 | 0.99987 |  | ff | 0.99987 | 0.9999 | met |
| Largest P/N difference of the mirror-pair parasitics: each tap top and the Cf top to everything but its own bottom plate, and the buffer to integrator output couplings bp-fop against bn-fon and bp-fon against bn-fop | at most 0.05 | 0 | fF | tt | 0 | 0 | met |
| Re of H(fs/3)/H(DC) over the predicted sigma, capacitor-only mismatch | at least 0.75, at most 1.3 | 1.0497 |  | tt, sigma of 64 samples | 1.0497 | 1.0497 | met |
| Im of H(fs/3)/H(DC) over the predicted sigma, capacitor-only mismatch | at least 0.75, at most 1.3 | 0.98032 |  | tt, sigma of 64 samples | 0.98032 | 0.98032 | met |

signoff/rt_ota.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain at the +-0.4 V differential output peaks, buffer read configuration with its load | at least 60 | 69.28 | dB | ff | 69.28 | 71.552 | met |

signoff/rt_sampler.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest gate time constant over 0.29 to 0.79 V with its bus load, input and readback gates | at most 2 | 0.98794 | ns | ss | 0.14612 | 0.98794 | met |

## Documents

- `doc/datasheet.rst`: characteristics per corner and mode, and the main plots.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met so far, with its cause and fix.
- `doc/crossings.rst`: the figures at the crossings of the specification's ranges, written by `doc/crossings.py`.
- `doc/model_sweep.rst` and `doc/model_response.png`: the model's full response and long-record THD, written by
  `make model-sweep`.

## Blocks

| cell | file | contents |
|---|---|---|
| rt_filter | cells/rt_filter.spice | top level, no devices of its own |
| rt_sampler | cells/rt_sampler.spice, layout/rt_sampler.py | input and readback transmission gates, lvt devices, drawn with P and N mirror-equal |
| rt_holdbank | cells/rt_holdbank.spice | six hold pairs of 0.75 pF, top-plate sample and read switches, buffer reset switches |
| rt_ota | cells/rt_ota.spice, layout/rt_ota.py | folded cascode with lvt PMOS input pair, gain-boosted NMOS cascodes and switched-capacitor CMFB, used as buffer and integrator, drawn with a common-centroid input quad |
| rt_taps | cells/rt_taps.spice | tap charge and dump switches, Cf reset gates, 2 pF output load a side |
| rt_array | cells/rt_array.spice, layout/rt_array.py | 48 unit cap_mim_m3_1 capacitors: taps 1-3-4-3-1 and Cf = 12 units a side, drawn in common centroid with a dummy ring |
| rt_bias | cells/rt_bias.spice | beta multiplier with DC-sensed start-up, 4:1 mirrors on lp, vcm divider with 12.7 pF |
| rt_phases | cells/rt_phases.spice | clock buffer, non-overlap generator, gated drivers |
| rt_sequencer | rtl/rt_sequencer.sv | slot counter, pointer, enables on both clock edges, valid, registered lp applied at frame boundaries |
| rt_filter_model | rtl/rt_filter_model.sv | real-number model of the whole filter, driven by its own rt_sequencer |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | 0.8 Vppd differential, common mode vcm +- 50 mV |
| outp, outn | output | presented in slot 5 phi1 of each frame; sample at the falling clock edge of that half slot |
| vcm | output | vdd/3, for the driving stage |
| clk | input | 6fs master clock (6 MHz, or 1.5 MHz in low-power mode) |
| rst_n | input | sequencer reset, active low |
| lp_pin | input | low-power request, applied by the sequencer at a frame boundary |
| valid | output | high in slot 5 phi1 when the presented output is good |
| lp | output | applied mode, drives rt_bias |
| en_* | internal | switch enables from rt_sequencer to rt_filter |

## Use

From the repository root:

    make filter-tt      # builds the sequencer library and the drawn blocks, and simulates one fast-mode filter run at tt
    make test           # the Python tests, then signoff run on each configuration, then signoff/pending
    make model-sweep    # the model bench at tt, then the model's full response and 1024-sample THD (doc/model_sweep.rst)
    make flow           # the sequencer through the OpenROAD flow into build/flow; make flow-plot draws it

The crossings run outside CI, two simulations at a time with `make -j2`, and write `doc/crossings.rst`:

    make -j2 crossings-short    # switch, loop, startup, phases and noise benches at the five crossings
    make -j2 crossings-filter   # the filter at the crossings in both modes and at both input common modes
    make -j2 crossings          # both

`make test` is the test command that CI runs (`.ci/run` installs what it needs first). Icarus Verilog,
Verilator, ngspice, Magic, OpenROAD with its flow scripts and Yosys come with the machine, and `.ci/run` stops
if one is missing. The layouts are drawn by `make layout` (KLayout's Python module, with the transistors from
Magic's kit generators) into build/gds, and `make layout-plot` draws their pictures.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the
benches over the corners and mismatch samples, holds every figure to the specification's limits, plants the
faults and compares the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, with its reason.

## Notes

- Drawn blocks. rt_array, rt_ota and rt_sampler are drawn (layout/*.py, built by `make layout` into
  build/gds), each with its own configuration in signoff/ (DRC in KLayout and Magic, LVS, capacitance
  extraction and one row on the block alone). Every filter, loop, noise, model and switch run of the filter
  configuration simulates their extractions. rt_holdbank, rt_taps, rt_bias and rt_phases are still
  schematics with estimated wire loads.
- Amplifier. rt_ota's NMOS cascodes are gain-boosted, and its PMOS sources and cascodes have long channels.
  The loop bench finds each amplifier's CMFB control voltage by a search of operating points and prints the
  open-loop gain at zero output and at the 0.4 V differential peaks in every read and dump.
- One run while designing: `make filter-tt`, or `signoff sim signoff/rotatingtap.toml BENCH --corner tt`.
- CI time and CPU: the CI run of d3ea5e8 is over both limits and had not ended 70 minutes after
  it started, when this was written. Its filter runs took 1168 to 1244 s each with eight sharing the cores,
  twice the schematic amplifier's cost (doc/design_notes.rst, Filter run cost), so the sixteen filter runs
  alone are about 320 CPU minutes. Its loop runs used their whole 30 minutes before the time-out and its
  model runs their 20 minutes, about 330 CPU minutes more. Before this landing, CI took 29 min 55 s and 172
  CPU minutes (4e53ef0). The levers in sight are fewer, wider fingers in rt_ota's drawing (device evaluation
  is 70% of a filter run), the loop bench's operating points, and the lp record without its THD part.
- The crossings (`make crossings`, doc/crossings.rst) were not run on this amplifier or on the drawn
  blocks; doc/crossings.rst is from the tree of 892f258.
- The lp filter runs still carry the THD part of their record, which no lp row needs; cutting it (about 9
  CPU minutes) is not done.
- The planted fault ota_vcn_diode_wide patches rt_ota's schematic, which no filter run simulates now that
  rt_ota is drawn, so it is not caught; it stands in `signoff/pending`. With cmfb_point_offset applied to
  HEAD, a loop run at tt (stopped after the first reads) moved the buffer's output common mode 556 mV and
  gave those reads no margin, so buffer_pm cannot be printed, as the fault needs.
- Earlier run records, with the figures of the schematic amplifier, are in doc/design_notes.rst.
