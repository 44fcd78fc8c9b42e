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

Every figure below is from the schematic netlists, with junction areas and estimated wire loads, in the
`signoff run signoff/rotatingtap.toml` that `make test` makes (its table, `build/signoff/rotatingtap/spec/table.md`,
copied here as that run printed it). The run's verdict is SIGNOFF OPEN: every row that is not measured stands in
`signoff/pending`. The unit array is not drawn yet, so the rows that the specification sets on the extracted
array are judged here on its schematic. No figure comes from the model or from an extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at fs/20, fast mode, transistors | at least -0.75, at most -0.25 | -0.60075 | dB | ff | -0.60075 | -0.58046 | met on the schematic |
| Attenuation at fs/3 relative to the fs/20 gain, fast mode, extracted array | at least 40 | 74.961 | dB | ss | 74.961 | 77.2 | met on the schematic |
| Attenuation at fs/3 relative to the fs/20 gain, low-power mode, extracted array | at least 40 | 75.939 | dB | ss lp=1 | 75.939 | 77.018 | met on the schematic |
| Attenuation at fs/3, worst fixed-seed mismatch sample, typical | at least 34 | 69.871 | dB | tt sample 5 | 69.871 | 84.607 | met on the schematic |
| THD at fs/20, 0.8 Vppd, fast mode, transistors | at most -60 | -77.843 | dBc | ff | -84.55 | -77.843 | met on the schematic |
| Output noise to fs/2, estimated from .noise plus sampled kT/C terms | at most 300 | 288.32 | uVrms | tt | 288.32 | 288.32 | met on the schematic |
| Supply power, fast mode (1 MS/s) | at most 4 | 0.92492 | mW | tt | 0.92492 | 0.92492 | met on the schematic |
| Supply power, low-power mode (250 kS/s) | at most 1.1 | 0.29202 | mW | tt lp=1 | 0.29202 | 0.29202 | met on the schematic |
| Stretch: attenuation at fs/3 at typical | at least 50 | 77.109 | dB | tt | 77.109 | 77.109 | met on the schematic (stretch) |
| Stretch: THD at fs/20 | at most -70 | -77.843 | dBc | ff | -84.55 | -77.843 | met on the schematic (stretch) |
| Output samples against the ideal five-tap response of the sampled input, rms error relative to the ideal output | at most -30 | -40.77 | dB | tt | -40.77 | -40.77 | met on the schematic |
| Output samples against the ideal five-tap response, every corner | at most -30 | -39.048 | dB | ff | -41.052 | -39.048 | met on the schematic |
| Readout buffer differential loop phase margin, least over its phase configurations | at least 60 | 76.921 | deg | tt lp=1 | 76.921 | 79.37 | met on the schematic |
| Readout buffer common-mode loop phase margin, least over its phase configurations | at least 45 | 53.744 | deg | ss lp=1 | 53.744 | 60.366 | met on the schematic |
| Summing integrator differential loop phase margin, least over its phase configurations | at least 60 | 86.427 | deg | ff lp=1 | 86.427 | 87.252 | met on the schematic |
| Summing integrator common-mode loop phase margin, least over its phase configurations | at least 45 | 79.625 | deg | ss lp=0 | 79.625 | 86.185 | met on the schematic |
| Bias start-up from a 10 us supply ramp; no value unless the settled current matches the DC point and the start-up branch is off | at most 20 | 8.5167 | us | ss | 6.0082 | 8.5167 | met on the schematic |
| Real-number model against transistors, gain at fs/20, magnitude of the difference | at most 0.15 |  | dB |  |  |  | not measured |
| Self-checking sequencer bench around the model, mismatched samples | at most 0 |  |  |  |  |  | not measured |
| Output samples compared by the self-checking bench | at least 60 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routed sequencer: DRC, antenna and unrouted violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Input pair tail headroom, least of both amplifiers | at least 100 | 413.35 | mV | ss | 413.35 | 866.35 | met on the schematic |
| Largest switch time constant with its plate load, over its signal range | at most 2 | 1.1932 | ns | ss | 0.51738 | 1.1932 | met on the schematic |

The mismatch row ran eight fixed-seed samples at tt in fast mode. The noise figure is an estimate from .noise
of each phase configuration plus the sampled kT/C terms, since ngspice has no periodic noise analysis.

## Documents

- `doc/datasheet.rst`: characteristics per corner and mode, and the main plots.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met so far, with its cause and fix.
- `doc/crossings.rst`: the figures at the crossings of the specification's ranges, written by `doc/crossings.py`.

## Blocks

| cell | file | contents |
|---|---|---|
| rt_filter | cells/rt_filter.spice | top level, no devices of its own |
| rt_sampler | cells/rt_sampler.spice | input and readback transmission gates, lvt devices |
| rt_holdbank | cells/rt_holdbank.spice | six hold pairs of 0.75 pF, top-plate sample and read switches, buffer reset switches |
| rt_ota | cells/rt_ota.spice | folded cascode with lvt PMOS input pair and switched-capacitor CMFB, used as buffer and integrator |
| rt_taps | cells/rt_taps.spice | tap charge and dump switches, Cf reset gates, 1 pF output load a side |
| rt_array | cells/rt_array.spice | 48 unit cap_mim_m3_1 capacitors: taps 1-3-4-3-1 and Cf = 12 units a side |
| rt_bias | cells/rt_bias.spice | beta multiplier with DC-sensed start-up, 4:1 mirrors on lp, vcm divider with 12.7 pF |
| rt_phases | cells/rt_phases.spice | clock buffer, non-overlap generator, gated drivers |
| rt_sequencer | rtl/rt_sequencer.sv | slot counter, pointer, enables on both clock edges, valid, lp at frame boundaries |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | 0.8 Vppd differential, common mode vcm +- 50 mV |
| outp, outn | output | valid in slot 5 phi1 of each frame; sample at the falling clock edge of that slot |
| vcm | output | vdd/3, for the driving stage |
| clk | input | 6fs master clock |
| lp | input | low-power mode, through the sequencer; applied at a frame boundary |
| en_* | input | switch enables from rt_sequencer |

## Use

Two commands, from the repository root:

    make filter-tt      # builds the sequencer model and simulates the filter at tt, printing its figures
    make test           # the Python tests, then signoff run on each configuration, then signoff/pending

The crossings run outside CI, two simulations at a time with `make -j2`, and write `doc/crossings.rst`:

    make -j2 crossings-short    # switch, loop, startup, phases and noise benches at the five crossings
    make -j2 crossings-filter   # the filter at the crossings in both modes and at both input common modes
    make -j2 crossings          # both

`make test` is the test command that CI runs (`.ci/run` installs what it needs first).

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the
benches over the corners and mismatch samples, holds every figure to the specification's limits, plants the
faults and compares the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, with its reason.

## Notes

- CPU time of a filter run. In the CI run of the next note, with eight filter runs at a time on the 8 cores, ngspice gave
  1200 s of elapsed time for tt fast mode and 1513 s for tt low-power mode (the longest run was ss low-power
  mode, 1560 s). A tt fast-mode run that shared the cores with at most three others took about 16 minutes.
  Either way a run costs more than the plan's budget of 9 CPU minutes.
- CI wall time. `bash .ci/run` in a fresh clone beside the shared folder, with an empty HOME, took 2533 s
  (42 minutes) on this machine's 8 cores and ended in SIGNOFF OPEN with the table above. Its fourteen filter
  runs add up to about 300 minutes of ngspice time, so on 2 cores CI would take about 150 minutes, over CI's
  120-minute limit. CI under `taskset -c 0,1` was not run in this landing.
- Integration accuracy. THD at fs/20 at tt is -83.31 dBc at reltol 1e-4 (the signoff run above) and
  -83.35 dBc at reltol 1e-5 (`signoff sim signoff/rotatingtap.toml filter --corner tt --at lp=0 --samples 0`
  on a copy whose filter deck had only its reltol changed), 0.04 dB apart. The 1e-5 run took 3000 s and
  568,882 timepoints.
- Input common mode. At ss, -40 C, 1.62 V with the input common mode 50 mV under and over vcm
  (`signoff sim ... filter --corner ss --at lp=0 --at vicm_offset=-0.05,0.05 --samples 0`), the filter gave
  -0.580 and -0.580 dB at fs/20, THD -84.1 and -84.9 dBc, 75.0 and 75.0 dB at fs/3, and fir_error_db
  -41.05 and -41.05 dB.
- Capacitor array. The array bench measures the tap and Cf capacitances of rt_array a side by .ac currents
  and builds the differential weights from them. On the schematic (`signoff sim signoff/rt_array.toml array
  --corner C --samples 0`) the notch is below the printed resolution at tt, ss and ff, so `atten_db` reads
  its lower bound of 179.5 dB, and Cf is 1795.7, 2046.5 and 1563.3 fF. The capacitor-only mismatch run
  (`--corner tt --samples 64`) gives a standard deviation of Re and Im of H(fs/3)/H(DC) of 1.214 and 1.023
  times the predicted sigma_u/sqrt(48), with sigma_u = 5.43e-4 from the kit. Two other draws of 64 samples
  (`--seed 2`, `--seed 3`) gave 1.005 and 1.012, and 1.021 and 1.100. Over the 64 samples the spread of
  each tap group and Cf follows sigma_u/sqrt(units) within a factor of 0.92 to 1.20, as units drawn on
  their own do. The decks of samples 1 and 2, rerun with a print of every P-side unit, gave 24 different
  values in each.
- The noise bench takes the tap and Cf capacitances and the integrator-input parasitic of rt_array from the
  array deck run on the bench's own netlist, so the same code serves the schematic and the extracted array.
  On the schematic at tt it gives 288.32 uVrms, as the earlier reading of device names and wire estimates did.
- Phase generator. The rows phases_gap and phases_lead came after the run above. `signoff sim
  signoff/rotatingtap.toml phases --corner tt` (then ss and ff) gave a least non-overlap gap of 3.938, 5.709
  and 3.233 ns and a least early lead of 1.035, 1.536 and 0.8453 ns, against 2 and 0.5 ns.
- The measured supply power counts rt_filter's own supply. The sequencer runs in d_cosim and its power is
  not counted.
