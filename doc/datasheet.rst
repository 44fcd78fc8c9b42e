rotatingtap datasheet
=====================

rotatingtap is a fully differential five-tap switched-capacitor FIR channel-select filter on SKY130 with
H(z) = (1 + 3z^-1 + 4z^-2 + 3z^-3 + z^-4)/12. It samples at fs = 1 MS/s from a 6 MHz clock (fast mode) or
250 kS/s from 1.5 MHz (low-power mode), and places a zero at fs/3 and a double zero at fs/2.

Each figure says where it comes from:

- schematic: the transistor netlists of every block from their schematics, with junction areas and
  estimated wire loads, and the extracted unit array rt_array, which is the only drawn analog block
  (signoff labels these rows "on the schematic");
- extracted: rt_array's capacitance extraction alone, or the routed sequencer with its extracted parasitics;
- model: rt_filter_model, the real-number SystemVerilog model in Icarus, with the block figures of a corner.

Unless a table names another run, its figures are from ``bash .ci/run`` in a fresh clone of commit
97e5909 beside the shared folder, with an empty HOME.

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

.. list-table:: Filter bench, schematic, CI run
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
     - -0.633
     - -0.627
     - -0.656
     - -0.632
     - -0.630
     - -0.644
     - -0.704
     - -0.639 to -0.630
   * - attenuation at fs/3
     - dB
     - 75.1
     - 73.2
     - 75.0
     - 74.9
     - 74.1
     - 74.8
     - 72.5
     - 69.3 to 83.0
   * - THD at fs/20, 0.8 Vppd
     - dBc
     - -83.2
     - -82.7
     - -79.1
     - -87.6
     - -88.5
     - -87.1
     - -65.0
     - -87.1 to -75.1
   * - error against the ideal response
     - dB
     - -36.6
     - -37.0
     - -35.2
     - -36.7
     - -36.8
     - -35.9
     - -32.8
     - -36.8 to -36.2
   * - supply power
     - mW
     - 0.926
     - 0.519
     - 1.576
     - 0.292
     - 0.163
     - 0.512
     - 1.185
     - 0.879 to 0.963
   * - output offset, untrimmed
     - mV
     - 0.0005
     - -0.0001
     - 0.0016
     - 0.0004
     - 0.0001
     - -0.0005
     - 0.0039
     - -19.2542 to 17.7998
   * - fs/3 input folded to DC
     - dBc
     - -97.3
     - -89.7
     - -89.2
     - -93.7
     - -112.6
     - -95.2
     - -74.7
     - -105.2 to -89.4
   * - fs/3 input folded to fs/6
     - dBc
     - -117.3
     - -122.9
     - -121.5
     - -108.8
     - -126.7
     - -127.8
     - -116.9
     - -90.4 to -77.2
   * - buffer output in slot 5 phi1
     - mV
     - 0.0001
     - 0.0031
     - 0.0001
     - 0.0001
     - 0.0055
     - 0.0001
     - 0.0005
     - 0.0366 to 1.0889

Corners: tt is 1.8 V, 27 C; ss is 1.62 V, -40 C with high resistors and capacitors; ff is 1.98 V, 105 C
with low resistors and capacitors. Fast mode runs at fs = 1 MS/s, low-power mode (lp) at 250 kS/s. The
last column spans the eight fixed-seed mismatch samples, in which the kit varies every transistor and every
unit capacitor of the extracted array.

Hold-bank mismatch
------------------

An fs/3 input folds to DC and to fs/6 through mismatch between the six hold pairs, which take the samples
in rotation. The filter bench measures both tones in the fs/3 record of every run, relative to the fs/3
input. Without mismatch they stay under -89 dBc at the three corners in both modes, and the fold to DC
reads -74.7 dBc at the hot low-supply crossing. The eight mismatch samples give:

.. list-table:: Mismatch samples at tt, fast mode, schematic, CI run
   :header-rows: 1

   * - sample
     - output offset (mV)
     - fs/3 folded to DC (dBc)
     - fs/3 folded to fs/6 (dBc)
     - attenuation at fs/3 (dB)
   * - 1
     - -19.25
     - -102.8
     - -83.4
     - 75.9
   * - 2
     - 7.16
     - -101.8
     - -85.3
     - 69.3
   * - 3
     - -3.38
     - -105.2
     - -89.1
     - 73.0
   * - 4
     - 17.80
     - -89.4
     - -79.9
     - 74.4
   * - 5
     - -2.61
     - -101.1
     - -90.4
     - 70.4
   * - 6
     - 14.55
     - -91.8
     - -82.3
     - 70.8
   * - 7
     - -13.37
     - -97.1
     - -77.2
     - 76.4
   * - 8
     - -15.60
     - -99.5
     - -87.2
     - 83.0

The offsets are untrimmed differential output offsets of the fs/20 record. Eight fixed-seed samples show
their spread, not a yield.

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
     - -0.618 dB
     - -0.616 dB
     - -0.635 dB
   * - gain, transistors
     - schematic
     - -0.632 dB
     - -0.626 dB
     - -0.654 dB
   * - difference
     - model and schematic
     - 0.014 dB
     - 0.010 dB
     - 0.019 dB
   * - buffer open-loop gain, zero output and 0.4 V peak
     - schematic
     - 323 and 286
     - 319 and 288
     - 290 and 243
   * - integrator open-loop gain, zero output and 0.4 V peak
     - schematic
     - 324 and 287
     - 321 and 290
     - 291 and 244
   * - buffer and integrator crossover
     - schematic
     - 76.7 and 23.3 MHz
     - 58.0 and 16.9 MHz
     - 95.1 and 30.3 MHz
   * - integrator settling residual
     - schematic
     - 9.2e-06
     - 2.2e-04
     - 2.8e-07

The full response and a long-record THD come from the model alone. ``make model-sweep`` on commit 547017a
ran the model bench at tt and then swept 65 coherent frequencies from DC to fs/2 on the model.

.. image:: model_response.png

.. include:: model_sweep.rst

.. list-table:: Other benches, schematic, CI run
   :header-rows: 1

   * - figure
     - least or worst
     - where
     - bench
   * - output noise to fs/2 (estimate)
     - 271 uVrms
     - tt
     - noise
   * - buffer phase margin, differential and common mode
     - 80.4 and 65.9 deg
     - tt lp, ss lp
     - loop
   * - integrator phase margin, differential and common mode
     - 86.6 and 79.8 deg
     - ff lp, ss
     - loop
   * - input pair tail headroom
     - 414 mV
     - ss
     - loop
   * - NMOS cascode room at the negative output peak
     - 52.1 mV
     - ff, 105 C, 1.62 V
     - loop
   * - largest switch time constant
     - 1.19 ns
     - ss
     - switch
   * - least non-overlap gap and early lead
     - 3.23 and 0.85 ns
     - ff
     - phases
   * - bias start-up from a 10 us ramp
     - 8.5 us
     - ss
     - startup

.. list-table:: rt_array alone, extracted, ``signoff run signoff/rt_array.toml`` in the CI run
   :header-rows: 1

   * - figure
     - value
     - where
   * - fs/3 attenuation of the measured weights
     - 95.6 dB (least)
     - ff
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
The noise estimate at ff, where the specification sets no limit, is higher than at tt (doc/crossings.rst).

Crossings
---------

``make -j8 crossings`` ran the filter and the short benches once at the crossings of the specification's
ranges, on the tree of commit 892f258 (schematic, extracted array). That tree still decoded lp from the
slot register; the crossings were not run again after lp was registered. doc/crossings.rst has every
figure.

.. list-table:: Filter in fast mode at the crossings, schematic
   :header-rows: 1

   * - crossing
     - gain at fs/20 (dB)
     - attenuation at fs/3 (dB)
     - THD (dBc)
   * - ss, -40 C, 1.98 V
     - -0.603
     - 77.2
     - -92.7
   * - ff, 105 C, 1.62 V
     - -0.704
     - 72.5
     - -65.0
   * - ss, 105 C, 1.62 V
     - -0.654
     - 73.0
     - -71.4
   * - ss, -40 C, 1.62 V, low passives
     - -0.639
     - 75.2
     - -83.1
   * - ff, 105 C, 1.98 V, high passives
     - -0.634
     - 74.5
     - -83.0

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
