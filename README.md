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

rt_array, rt_ota and rt_sampler are drawn, and every filter, loop, noise, model, phases and switch run
simulates their extractions. The other analog blocks are schematics with junction areas and estimated wire
loads, so signoff labels the filter rows "on the schematic". The model rows compare rt_filter_model, the
real-number model in Icarus with the block figures of each corner, against the transistors, and the flow rows
come from the routed sequencer with its extracted parasitics.

The tables are as printed by the CI run of c903a01 (`bash .ci/run` in a fresh clone beside the shared folder,
with an empty HOME). Each configuration ended SIGNOFF PASS, with every planted fault caught: the filter
configuration in 1129 s of rows and 303 s of faults, and the three drawn blocks beside it. The lp rows and
the mismatch row run the filter bench's short record (`record=1` under Where). The two stretch rows of
open-loop gain at the fast hot low-supply crossing are missed (67.6 against 70 dB, 61.9 against 64 dB), and
stretch rows gate nothing.

signoff/rotatingtap.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at fs/20, fast mode, transistors | at least -0.75, at most -0.25 | -0.48511 | dB | ss | -0.50523 | -0.48511 | met on the schematic |
| Attenuation at fs/3 relative to the fs/20 gain, fast mode, extracted array | at least 40 | 66.809 | dB | ss | 66.809 | 77.876 | met on the schematic |
| Attenuation at fs/3 relative to the fs/20 gain, low-power mode, extracted array | at least 40 | 71.398 | dB | ss lp=1 record=1 | 71.398 | 85.499 | met on the schematic |
| Attenuation at fs/3, worst fixed-seed mismatch sample, typical | at least 34 | 65.974 | dB | tt record=1 sample 2 | 65.974 | 81.815 | met on the schematic |
| THD at fs/20, 0.8 Vppd, fast mode, transistors | at most -60 | -81.49 | dBc | ss | -107.4 | -81.49 | met on the schematic |
| Output noise to fs/2, estimated from .noise plus sampled kT/C terms | at most 300 | 289.22 | uVrms | tt | 289.22 | 289.22 | met on the schematic |
| Supply power, fast mode (1 MS/s) | at most 4 | 0.97102 | mW | tt | 0.97102 | 0.97102 | met on the schematic |
| Supply power, low-power mode (250 kS/s) | at most 1.1 | 0.30052 | mW | tt lp=1 record=1 | 0.30052 | 0.30052 | met on the schematic |
| Stretch: attenuation at fs/3 at typical | at least 50 | 72.144 | dB | tt | 72.144 | 72.144 | met on the schematic (stretch) |
| Stretch: THD at fs/20 | at most -70 | -81.49 | dBc | ss | -107.4 | -81.49 | met on the schematic (stretch) |
| Output samples against the ideal five-tap response of the sampled input, rms error relative to the ideal output | at most -30 | -62.3 | dB | tt | -62.3 | -62.3 | met on the schematic |
| Output samples against the ideal five-tap response, every corner | at most -30 | -53.334 | dB | ss | -69.302 | -53.334 | met on the schematic |
| Readout buffer differential loop phase margin, least over its phase configurations | at least 60 | 79.582 | deg | ss lp=0 | 79.582 | 80.704 | met on the schematic |
| Readout buffer common-mode loop phase margin, least over its phase configurations | at least 45 | 70.354 | deg | tt lp=0 | 70.354 | 77.692 | met on the schematic |
| Summing integrator differential loop phase margin, least over its phase configurations | at least 60 | 85.019 | deg | ff lp=1 | 85.019 | 85.839 | met on the schematic |
| Summing integrator common-mode loop phase margin, least over its phase configurations | at least 45 | 80.309 | deg | ss lp=0 | 80.309 | 86.622 | met on the schematic |
| Bias start-up from a 10 us supply ramp; no value unless the settled current matches the DC point and the start-up branch is off | at most 20 | 10.618 | us | ss | 8.4452 | 10.618 | met on the schematic |
| Real-number model against transistors, gain at fs/20, magnitude of the difference | at most 0.15 | 0.021971 | dB | ss | 4.4e-05 | 0.021971 | met on the schematic |
| Self-checking sequencer bench around the model, mismatched samples | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output samples compared by the self-checking bench | at least 60 | 96 |  | tt | 96 | 96 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed sequencer: DRC, antenna and unrouted violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.224 | ns | tt | 0.224 | 0.224 | met |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.2077 | ns | tt | 0.2077 | 0.2077 | met |
| THD at fs/20, fast mode, at the fast hot low-supply crossing | at most -60 | -79.331 | dBc | ff temp=105 vdd=1.62 | -79.331 | -79.331 | met on the schematic |
| Stretch: THD at fs/20 at the fast hot low-supply crossing | at most -70 | -79.331 | dBc | ff temp=105 vdd=1.62 | -79.331 | -79.331 | met on the schematic (stretch) |
| Gain at fs/20, fast mode, at the fast hot low-supply crossing, centred window | at least -0.6, at most -0.4 | -0.51055 | dB | ff temp=105 vdd=1.62 | -0.51055 | -0.51055 | met on the schematic |
| Bias start-up from a 10 us supply ramp at -40 C and 1.98 V; no value unless every ramp and the dead core settle at the DC point with the start-up branch off | at most 20 | 9.0098 | us | ss temp=-40 vdd=1.98 | 8.6198 | 9.0098 | met on the schematic |
| Input pair tail headroom, least of both amplifiers | at least 100 | 395.68 | mV | ss lp=0 | 395.68 | 876.47 | met on the schematic |
| Largest switch time constant with its plate load, over its signal range | at most 2 | 1.1932 | ns | ss | 0.51738 | 1.1932 | met on the schematic |
| Least non-overlap gap between any phi1 and any phi2 switch control, at the switch gates, both clock edges | at least 2 | 3.171 | ns | ff | 3.171 | 5.567 | met on the schematic |
| Least lead of an early phase control falling before its main phase controls, at the switch gates | at least 0.5 | 0.8799 | ns | ff | 0.8799 | 1.61 | met on the schematic |
| NMOS cascode Vds - Vdsat at the negative output peak, least of both amplifiers, fast hot low-supply crossing | at least 50 | 54.804 | mV | ff temp=105 vdd=1.62 | 54.804 | 54.804 | met on the schematic |
| Gain at fs/20, fast mode, transistors, centred window | at least -0.6, at most -0.4 | -0.48511 | dB | ss | -0.50523 | -0.48511 | met on the schematic |
| Output samples against the ideal five-tap response, every corner, with margin | at most -40 | -53.334 | dB | ss | -69.302 | -53.334 | met on the schematic |
| Amplifier open-loop gain at zero output, least of the buffer's reads and the integrator's dumps | at least 66 | 70.961 | dB | ff lp=0 | 70.961 | 72.69 | met on the schematic |
| Amplifier open-loop gain at the 0.4 V differential output peaks, least of the reads and dumps | at least 60 | 69.517 | dB | ff lp=0 | 69.517 | 72.013 | met on the schematic |
| Amplifier open-loop gain at zero output, fast hot low-supply crossing | at least 66 | 67.616 | dB | ff temp=105 vdd=1.62 | 67.616 | 67.616 | met on the schematic |
| Amplifier open-loop gain at the 0.4 V differential output peaks, fast hot low-supply crossing | at least 60 | 61.933 | dB | ff temp=105 vdd=1.62 | 61.933 | 61.933 | met on the schematic |
| Stretch: amplifier open-loop gain at zero output | at least 70 | 70.961 | dB | ff lp=0 | 70.961 | 72.69 | met on the schematic (stretch) |
| Stretch: amplifier open-loop gain at the 0.4 V differential output peaks | at least 64 | 69.517 | dB | ff lp=0 | 69.517 | 72.013 | met on the schematic (stretch) |
| Stretch: amplifier open-loop gain at zero output, fast hot low-supply crossing | at least 70 | 67.616 | dB | ff temp=105 vdd=1.62 | 67.616 | 67.616 | missed on the schematic (stretch) |
| Stretch: amplifier open-loop gain at the 0.4 V differential output peaks, fast hot low-supply crossing | at least 64 | 61.933 | dB | ff temp=105 vdd=1.62 | 61.933 | 61.933 | missed on the schematic (stretch) |
| Cascode booster loop phase margin, least of both amplifiers over their phase configurations | at least 60 | 86.628 | deg | ss lp=1 | 86.628 | 89.152 | met on the schematic |
| Real-number model's own gain at fs/20, with the block figures of the corner | at least -0.75, at most -0.25 | -0.50492 | dB | tt | -0.50492 | -0.50492 | met on the schematic |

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
| Open-loop gain at zero output, buffer read configuration with its load | at least 66 | 70.951 | dB | ff | 70.951 | 72.667 | met |
| Open-loop gain at the +-0.4 V differential output peaks, buffer read configuration with its load | at least 60 | 69.513 | dB | ff | 69.513 | 71.995 | met |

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
| rt_ota | cells/rt_ota.spice, layout/rt_ota.py | folded cascode with lvt PMOS input pair, gain-boosted NMOS cascodes and switched-capacitor CMFB, used as buffer and integrator, drawn from one-finger units with a common-centroid input quad |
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
  extraction and rows on the block alone). Every filter, loop, noise, model, phases and switch run of the
  filter configuration simulates their extractions. rt_holdbank, rt_taps, rt_bias and rt_phases are still
  schematics with estimated wire loads.
- Not built yet, and listed in `signoff/pending`: the decimating variant (rotatingtap_dec) with its tap
  select rt_tapsel, and the drawings of rt_holdbank, rt_taps, rt_bias and rt_phases. Their locked limits
  files are copied but included by no configuration.
- Amplifier. rt_ota's NMOS cascodes are gain-boosted, and its PMOS sources and cascodes have long channels.
  The loop bench finds each amplifier's CMFB control voltage by a search of operating points and prints the
  open-loop gain at zero output and at the 0.4 V differential peaks in every read and dump.
- One run while designing: `make filter-tt`, or `signoff sim signoff/rotatingtap.toml BENCH --corner tt`.
- CI time and CPU: the CI run of c903a01 took 24 min 23 s and 130.8 CPU minutes (7,850 s of user and
  system time under `/usr/bin/time`, exit 0) on 8 cores (`nproc` 8), inside the 30 minutes and the 150 CPU
  minutes that the project aims at. The tt fast-mode filter run, the yardstick of a machine's speed, took
  692 s there with eight runs sharing the cores, against 948 s in the CI run of e944a7b, which took 30 min
  30 s and 156.5 CPU minutes, also on 8 cores, with the same benches but for the startup bench. The margin
  therefore depends on the machine's speed. Each bench's time, from the run logs (ngspice's analysis time for
  a deck, which is about its CPU time with the cores full; the command benches' and the startup bench's span
  from their folders):

  | bench | runs | each | together |
  |---|---|---|---|
  | filter, full record (tt, ss, ff, hot crossing) | 4 | 621 to 744 s | 45.3 min |
  | filter, short record (lp, mismatch samples) | 11 | 113 to 142 s | 23.6 min |
  | loop | 7 | 68 to 203 s | 13.4 min |
  | phases | 3 | 213 to 238 s | 11.2 min |
  | model (two processes a run) | 3 | 290 to 314 s of wall time | about 15 min of wall time |
  | startup (sign-off corners, and -40 C at 1.98 V) | 6 | 26 to 37 s | 3.3 min |
  | noise, switch, logic, flow | 6 | 1 to 119 s | about 3 min |
  | faults (model, loop, startup and logic reruns) | 4 | 303 s of wall time | 303 s of wall time |
  | rt_array, rt_ota, rt_sampler configurations | 3 | under a minute each | under 2 min |

  The four full-record filter runs are a third of the CPU. Three cuts were taken and recorded in the design
  notes (Short filter record, Loop bench run time, Model and phases bench cost): the short record at reltol
  1e-3 on eleven filter runs (a fifth of a full record), the loop bench at 13 to 37% of its CPU, and the model
  and phases benches without their repeated work. Levers not yet taken: the model bench's transistor record
  (a 14-frame filter run at reltol 1e-4), the clocked amplifier copy that the noise and model decks keep
  powered after its transient (the loop bench switches its copy off), and a one-frame phases run.
- Crossings. `make -j7 crossings` ran on 404fdf5, after the bias start-up fix, and doc/crossings.rst is
  written from it. Every row that holds at every corner is met at every crossing, the start-up in 8.5 to
  10.6 us. The output noise estimate is over the typical corner's 300 uVrms at three hot
  crossings (up to 352.7 uVrms at ff, 105 C, 1.62 V) and at ff (346.5 uVrms), where the specification sets no
  limit. The datasheet lists it at every corner and crossing.
- Short record. The filter bench's `record=1` runs 22 frames instead of 38 and gives the fs/20 gain (fitted to
  six outputs), the fs/3 attenuation, the power, the offset and both fold tones, but no THD and no fir_error.
  THD and fir_error over the mismatch samples and in lp are no longer measured in CI.
- Planted faults. integrator_mirror_narrow draws rt_bias's four ib2 mirror units 2 um wide instead of 20 um
  and moves the model's own gain to -3.159 dB at tt, caught by model_gain. ota_vcn_diode_wide draws rt_ota's
  vcn diode too short, in layout and netlist, and is caught by the gain row of signoff/rt_ota.toml.
  cmfb_point_offset moves the loop bench's CMFB point by 50 mV, and the loop run stops at the first
  configuration, with no margin printed.
- Earlier run records, with the figures of the schematic amplifier, are in doc/design_notes.rst.
