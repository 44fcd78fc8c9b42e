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

The tables below are the two `signoff run` tables of `bash .ci/run` (`make test`) in a fresh clone of commit
97e5909 beside the shared folder, with an empty HOME, copied as that run printed them
(`build/signoff/NAME/spec/table.md`). The CI runs of 6de6f9e and d2f0b1c printed the same two tables. Every
analog block is simulated from its schematic netlist, with junction areas and estimated wire loads, except
rt_array, which is drawn and simulated from its extraction in every bench of both configurations. signoff
labels the filter rows "on the schematic" because the other analog blocks are not drawn. The model row
compares rt_filter_model, the real-number model in Icarus with the block figures of each corner, against the
transistors, and the flow rows come from the routed sequencer with its extracted parasitics.

Both configurations end in SIGNOFF PASS. The filter configuration meets all 29 of its items, and its four
planted faults (a start-up that never trips, an offset CMFB point, a vcn diode drawn too wide, a read pointer
one pair behind) are each caught by their row. The stretch THD row at the hot low-supply crossing is missed
(-65.0 against -70 dBc) and gates nothing. The array's configuration passes DRC, LVS, extraction, its rows
and the planted layout fault. `signoff/pending` is empty.

signoff/rotatingtap.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at fs/20, fast mode, transistors | at least -0.75, at most -0.25 | -0.65566 | dB | ff | -0.65566 | -0.62676 | met on the schematic |
| Attenuation at fs/3 relative to the fs/20 gain, fast mode, extracted array | at least 40 | 73.213 | dB | ss | 73.213 | 75.094 | met on the schematic |
| Attenuation at fs/3 relative to the fs/20 gain, low-power mode, extracted array | at least 40 | 74.068 | dB | ss lp=1 | 74.068 | 74.893 | met on the schematic |
| Attenuation at fs/3, worst fixed-seed mismatch sample, typical | at least 34 | 69.324 | dB | tt sample 2 | 69.324 | 82.997 | met on the schematic |
| THD at fs/20, 0.8 Vppd, fast mode, transistors | at most -60 | -79.06 | dBc | ff | -83.193 | -79.06 | met on the schematic |
| Output noise to fs/2, estimated from .noise plus sampled kT/C terms | at most 300 | 270.99 | uVrms | tt | 270.99 | 270.99 | met on the schematic |
| Supply power, fast mode (1 MS/s) | at most 4 | 0.926 | mW | tt | 0.926 | 0.926 | met on the schematic |
| Supply power, low-power mode (250 kS/s) | at most 1.1 | 0.29227 | mW | tt lp=1 | 0.29227 | 0.29227 | met on the schematic |
| Stretch: attenuation at fs/3 at typical | at least 50 | 75.094 | dB | tt | 75.094 | 75.094 | met on the schematic (stretch) |
| Stretch: THD at fs/20 | at most -70 | -79.06 | dBc | ff | -83.193 | -79.06 | met on the schematic (stretch) |
| Output samples against the ideal five-tap response of the sampled input, rms error relative to the ideal output | at most -30 | -36.578 | dB | tt | -36.578 | -36.578 | met on the schematic |
| Output samples against the ideal five-tap response, every corner | at most -30 | -35.195 | dB | ff | -37.002 | -35.195 | met on the schematic |
| Readout buffer differential loop phase margin, least over its phase configurations | at least 60 | 80.411 | deg | tt lp=1 | 80.411 | 81.275 | met on the schematic |
| Readout buffer common-mode loop phase margin, least over its phase configurations | at least 45 | 65.853 | deg | ss lp=1 | 65.853 | 71.777 | met on the schematic |
| Summing integrator differential loop phase margin, least over its phase configurations | at least 60 | 86.615 | deg | ff lp=1 | 86.615 | 87.428 | met on the schematic |
| Summing integrator common-mode loop phase margin, least over its phase configurations | at least 45 | 79.758 | deg | ss lp=0 | 79.758 | 86.51 | met on the schematic |
| Bias start-up from a 10 us supply ramp; no value unless the settled current matches the DC point and the start-up branch is off | at most 20 | 8.5134 | us | ss | 6.0082 | 8.5134 | met on the schematic |
| Real-number model against transistors, gain at fs/20, magnitude of the difference | at most 0.15 | 0.018931 | dB | ff | 0.009959 | 0.018931 | met on the schematic |
| Self-checking sequencer bench around the model, mismatched samples | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output samples compared by the self-checking bench | at least 60 | 96 |  | tt | 96 | 96 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed sequencer: DRC, antenna and unrouted violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.224 | ns | tt | 0.224 | 0.224 | met |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.2077 | ns | tt | 0.2077 | 0.2077 | met |
| THD at fs/20, fast mode, at the fast hot low-supply crossing | at most -60 | -65.048 | dBc | ff temp=105 vdd=1.62 | -65.048 | -65.048 | met on the schematic |
| Stretch: THD at fs/20 at the fast hot low-supply crossing | at most -70 | -65.048 | dBc | ff temp=105 vdd=1.62 | -65.048 | -65.048 | missed on the schematic (stretch) |
| Input pair tail headroom, least of both amplifiers | at least 100 | 414.05 | mV | ss | 414.05 | 868.53 | met on the schematic |
| Largest switch time constant with its plate load, over its signal range | at most 2 | 1.1932 | ns | ss | 0.51738 | 1.1932 | met on the schematic |
| Least non-overlap gap between any phi1 and any phi2 switch control, at the switch gates, both clock edges | at least 2 | 3.233 | ns | ff | 3.233 | 5.709 | met on the schematic |
| Least lead of an early phase control falling before its main phase controls, at the switch gates | at least 0.5 | 0.8454 | ns | ff | 0.8454 | 1.536 | met on the schematic |
| NMOS cascode Vds - Vdsat at the negative output peak, least of both amplifiers, fast hot low-supply crossing | at least 50 | 52.096 | mV | ff temp=105 vdd=1.62 | 52.096 | 52.096 | met on the schematic |
| Real-number model's own gain at fs/20, with the block figures of the corner | at least -0.75, at most -0.25 | -0.61827 | dB | tt | -0.61827 | -0.61827 | met on the schematic |

signoff/rt_array.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest distance of a group centroid (taps 0+3, taps 1+4, tap 2, Cf, each side) from the centre of the active units, traced in the built GDS | at most 0.01 | 0 | um | tt | 0 | 0 | met |
| Attenuation at fs/3 relative to fs/20 of the FIR built from the measured weights | at least 60 | 95.607 | dB | ff | 95.607 | 97.944 | met |
| Largest P/N difference of the mirror-pair parasitics: each tap top and the Cf top to everything but its own bottom plate, and the buffer to integrator output couplings bp-fop against bn-fon and bp-fon against bn-fop | at most 0.05 | 0 | fF | tt | 0 | 0 | met |
| Re of H(fs/3)/H(DC) over the predicted sigma, capacitor-only mismatch | at least 0.75, at most 1.3 | 1.0497 |  | tt, sigma of 64 samples | 1.0497 | 1.0497 | met |
| Im of H(fs/3)/H(DC) over the predicted sigma, capacitor-only mismatch | at least 0.75, at most 1.3 | 0.98032 |  | tt, sigma of 64 samples | 0.98032 | 0.98032 | met |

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

    make filter-tt      # builds the sequencer library and the array, and simulates one fast-mode filter run at tt
    make test           # the Python tests, then signoff run on each configuration, then signoff/pending
    make model-sweep    # the model bench at tt, then the model's full response and 1024-sample THD (doc/model_sweep.rst)
    make flow           # the sequencer through the OpenROAD flow into build/flow; make flow-plot draws it

The crossings run outside CI, two simulations at a time with `make -j2`, and write `doc/crossings.rst`:

    make -j2 crossings-short    # switch, loop, startup, phases and noise benches at the five crossings
    make -j2 crossings-filter   # the filter at the crossings in both modes and at both input common modes
    make -j2 crossings          # both

`make test` is the test command that CI runs (`.ci/run` installs what it needs first). Icarus Verilog,
Verilator, ngspice, OpenROAD with its flow scripts and Yosys come with the machine, and `.ci/run` stops if one
is missing.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the
benches over the corners and mismatch samples, holds every figure to the specification's limits, plants the
faults and compares the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, with its reason.

## Notes

- CI wall time. The `bash .ci/run` of the tables above (97e5909) took 2459 s, over the 30-minute aim. Its first
  eight filter runs took 982 to 1132 s each, against 513 to 537 s for the same runs of 6de6f9e, with no other
  work of ours on the machine, so the machine ran at about half speed for its first 18 minutes. The run of
  6de6f9e, whose benches differ only in the flow's thread count (2 against 4) and in running the array's
  configuration after the filter's, took 1836 s, 36 s over the aim. Summed over their runs as wall time with
  eight runs sharing the cores, its benches took: filter 138.0 minutes (552 s a run on average, 573 s at the
  longest), model 10.6 minutes (3 runs), phases 7.4, loop 5.8, flow 1.8, and startup, noise, switch and logic
  under half a minute each. The planted faults ran after the rows, the model fault for 238 s. The run of
  d2f0b1c took 1971 s (filter runs 609 s on average). The longest chain is the hot crossing's filter run,
  which its row queues after every row of the locked file, then the model fault. On 2 cores CI would take
  roughly 85 minutes; that case was not run.
- Filter run cost. The filter bench runs at reltol 1e-4 with trtol = xtrtol = 10 and a TMAX of 10 ns in fast
  mode and 20 ns in low-power mode. On the netlist of the earlier landing this took a tt run from 919 s to 475 s
  in fast mode and from 1149 s to 476 s in lp, and agreed with a reltol 1e-5 run of the same netlist within
  0.0001 dB in gain and 0.06 dB at fs/3 and in fir_error, with THD 0.3 dB apart in fast mode and 1.2 dB apart
  in lp (both under -87 dBc there). doc/design_notes.rst has the whole record with timepoints and rejected
  steps. On this landing's netlist with the schematic array, `signoff sim signoff/rotatingtap.toml filter
  --corner tt --at lp=0 --at vdd=1.8 --at temp=27 --samples 0 --schematic` took 449 s.
- `make filter-tt`, run in a fresh clone of commit 322c181 with an empty HOME, built the sequencer library and
  the array GDS and made one fast-mode filter run at tt in 667 s of wall time, with seven other filter runs
  sharing the 8 cores (ngspice 653 s). It printed -0.603 dB at fs/20, THD -82.7 dBc, 74.6 dB at fs/3 and
  fir_error -38.8 dB on the extracted array. The datasheet plots come from that run.
- Drawn array. `signoff run signoff/rt_array.toml` passes DRC (KLayout and Magic), LVS and its rows. The
  extraction keeps every unit its own device (no m or mult), and the centroid bench checks that count against
  the GDS trace. The two halves are half-turn images of each other, so every P parasitic equals its N mirror.
  A first drawing whose halves differed by up to 20% made the loop bench's differential injection fail
  (doc/design_notes.rst, Amplifier), and the loop bench now measures each differential loop with the
  common-mode loop held open.
- Crossings. `make -j8 crossings` ran every short bench and the filter in both modes at the five crossings,
  and at both ends of the input common mode at the two hot low-supply points, on the redrawn array
  (doc/crossings.rst). Every row that holds at every corner is met there. The least THD is -65.0 dBc at ff,
  105 C, 1.62 V in fast mode, where the gain is -0.704 dB.
- Noise. The noise bench reads the tap and Cf capacitances and the Cf-top parasitic of the array in its own
  netlist by an .ac measurement. With the extracted array at tt it gives 270.99 uVrms in the CI run of 892f258 (the Cf-top parasitic is
  45.1 fF, against the 18 fF wire estimate of the schematic). At the hot crossings it reads 296 to 328 uVrms
  (`make -j8 crossings`, doc/crossings.rst), and 344 uVrms at the ff corner on the schematic array, where the
  specification sets no noise limit.
- Model. rt_filter_model takes the buffer's and the integrator's open-loop gain at zero output and at the
  0.4 V peaks, their crossovers in the read and dump configurations, the capacitors and the noise terms
  from block runs of the model bench at each corner, and agrees with a 14-frame transistor record of the
  bench's own within 0.019 dB (ff). `make model-sweep` gives its full response and a THD of -74.3 dBc over a
  1024-sample record at tt (doc/model_sweep.rst); the transistors give -83.2 dBc over the filter bench's
  20-sample record at tt. We read the gap as the model's square law for 1/A overstating the distortion; it
  was not analysed further.
- Sequencer. The self-checking bench compares 96 outputs of the model with ideal parameters against the
  five-tap response within 1 uV and checks every enable in every half slot, the reset test finds no unknown
  output, and the routed block has no violation with 0.224 ns of setup slack (slow) and 0.208 ns of hold
  slack (fast) after a 5% derate.
- The measured supply power counts rt_filter's own supply. The sequencer runs in d_cosim and its power is
  not counted.
