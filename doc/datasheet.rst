rotatingtap datasheet
=====================

rotatingtap is a fully differential five-tap switched-capacitor FIR channel-select filter on SKY130 with
H(z) = (1 + 3z^-1 + 4z^-2 + 3z^-3 + z^-4)/12. It samples at fs = 1 MS/s from a 6 MHz clock (fast mode) or
250 kS/s from 1.5 MHz (low-power mode), and places a zero at fs/3 and a double zero at fs/2.

Every figure below comes from the schematic netlists, with junction areas and estimated wire loads, and
the extracted unit array rt_array, which is the only drawn block. Figures marked "extracted" come from
rt_array's extraction alone. No figure comes from the model, which is not built yet. The run that made each
figure is named beside it.

Operation
---------

A frame is six slots of the master clock. In slot 5 the input is sampled onto the next free hold pair, the
output of the previous frame is presented, and Cf is reset. In slots 0 to 4 the readout buffer copies the
hold pair of age s onto tap capacitor C_s in phi1, and the integrator collects its charge in phi2. The
output y[n] = sum g_k x[n - k] is valid in slot 5 phi1 of frame n, one frame after x[n] was sampled, and a
next stage should sample it at the falling clock edge that ends that half slot.

After reset, ``valid`` rises once six samples have been taken. A change of ``lp`` is applied at a frame
boundary, and ``valid`` is held low while the pin and the applied mode differ, then for four frames and five
fresh samples. The clock must be changed together with ``lp``.

Electrical characteristics
--------------------------

.. list-table:: Filter bench, schematic netlists with the extracted rt_array, ``bash .ci/run`` in a fresh clone of commit 3e1ad43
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
     - 74.0
     - 74.8
     - 72.5
     - 69.3 to 83.0
   * - THD at fs/20, 0.8 Vppd
     - dBc
     - -83.2
     - -82.7
     - -79.1
     - -87.4
     - -88.4
     - -87.3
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
     - -0.0001
     - -0.0005
     - 0.0002
     - 0.0039
     - -19.2542 to 17.7998
   * - fs/3 input folded to DC
     - dBc
     - -97.3
     - -89.7
     - -89.2
     - -93.0
     - -115.6
     - -96.4
     - -74.7
     - -105.2 to -89.4
   * - fs/3 input folded to fs/6
     - dBc
     - -117.3
     - -122.9
     - -121.5
     - -113.5
     - -123.8
     - -117.3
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
with low resistors and capacitors. Fast mode runs at fs = 1 MS/s, low-power mode (lp) at 250 kS/s.

.. list-table:: Other benches, same run (schematic netlists with the extracted rt_array)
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

.. list-table:: rt_array alone, extracted, ``signoff run signoff/rt_array.toml`` in the same CI run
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

The predictor puts the mean fs/3 residual of the capacitor mismatch at sigma_u*sqrt(pi/96) of the DC gain,
with sigma_u = 5.4e-4 for one 8.5 x 8.5 um unit from the kit's MIM matching, which is about 9.8e-5 (-80 dB).
The noise estimate at ff, where the specification sets no limit, is higher than at tt (doc/crossings.rst).

Offsets are untrimmed, since the design has no trim. The offset figure is the differential output offset of
the fs/20 record in the named run; with fixed seeds it covers only the mismatch samples listed.

Plots
-----

The plots were drawn by ``doc/plots.py`` from the record of ``make filter-tt`` (tt, fast mode) in a fresh
clone of commit 322c181, whose array was the first drawing. That run read -0.603 dB at fs/20.

.. image:: filter_samples.png

Output samples of rt_filter (schematic, first drawing of the extracted array) against the ideal five-tap response of the sampled input, over the
fs/20 record and the fs/3 record.

.. image:: filter_frame.png

Buffer and integrator outputs over one frame: five reads and dumps, the output presented in slot 5 phi1,
then the Cf reset.

.. image:: filter_response_ideal.png

The ideal response of H(z), computed from its coefficients. It is neither a simulation nor a measurement.

Not characterised yet
---------------------

- The real-number model and its agreement with the transistors, and the full response that the model
  would sweep. The ideal response above stands in for it and is marked as such.
- Every block but rt_array is characterised on its schematic, since no other block is drawn.
- The tones that an fs/3 input folds to DC and fs/6 are printed by every filter run (fold_dc_dbc,
  fold_fs6_dbc), and the mismatch figures cover only the eight fixed-seed samples at tt.
