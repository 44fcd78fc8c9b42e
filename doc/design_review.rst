Design review
=============

The plan was reviewed before design against the specification alone, by working concrete cases through it
and recomputing its budgets. Each finding below keeps its failing case, the fix we took, and the run that
covers it. A run marked "in CI" is part of ``signoff run``; "outside CI" was run once with ``signoff sim`` and
its result is in the README notes; "not built yet" stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C, 1.62 V a common mode of 5/12 vdd leaves the lvt input pair's tail 50 to 100 mV, and an
       input common mode 0.1 V low turns it off.
     - high
     - One common mode, vcm = vdd/3, for input, outputs and virtual grounds, which keeps the reset switch
       across Cf. Input pairs in weak inversion, input common mode held to vcm +- 50 mV.
     - Project row ``tail_room`` (loop bench, both amplifiers, every corner, at least 100 mV), in CI. Filter
       runs at ss with the input common mode at vcm -50 mV and +50 mV, outside CI: -0.580 dB at fs/20 and
       75.0 dB at fs/3 in both (README notes).
   * - R2
     - Plain transmission gates at ss, -40 C, 1.62 V stop conducting near 0.75 V, inside the signal range.
     - medium
     - Only two gates a side carry signal (rt_sampler, lvt devices); every other switch selects a top plate
       at vcm with a regular-VT NMOS.
     - Project row ``switch_tau`` (switch bench, largest time constant of every switch kind with its plate
       load, every corner, at most 2 ns), in CI.
   * - R3
     - A fs/20 record that starts with the tone holds pre-tone samples, so an ideal filter reads -0.6 to
       -3.2 dB.
     - high
     - The tone runs from t = 0, with 6 fill frames before the 20 recorded.
     - ``tests/test_post.py``: the ideal response of the exact stimulus reads -0.503 +- 0.001 dB with THD
       under -100 dBc, and the same record without fill frames fails the gain window. In CI.
   * - R4
     - The margin at the largest tap hides the worst loads: Cf reset and the tap 0 read, and the buffer's
       common-mode loop in reset.
     - medium
     - Each loop figure is the least over every phase configuration, at both lp values.
     - Loop bench, rows ``buffer_pm``, ``buffer_cm_pm``, ``integrator_pm``, ``integrator_cm_pm``, in CI.
   * - R5
     - The SC CMFB control node has no DC path in .ac, so its level is set by leakage and the margin can read
       high on a dead bias.
     - medium
     - The control voltage is taken from a short transient and imposed through a 1 GH inductor; a
       configuration whose output common mode is more than 10 mV off stops the run, so no loop row gets a
       value.
     - Loop bench prints each configuration's output common mode. The planted fault
       ``cmfb_point_offset`` moves the imposed point by 50 mV and must withhold the margin, in CI.
   * - R6
     - A start-up that never turns off, or one that fails on a slow ramp, passes a figure that only asks the
       current to stop moving.
     - medium
     - startup_us is printed only if every ramp (100 ns, 10 us, 1 ms) and the dead core with the supply up
       settle within 5% of the running point with the start-up branch under 1% of the reference.
     - Row ``bias_startup`` and the planted fault ``startup_never_trips``, in CI.
   * - R7
     - With no enable for the slot 5 phi1 buffer reset, the buffer runs open loop every frame.
     - medium
     - The buffer reset is phi2 or (phi1 and en_out), made in rt_phases.
     - Filter bench prints buffer_reset_mv (target under 10 mV), in CI. The logic bench check of en_out is
       not built yet.
   * - R8
     - The CPU budget left out planted faults, the 2-core case and reltol 1e-4.
     - high
     - reltol 1e-4 in the filter bench, faults aimed at short benches, a budget per filter run.
     - CPU times and the reltol comparison are in the README notes, outside CI.
   * - R9
     - The noise estimate used loads the phases do not have and missed two terms.
     - medium
     - Cu = 150 fF, Ch = 0.75 pF, 1.5 pF a side on the integrator output in slot 5 phi1.
     - Noise bench prints its seven terms with their loads and feedback factors, row ``noise_out``, in CI.
   * - R10
     - At ff, 105 C, 1.62 V the output cascode leaves saturation at the negative peak.
     - medium
     - Output stacks sized for 0.3 V at that crossing.
     - Crossing runs by ``make crossings``, outside CI, in doc/crossings.rst. Project rows ``thd_hot_low``
       and ``cascode_room_hot`` at that crossing, in CI (F1).
   * - R11
     - Hold droop at ff, 105 C over 20 us in lp is about 0.4 mV, and floating top plates make leakage depend
       on the signal.
     - medium
     - Fixed-level switches are regular-VT NMOS.
     - Row ``atten_fs3_lp`` at ff and fir_error_db in lp, in CI.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Leaving low-power mode with the clock raised at once runs slots 1 to 5 at 6 MHz on a quarter of the
       current, and valid still rises in slot 5.
     - medium
     - The sequencer applies lp only at a frame boundary, holds valid low while the pin differs from the
       applied mode, and after a change keeps it low for four frames and five fresh samples.
     - Built in rtl/rt_sequencer.sv. The logic bench that checks it is not built yet.
   * - S2
     - A start-up that couples the supply edge kicks the core on a 10 us ramp but not on a 1 ms one, and
       only the 10 us ramp had a limit.
     - medium
     - startup_us is withheld unless all three ramps settle to the running point with the start-up branch
       off; its value is the 10 us ramp's. The start-up senses the zero-current state at DC.
     - Row ``bias_startup``, in CI.

Review of the first landing
---------------------------

The landed design was read cell by cell and the filter was run at points that CI does not visit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ff, 105 C, 1.62 V in fast mode THD at fs/20 is -61.8 dBc, and the amplifiers' outputs reach 0.33 V.
       The loop bench shows the NMOS cascodes 27.6 mV from triode at the negative peak there.
     - high
     - The vcn diode is 2 um wide (was 1.7 um), which gives the cascodes 52.1 mV and the sinks 61.8 mV at the
       crossing. THD there is -65.2 dBc. The common mode stays at vdd/3.
     - Project rows ``thd_hot_low`` (at most -60 dBc), its stretch row (-70 dBc, not met) and
       ``cascode_room_hot`` (at least 50 mV), at ff with vdd 1.62 V and 105 C, in CI. Crossing runs in
       doc/crossings.rst, outside CI.
   * - F2
     - A filter run costs 919 s in fast mode and 1149 s in lp at tt, over the 9 CPU minutes of the plan.
     - high
     - trtol = xtrtol = 10 and a TMAX of 10 ns (20 ns in lp), checked against reltol 1e-5 runs of the same
       netlist.
     - The CPU record in doc/design_notes.rst and the README notes, outside CI.
   * - F3
     - ``make filter-tt`` ran ten filter runs.
     - medium
     - It runs one fast-mode run at tt.
     - Run as a new user would, in a fresh clone (README notes).
   * - F4
     - The predictor of the mean fs/3 residual and its capacitor-only run were missing.
     - medium
     - rotatingtap.mismatch predicts sigma_u/sqrt(48) for Re and Im of H(fs/3)/H(DC) from the kit's MIM
       matching, and the array bench runs on the extracted array under mismatch.
     - Rows ``array_residual_re`` and ``array_residual_im`` (64 samples, sigma between 0.75 and 1.3) in
       signoff/rt_array.toml, and the predictor's tests, in CI.
   * - F5
     - The noise bench read rt_array by schematic device names and wire estimates.
     - medium
     - The noise bench measures the tap, Cf and Cf-top capacitances of whatever rt_array its netlist holds,
       with the array bench's code, and fails on a missing value.
     - Row ``noise_out`` on the extracted array, in CI.
   * - F6
     - rt_phases' non-overlap had no bench.
     - low
     - A phases bench of rt_phases with the real switch cells as its load.
     - Rows ``phases_gap`` (at least 2 ns) and ``phases_lead`` (at least 0.5 ns), in CI, and the crossings.
   * - F7
     - The extracted array's P and N halves differ by up to 20% in their parasitics, and the loop bench's
       differential injection, which assumed that the two modes do not mix, gave no margin in most
       configurations.
     - medium
     - The array is redrawn as two blocks, one the half-turn image of the other with the sides exchanged,
       so every P parasitic equals its N mirror. The loop bench also measures each differential loop with
       the common-mode loop held open at the sink gates, which gives the same figures on the schematic.
     - Row ``array_symmetry`` (largest P/N difference of the measured parasitics, at most 0.05 fF) in
       signoff/rt_array.toml, and rows ``buffer_pm`` and ``integrator_pm`` on the extracted array, in CI.

Review of the verification plan for the array, model and logic
---------------------------------------------------------------

The plan for the array, the model and the logic was read against the specification, the landed project and
the sign-off tool's rules before the work started.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - G1
     - An analog configuration for rt_array must include a locked limits file of its own name, and none
       existed, so its lock check could never pass.
     - A locked rt_array.limits.toml holds the kind, kit and corners and no rows. The array's rows are the
       project's.
     - The lock check of signoff/rt_array.toml, in CI.
   * - G2
     - A sample run has no mismatch-free weights, so the residual that mismatch adds could not be measured,
       and a routing residual of 1e-3 would swamp the predicted mean of 1e-4.
     - Each sample prints Re and Im of H(fs/3)/H(DC) over sigma_u/sqrt(48), and rows hold their standard
       deviation over 64 samples between 0.75 and 1.3.
     - Rows ``array_residual_re`` and ``array_residual_im``, in CI.
   * - G3
     - Extraction and the kit's mismatch see no gradient, so a unit off its centroid changed no figure and a
       layout fault could not be caught.
     - The centroid bench traces each unit's net in the built GDS and prints the largest group-centroid
       offset. The layout fault swaps two units.
     - Row ``array_centroid`` and fault ``array_centroid_swap``, in CI.
   * - G4
     - A rule of "no read older than five samples" cannot fail with six pairs, so a pointer slip passed every
       frame rule, and a model with its real gain error fails an output check held "within its noise".
     - The read pair in slot s must be exactly (p - s) mod 6. The logic bench runs the model with ideal
       parameters and compares each output within 1 uV at the documented latency. valid is held six frames
       after reset and nine after an lp change, as the RTL does.
     - Rows ``logic_bench`` and ``logic_checks`` and fault ``sequencer_read_behind``, in CI.
   * - G5
     - The model's planted fault would rerun the model bench at every corner, and the CI estimate was
       40 minutes against the 30-minute aim.
     - The model's own gain row runs at tt alone, and each bench's CPU minutes are recorded.
     - Row ``model_gain``, in CI. Fault ``ota_vcn_diode_wide`` draws the vcn diode short in layout and
       netlist and is caught by the gain row of rt_ota's own configuration, in CI. CPU record in the README
       notes.
   * - H1
     - The variant's held-output row asked for at most 0.4 mV of drift over the whole window, which the next
       stage's capacitor and each CMFB refresh exceed on a correct design.
     - The settled output at the end of every half slot of the window is held to its value at the end of
       slot 5 phi1, with the next stage's 0.5 pF switched on from the start of that half slot.
     - Not built yet: the decimating variant's hold row.
   * - H2
     - The CPU plan overflowed itself, and the variant's runs push CI into a third wave of filter runs.
     - Each landing records the filter run's CPU before and after its extractions, and each bench's CPU
       minutes. The lp filter runs drop the THD part of their record.
     - README notes, from the CI run. The lp record is not cut yet; the overrun is recorded there.
   * - H3
     - At 70 dB the loop bench's imposed CMFB point must be right to a few microvolts, which the clocked
       copy's transient cannot give, so loop rows would fail on a correct design.
     - The loop bench searches operating points for each amplifier's control voltage until its output common
       mode is within 0.5 mV of vcm (with the DC path's current where the path holds the outputs), prints the
       distance from the transient's value, and biases the peak-gain points the same way. The 10 mV window
       stays. The noise and model benches run the same search.
     - Loop bench at every corner, and fault ``cmfb_point_offset`` (50 mV added after the search), in CI.
   * - H4
     - In the variant an lp change always cuts one path's window.
     - Both valids clear at an applied lp change and return at the start of a whole window.
     - Not built yet: the variant's logic bench.
   * - H5
     - rt_tapsel's gate carries the signal and a plain gate is dead near 0.8 V at ss cold.
     - Built like rt_sampler's gates and held to the signal-gate budget.
     - Not built yet: the variant's switch bench rows.

Review of the landing of the drawn amplifier
--------------------------------------------

The landing of the boosted, drawn rt_ota and the drawn rt_sampler was read, and its CI was run again in a
fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - J1
     - CI took 43 to 59 minutes and 274 to 384 CPU minutes on 8 cores, against 30 minutes, and eleven of its
       fifteen filter runs judge only the fs/3 attenuation and the power.
     - Short record (``record = 1``) on the three rows that need no THD, at reltol 1e-3 against a recorded
       reltol 1e-5 run. Loop bench with far fewer operating points. Model and phases benches cut to what
       their rows and the model need.
     - Record 1 against record 0 at tt fast and tt lp, and the tolerance runs, in the design notes (Short
       filter record). The fresh-clone CI run under ``/usr/bin/time``, with each bench's CPU, in the README
       notes.
   * - J2
     - No planted circuit fault moved a figure of the model.
     - A circuit slip in a cell that the model bench simulates, planted in the filter configuration and caught
       by the model's own gain row at tt.
     - The fault in CI, with the model figure with and without it in the design notes.
   * - J3
     - The crossings had not been run on the boosted, drawn rt_ota and the drawn rt_sampler.
     - ``make crossings`` on the new tree, every block mended or its miss kept as a row or listed.
     - Crossings run, and the Crossings document regenerated from it.
   * - J4
     - The output noise estimate has 3.6% of margin at tt and grows with temperature, and no row judges it at
       the hot corners.
     - Noise at every corner and crossing printed in the crossings table and the datasheet. A design step
       needs its own work.
     - Crossings run, and noise bench runs at ss and ff outside CI, in the datasheet.

Start-up at the cold high-supply crossing
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - K1
     - At -40 C and 1.9 V or more rt_bias latched with its kick on, and uic ramps from the nodesets hid it.
     - The sense sinks to vss. Every transient starts from its own operating point.
     - Row ``bias_startup_cold_high``, in CI.
