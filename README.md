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

RESULTS_TABLE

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
    make test           # the Python tests, then signoff run on signoff/rotatingtap.toml, then signoff/pending

`make test` is the test command that CI runs (`.ci/run` installs what it needs first).

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the
benches over the corners and mismatch samples, holds every figure to the specification's limits, plants the
faults and compares the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, with its reason.

## Notes

NOTES
