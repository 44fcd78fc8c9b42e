rotatingtap datasheet
=====================

rotatingtap is a fully differential five-tap switched-capacitor FIR channel-select filter on SKY130 with
H(z) = (1 + 3z^-1 + 4z^-2 + 3z^-3 + z^-4)/12. It samples at fs = 1 MS/s from a 6 MHz clock (fast mode) or
250 kS/s from 1.5 MHz (low-power mode), and places a zero at fs/3 and a double zero at fs/2.

Every figure below comes from the schematic, with junction areas and estimated wire loads, unless it is
marked otherwise. No figure here comes from the model or from an extracted layout, because neither exists
yet. The run that made each figure is named beside it.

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

.. list-table:: Filter bench, schematic, ``signoff run signoff/rotatingtap.toml``
   :header-rows: 1

   * - figure
     - unit
     - tt
     - ss
     - ff
     - tt, lp
     - ss, lp
     - ff, lp
     - tt, 8 mismatch samples
   * - gain at fs/20
     - dB
     - -0.583
     - -0.580
     - -0.601
     - -0.581
     - -0.584
     - -0.587
     - -0.585 to -0.580
   * - attenuation at fs/3
     - dB
     - 77.1
     - 75.0
     - 77.2
     - 76.5
     - 75.9
     - 77.0
     - 69.9 to 84.6
   * - THD at fs/20, 0.8 Vppd
     - dBc
     - -83.3
     - -84.5
     - -77.8
     - -90.4
     - -93.4
     - -89.5
     - -86.1 to -74.4
   * - error against the ideal response
     - dB
     - -40.8
     - -41.1
     - -39.0
     - -41.1
     - -40.7
     - -40.4
     - -41.1 to -40.5
   * - supply power
     - mW
     - 0.925
     - 0.518
     - 1.574
     - 0.292
     - 0.163
     - 0.512
     - 0.896 to 0.951
   * - output offset, untrimmed
     - mV
     - 0.0003
     - -0.0001
     - 0.0002
     - 0.0008
     - -0.0001
     - -0.0022
     - -18.0522 to 22.0771
   * - fs/3 input folded to DC
     - dBc
     - -96.0
     - -88.5
     - -86.5
     - -94.9
     - -115.0
     - -100.3
     - -111.8 to -89.4
   * - fs/3 input folded to fs/6
     - dBc
     - -127.2
     - -132.1
     - -113.3
     - -124.8
     - -111.4
     - -103.5
     - -88.3 to -76.3
   * - buffer output in slot 5 phi1
     - mV
     - 0.0000
     - 0.0018
     - 0.0000
     - 0.0000
     - 0.0018
     - 0.0000
     - 0.0426 to 1.0998

Corners: tt is 1.8 V, 27 C; ss is 1.62 V, -40 C with high resistors and capacitors; ff is 1.98 V, 105 C
with low resistors and capacitors. Fast mode runs at fs = 1 MS/s, low-power mode (lp) at 250 kS/s.

.. list-table:: Other benches, schematic, same run
   :header-rows: 1

   * - figure
     - least or worst
     - where
     - bench
   * - output noise to fs/2 (estimate)
     - 288 uVrms
     - tt
     - noise
   * - buffer phase margin, differential and common mode
     - 76.9 and 53.7 deg
     - tt lp, ss lp
     - loop
   * - integrator phase margin, differential and common mode
     - 86.4 and 79.6 deg
     - ff lp, ss
     - loop
   * - input pair tail headroom
     - 413 mV
     - ss
     - loop
   * - largest switch time constant
     - 1.19 ns
     - ss
     - switch
   * - bias start-up from a 10 us ramp
     - 8.5 us
     - ss
     - startup
   * - OTA supply current, fast and lp, each amplifier
     - 234 and 61 uA
     - tt
     - loop
   * - bias and vcm divider current
     - 39 uA
     - tt
     - startup


Offsets are untrimmed, since the design has no trim. The offset figure is the differential output offset of
the fs/20 record in the named run; with fixed seeds it covers only the mismatch samples listed.

Plots
-----

The plots were drawn by ``doc/plots.py`` from the record of the tt fast-mode filter run named under
Electrical characteristics.

.. image:: filter_samples.png

Output samples of rt_filter (schematic) against the ideal five-tap response of the sampled input, over the
fs/20 record and the fs/3 record.

.. image:: filter_frame.png

Buffer and integrator outputs over one frame: five reads and dumps, the output presented in slot 5 phi1,
then the Cf reset.

.. image:: filter_response_ideal.png

The ideal response of H(z), computed from its coefficients. It is neither a simulation nor a measurement.

Not characterised yet
---------------------

- The array layout, its extraction and the fs/3 notch with extracted capacitances.
- The real-number model and its agreement with the transistors.
- The filter at the crossings of the specification's ranges (ss cold at 1.98 V, ff hot at 1.62 V). The
  block benches have run there, and their figures are in the crossings document.
- The tones that an fs/3 input folds to DC and fs/6 are printed by every filter run (fold_dc_dbc,
  fold_fs6_dbc), but only eight mismatch samples at tt have been run.
