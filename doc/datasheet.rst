rotatingtap datasheet
=====================

rotatingtap is a fully differential five-tap switched-capacitor FIR channel-select filter on SKY130 with
H(z) = (1 + 3z^-1 + 4z^-2 + 3z^-3 + z^-4)/12. It samples at fs = 1 MS/s from a 6 MHz clock (fast mode) or
250 kS/s from 1.5 MHz (low-power mode), and places a zero at fs/3 and a double zero at fs/2.

Each figure says where it comes from:

- extracted blocks: the filter's transistors with the capacitance extractions of the three drawn blocks
  (rt_array, rt_ota and rt_sampler) and the schematics of the others, with junction areas and estimated wire
  loads (signoff labels these rows "on the schematic", because rt_holdbank, rt_taps, rt_bias and rt_phases
  are not drawn yet);
- extracted: one drawn block's extraction alone, or the routed sequencer with its extracted parasitics;
- model: rt_filter_model, the real-number SystemVerilog model in Icarus, with the block figures of a corner.

Unless a table names another run, its figures are from ``bash .ci/run`` in a fresh clone of commit
e944a7b beside the shared folder, with an empty HOME. The bias start-up figures are from the same command on
commit c903a01, after the start-up fix.

Operation
---------

A frame is six slots of the master clock. In slot 5 the input is sampled onto the next free hold pair, the
output of the previous frame is presented, and Cf is reset. In slots 0 to 4 the readout buffer copies the
hold pair of age s onto tap capacitor C_s in phi1, and the integrator collects its charge in phi2. The
output y[n] = sum g_k x[n - k] is presented in slot 5 phi1 of frame n, one frame after x[n] was sampled.

After reset, ``valid`` stays low for six frames. A change of ``lp_pin`` is synchronized, applied at the
next frame boundary, and then holds ``valid`` low for nine frames (four for the bias and CMFB to settle and
five fresh samples). The master clock must be changed together with ``lp_pin``. The design has no trim, so
every offset below is untrimmed.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 60

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog input
     - 0.8 Vppd differential, common mode vcm +- 50 mV
   * - outp, outn
     - analog output
     - presented in slot 5 phi1; sample at the falling clock edge that ends it
   * - vcm
     - analog output
     - vdd/3, the common mode for the driving stage
   * - clk
     - input
     - master clock, 6 MHz (fast mode) or 1.5 MHz (low-power mode)
   * - rst_n
     - input
     - sequencer reset, active low, synchronized inside
   * - lp_pin
     - input
     - low-power request, launched by a register on clk, synchronized inside
   * - valid
     - output
     - high in slot 5 phi1 when the presented output is good
   * - lp
     - output
     - applied mode, drives rt_bias, low while rst_n is asserted

Between rt_sequencer and rt_filter run en_read0..5, en_samp0..5, en_chg0..4, en_out (rising-edge
registers) and en_dump0..4, en_rst (falling-edge registers).

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - event
     - when
   * - input sample x[n]
     - on phi1e in slot 5 of frame n - 1, just before the clock falls
   * - output y[n] presented, ``valid`` and ``en_out`` high
     - slot 5 phi1 of frame n, from the rising clock edge
   * - output sampled by the next stage
     - falling clock edge that ends slot 5 phi1
   * - enables and ``valid`` settled
     - within 2 ns of their clock edge at the slow corner (flow figures below)
   * - first valid output after reset
     - slot 5 of frame 6, frame 0 starting at the third rising edge after rst_n is released
   * - first valid output after an applied mode change
     - nine frames after the frame boundary where the new mode is applied

Electrical characteristics
--------------------------

.. list-table:: Filter bench, extracted blocks, CI run of e944a7b
   :header-rows: 1

   * - figure
     - unit
     - tt
     - ss
     - ff
     - tt, lp
     - ss, lp
     - ff, lp
     - ff, 105 C, 1.62 V
     - tt, 8 mismatch samples
   * - gain at fs/20
     - dB
     - -0.497
     - -0.485
     - -0.505
     - -0.506
     - -0.499
     - -0.509
     - -0.511
     - -0.503 to -0.493
   * - attenuation at fs/3
     - dB
     - 72.1
     - 66.8
     - 77.9
     - 78.1
     - 71.4
     - 85.5
     - 75.3
     - 66.0 to 81.8
   * - THD at fs/20, 0.8 Vppd
     - dBc
     - -92.7
     - -81.5
     - -107.6
     - -94.8 (outside CI)
     - not in CI
     - not in CI
     - -79.3
     - not in CI
   * - error against the ideal response
     - dB
     - -62.3
     - -53.3
     - -69.3
     - -70.5 (outside CI)
     - not in CI
     - not in CI
     - -61.1
     - not in CI
   * - supply power
     - mW
     - 0.971
     - 0.587
     - 1.576
     - 0.301
     - 0.181
     - 0.495
     - 1.209
     - 0.933 to 1.045
   * - output offset, untrimmed
     - mV
     - 0.0098
     - 0.0086
     - 0.0111
     - 0.0306
     - -0.1286
     - 0.0094
     - 0.0112
     - -17.78 to 16.85
   * - fs/3 input folded to DC
     - dBc
     - -92.0
     - -78.5
     - -104.3
     - -82.5
     - -69.2
     - -102.0
     - -88.8
     - -82.1 to -63.0
   * - fs/3 input folded to fs/6
     - dBc
     - -101.3
     - -96.7
     - -103.8
     - -100.5
     - -84.3
     - -105.3
     - -99.7
     - -113.5 to -77.5
   * - buffer output in slot 5 phi1
     - mV
     - 0.0135
     - 3.5084
     - 0.0088
     - 0.0580
     - 2.3662
     - 0.0068
     - 0.0293
     - 0.062 to 1.455

Corners: tt is 1.8 V, 27 C; ss is 1.62 V, -40 C with high resistors and capacitors; ff is 1.98 V, 105 C
with low resistors and capacitors. Fast mode runs at fs = 1 MS/s, low-power mode (lp) at 250 kS/s. The
last column spans the eight fixed-seed mismatch samples, in which the kit varies every transistor and every
unit capacitor of the extracted array.

The lp columns and the mismatch samples come from the filter bench's short record (22 frames at reltol
1e-3), which gives the gain, attenuation, power, offset, fold tones and buffer residual but no THD and no
error against the ideal response. THD over the mismatch samples and in lp at ss and ff is no longer measured
in CI. The tt lp THD and error are from a full-record run outside CI on the tree of b31010c (design notes,
Short filter record). The short record fits its offset to six fs/20 outputs, and the offsets of the six hold
pairs, which differ by tens of microvolts in a mismatch sample, move that fit by up to about 0.3 mV. Its DC fold
figures therefore read -63.0 to -82.1 dBc over the mismatch samples, where the full records of the CI run of
e0b9acc read -87.6 to -105.0 dBc over the same samples, and -69.2 dBc at ss in lp, where the full record read
-84.3 dBc. The fs/6 fold does not depend on the offset.

Hold-bank mismatch
------------------

An fs/3 input folds to DC and to fs/6 through mismatch between the six hold pairs, which take the samples
in rotation. The filter bench measures both tones in the fs/3 record of every run, relative to the fs/3
input. The eight mismatch samples give:

.. list-table:: Mismatch samples at tt, fast mode, extracted blocks, short record, CI run of e944a7b
   :header-rows: 1

   * - sample
     - output offset (mV)
     - fs/3 folded to DC (dBc)
     - fs/3 folded to fs/6 (dBc)
     - attenuation at fs/3 (dB)
   * - 1
     - 8.68
     - -82.1
     - -113.5
     - 72.8
   * - 2
     - 16.85
     - -67.6
     - -87.9
     - 66.0
   * - 3
     - -4.02
     - -67.2
     - -79.2
     - 76.1
   * - 4
     - 9.90
     - -64.1
     - -78.3
     - 77.0
   * - 5
     - -8.66
     - -78.0
     - -86.0
     - 78.8
   * - 6
     - -13.51
     - -63.0
     - -77.5
     - 68.4
   * - 7
     - -17.78
     - -73.9
     - -78.4
     - 81.8
   * - 8
     - 10.87
     - -77.7
     - -91.2
     - 74.6

The offsets are untrimmed differential output offsets, fitted to the six fs/20 outputs of the short record.
Eight fixed-seed samples show their spread, not a yield.

Amplifier
---------

rt_ota is a folded cascode with an lvt PMOS input pair, NMOS cascodes held by two gain boosters, long-channel
PMOS sources and cascodes, and a switched-capacitor CMFB. Each booster holds its folding node at the folding
level of the CMFB reference branch, with its crossover near 5 MHz, under the main loops' 20 to 100 MHz. The
loop bench gives the open-loop gain at the amplifier's pins in every read (buffer) and every dump
(integrator), at zero output and at the 0.4 V differential peaks, each point biased by its own search of the
CMFB control voltage.

.. list-table:: Open-loop gain and booster margin, extracted rt_ota, CI run
   :header-rows: 1

   * - figure
     - source
     - tt
     - ss
     - ff
     - ff, 105 C, 1.62 V
   * - least of reads and dumps, zero output
     - loop bench, filter's cells
     - 72.7 dB
     - 71.5 dB
     - 71.0 dB
     - 67.6 dB
   * - least of reads and dumps, 0.4 V peaks
     - loop bench, filter's cells
     - 72.0 dB
     - 71.2 dB
     - 69.5 dB
     - 61.9 dB
   * - same, low-power mode, zero output and peaks
     - loop bench, filter's cells
     - 69.2 and 69.0 dB
     - 66.3 and 66.2 dB
     - 69.9 and 69.6 dB
     - not run
   * - read configuration alone, zero output
     - ``signoff run signoff/rt_ota.toml``
     - 72.7 dB
     - 71.5 dB
     - 71.0 dB
     - not run
   * - read configuration alone, 0.4 V peaks
     - ``signoff run signoff/rt_ota.toml``
     - 72.0 dB
     - 71.1 dB
     - 69.5 dB
     - not run
   * - booster loop phase margin, least of both modes
     - loop bench, filter's cells
     - 86.9 deg
     - 86.6 deg
     - 87.2 deg
     - 89.1 deg

The gain rows hold fast mode, where the amplifiers carry their full current. In low-power mode the bias
is a quarter, and the least gain is 66.2 dB at ss. At the crossing the NMOS cascodes keep 54.8 mV over
Vdsat at the negative peak, and the gain at the peaks falls to 61.9 dB against the 64 dB stretch.

Drawn blocks
------------

.. list-table:: Drawn blocks, ``signoff run`` of each block's configuration in the CI run
   :header-rows: 1

   * - block
     - area
     - DRC (KLayout and Magic) and LVS
     - its own row
   * - rt_array
     - 24,611 um2
     - pass
     - DC weight 0.99987 to 0.99990 (0.999 to 1.001), and the centroid, notch, symmetry and mismatch rows
   * - rt_ota
     - 7,247 um2
     - pass
     - open-loop gain in the read configuration, at least 71.0 dB at zero output (66 dB) and 69.5 dB at the
       peaks (60 dB)
   * - rt_sampler
     - 362 um2
     - pass
     - largest gate time constant 0.99 ns at ss (2 ns)

.. image:: rt_ota_layout.png

rt_ota (``make layout-plot``), drawn from units of one finger, its P and N halves mirror images about the
vertical centre line, with the input quad at the centre and the MIM capacitors of the CMFB at the bottom.

.. image:: rt_sampler_layout.png

rt_sampler (``make layout-plot``): PMOS above NMOS, the readback gates next to the centre line, P and N
mirror images.

Model
-----

rt_filter_model takes its amplifier gains, settling, capacitors and noise from block runs of the model bench
at each corner, and the bench compares its gain at fs/20 with a 14-frame transistor record of its own (8
fitted outputs). The specification asks for agreement within 0.15 dB.

.. list-table:: Model against transistors, fs/20, 0.8 Vppd, CI run
   :header-rows: 1

   * - figure
     - source
     - tt
     - ss
     - ff
   * - gain, model
     - model
     - -0.505 dB
     - -0.508 dB
     - -0.505 dB
   * - gain, transistors
     - extracted blocks
     - -0.497 dB
     - -0.486 dB
     - -0.505 dB
   * - difference
     - model and extracted blocks
     - 0.007 dB
     - 0.022 dB
     - 0.000 dB
   * - buffer open-loop gain, zero output and 0.4 V peak
     - extracted blocks
     - 4050 and 3764
     - 3538 and 3393
     - 3382 and 2884
   * - integrator open-loop gain, zero output and 0.4 V peak
     - extracted blocks
     - 4231 and 3923
     - 3692 and 3537
     - 3501 and 2971
   * - buffer and integrator crossover
     - extracted blocks
     - 69.6 and 21.8 MHz
     - 57.6 and 17.3 MHz
     - 82.8 and 27.1 MHz
   * - integrator settling residual
     - extracted blocks
     - 1.9e-05
     - 1.8e-04
     - 1.3e-06

The gains here are means over the reads or the dumps, as the model takes them, where the loop bench's rows
take the least.

The full response and a long-record THD come from the model alone. ``make model-sweep`` on commit 547017a
ran the model bench at tt and then swept 65 coherent frequencies from DC to fs/2 on the model.

.. image:: model_response.png

.. include:: model_sweep.rst

.. list-table:: Other benches, extracted blocks
   :header-rows: 1

   * - figure
     - least or worst
     - where
     - bench and run
   * - output noise to fs/2 (estimate)
     - 289.2 uVrms
     - tt
     - noise, CI run
   * - bias start-up from a 10 us ramp, from zero
     - 10.6 us
     - ss
     - startup, CI run of c903a01
   * - bias start-up from a 10 us ramp, -40 C and 1.98 V
     - 9.0 us
     - ss
     - startup, CI run of c903a01
   * - buffer phase margin, differential and common mode
     - 79.6 and 70.4 deg
     - ss and tt, fast mode
     - loop, CI run
   * - integrator phase margin, differential and common mode
     - 85.0 and 80.3 deg
     - ff lp and ss, fast mode
     - loop, CI run
   * - input pair tail headroom
     - 396 mV
     - ss, fast mode
     - loop, CI run
   * - NMOS cascode room at the negative output peak
     - 54.8 mV
     - ff, 105 C, 1.62 V
     - loop, CI run
   * - largest switch time constant
     - 1.19 ns
     - ss
     - switch, CI run
   * - least non-overlap gap and early lead
     - 3.17 and 0.88 ns
     - ff
     - phases, CI run

.. list-table:: rt_array alone, extracted, ``signoff run signoff/rt_array.toml``, CI run
   :header-rows: 1

   * - figure
     - value
     - where
   * - fs/3 attenuation of the measured weights
     - 95.6 dB (least)
     - ff
   * - sum of the tap capacitances over Cf
     - 0.99987 to 0.99990
     - ff to ss
   * - largest group-centroid offset in the GDS
     - 0 um
     - layout
   * - largest P/N parasitic difference
     - 0 fF
     - every corner
   * - sigma of Re and Im of H(fs/3)/H(DC), over the predicted sigma_u/sqrt(48)
     - 1.050 and 0.980
     - tt, 64 samples
   * - area
     - 24,611 um2
     - layout

.. list-table:: Sequencer, CI run
   :header-rows: 1

   * - figure
     - value
     - source
   * - self-checking bench: failures and outputs compared within 1 uV
     - 0 and 96
     - RTL and ideal model in Icarus
   * - outputs unknown in the reset test
     - 0
     - RTL in Icarus
   * - routed block: DRC, antenna and unrouted violations
     - 0
     - routed layout, sky130hd
   * - worst setup slack, slow and fast corners, 5% derate
     - 0.224 ns (slow)
     - extracted, routed layout
   * - worst hold slack, slow and fast corners, 5% derate
     - 0.208 ns (fast)
     - extracted, routed layout

The predictor puts the mean fs/3 residual of the capacitor mismatch at sigma_u*sqrt(pi/96) of the DC gain,
with sigma_u = 5.4e-4 for one 8.5 x 8.5 um unit from the kit's MIM matching, which is about 9.8e-5 (-80 dB).
The output noise estimate (schematic blocks with the extracted rt_array, rt_ota and rt_sampler) rises with
temperature, and the specification sets its limit at tt alone:

.. list-table:: Output noise to fs/2, estimate
   :header-rows: 1

   * - corner
     - uVrms
     - run
   * - tt, 1.8 V, 27 C
     - 289.2
     - noise, CI run
   * - ss, 1.62 V, -40 C
     - 240.9
     - noise, ``signoff sim`` on b31010c
   * - ff, 1.98 V, 105 C
     - 346.5
     - noise, ``signoff sim`` on b31010c
   * - ss, 1.98 V, -40 C, high passives
     - 234.6
     - crossings run on 404fdf5
   * - ff, 1.62 V, 105 C, low passives
     - 352.7
     - crossings run on 404fdf5
   * - ss, 1.62 V, 105 C, high passives
     - 318.1
     - crossings run on 404fdf5
   * - ss, 1.62 V, -40 C, low passives
     - 259.3
     - crossings run on 404fdf5
   * - ff, 1.98 V, 105 C, high passives
     - 321.5
     - crossings run on 404fdf5

Crossings
---------

``make -j7 crossings`` ran the filter (full record, both modes) and the short benches once at the crossings
of the specification's ranges, on commit 404fdf5, with the extracted rt_array, rt_ota and rt_sampler and the
other blocks as schematics. Every row that holds at every corner is met there, the bias start-up included
(8.5 to 10.6 us). The Crossings document has every figure.

.. list-table:: Filter in fast mode at the crossings, extracted blocks
   :header-rows: 1

   * - crossing
     - gain at fs/20 (dB)
     - attenuation at fs/3 (dB)
     - THD (dBc)
     - error against the ideal response (dB)
   * - ss, -40 C, 1.98 V, high passives
     - -0.492
     - 70.0
     - -84.8
     - -57.5
   * - ff, 105 C, 1.62 V, low passives
     - -0.511
     - 75.3
     - -79.3
     - -61.1
   * - ss, 105 C, 1.62 V, high passives
     - -0.493
     - 67.9
     - -86.4
     - -58.0
   * - ss, -40 C, 1.62 V, low passives
     - -0.501
     - 75.7
     - -95.0
     - -68.2
   * - ff, 105 C, 1.98 V, high passives
     - -0.491
     - 67.9
     - -89.4
     - -56.3

Plots
-----

The filter plots were drawn by ``doc/plots.py`` from the record of ``make filter-tt`` (tt, fast mode) in a
fresh clone of commit 322c181, whose array was the first drawing. That run read -0.603 dB at fs/20.

.. image:: filter_samples.png

Output samples of rt_filter (schematic, first drawing of the extracted array) against the ideal five-tap
response of the sampled input, over the fs/20 record and the fs/3 record.

.. image:: filter_frame.png

Buffer and integrator outputs over one frame: five reads and dumps, the output presented in slot 5 phi1,
then the Cf reset.

.. image:: rt_array_layout.png

The drawn rt_array (``make layout-plot``).

.. image:: rt_sequencer_routed.png

The routed rt_sequencer on sky130hd (``make flow-plot``, commit 90c6165).
