Crossings
=========

The crossings are corners that the specification's supply and temperature ranges allow and that the three
sign-off corners do not visit: slow and cold at the highest supply, fast and hot at the lowest, slow and hot
at the lowest, and the passives at the far end from the transistors. Each block's shortest bench and the
filter in both modes run there once, outside CI, and the filter in fast mode also runs with the input common
mode at both ends of its range at the hot low-supply points.

.. list-table:: Crossing corners
   :header-rows: 1
   :widths: 30 15 15 10 20

   * - corner
     - transistors
     - temperature (C)
     - vdd (V)
     - resistors and capacitors
   * - ss_cold_high_supply
     - ss
     - -40
     - 1.98
     - high
   * - ff_hot_low_supply
     - ff
     - 105
     - 1.62
     - low
   * - ss_hot_low_supply
     - ss
     - 105
     - 1.62
     - high
   * - ss_low_passives
     - ss
     - -40
     - 1.62
     - low
   * - ff_high_passives
     - ff
     - 105
     - 1.98
     - high

Runs
----

The corners are in ``crossings/rotatingtap_crossings.toml``, which includes the sign-off configuration. ``make
crossings`` makes every run and then this document with ``doc/crossings.py``, and ``make crossings-short`` or
``make crossings-filter`` makes one half. Each run is one ``signoff sim`` with its own folder under
``build/crossings``:

- short benches: ``signoff sim crossings/rotatingtap_crossings.toml switch loop startup phases noise --corner
  NAME``, which runs the loop bench at lp = 0 and 1;
- filter: ``signoff sim crossings/rotatingtap_crossings.toml filter --corner NAME --samples 0 --at lp=0`` (or
  ``lp=1``), and with ``--at vicm_offset=-0.05`` or ``0.05`` for the input common mode.

Every figure here comes from the schematic netlists, with junction areas and estimated wire loads.

A cell reads "not run" where that run has not been made, and "no value" where the run gave no figure for the
row. A figure marked "miss" fails a row that holds at every corner. Limits marked typical bind at the typical
corner alone, and stretch limits gate nothing.

Results
-------

.. list-table:: Figures at the crossings
   :header-rows: 1
   :widths: 8 20 9 9 9 9 9 14 10

   * - bench
     - figure
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_hot_low_supply
     - ss_low_passives
     - ff_high_passives
     - specification's limit
     - project limit
   * - filter
     - ``filter.atten_db`` (dB), lp = 0
     - not run
     - not run
     - not run
     - not run
     - not run
     - at least 40; stretch at least 50 (typical)
     - none
   * - filter
     - ``filter.atten_db`` (dB), lp = 1
     - not run
     - not run
     - not run
     - not run
     - not run
     - at least 40
     - none
   * - filter
     - ``filter.fir_error_db`` (dB), lp = 0
     - not run
     - not run
     - not run
     - not run
     - not run
     - at most -30
     - none
   * - filter
     - ``filter.gain_db`` (dB), lp = 0
     - not run
     - not run
     - not run
     - not run
     - not run
     - -0.75 to -0.25
     - none
   * - filter
     - ``filter.power_mw`` (mW), lp = 0
     - not run
     - not run
     - not run
     - not run
     - not run
     - at most 4 (typical)
     - none
   * - filter
     - ``filter.power_mw`` (mW), lp = 1
     - not run
     - not run
     - not run
     - not run
     - not run
     - at most 1.1 (typical)
     - none
   * - filter
     - ``filter.thd_db`` (dBc), lp = 0
     - not run
     - not run
     - not run
     - not run
     - not run
     - at most -60; stretch at most -70
     - none
   * - loop
     - ``loop.buffer_cm_pm_deg`` (deg), lp = 0
     - 52.0117
     - 59.9325
     - 57.1084
     - 64.1922
     - 55.3447
     - at least 45
     - none
   * - loop
     - ``loop.buffer_cm_pm_deg`` (deg), lp = 1
     - 53.1086
     - 60.9906
     - 54.3988
     - 56.5229
     - 57.057
     - at least 45
     - none
   * - loop
     - ``loop.buffer_pm_deg`` (deg), lp = 0
     - 77.94
     - 77.4531
     - 78.3917
     - 76.1143
     - 79.7259
     - at least 60
     - none
   * - loop
     - ``loop.buffer_pm_deg`` (deg), lp = 1
     - 75.6848
     - 77.655
     - 77.8752
     - 75.9316
     - 78.2471
     - at least 60
     - none
   * - loop
     - ``loop.integrator_cm_pm_deg`` (deg), lp = 0
     - 84.574
     - 83.5355
     - 82.0601
     - 79.4221
     - 84.4391
     - at least 45
     - none
   * - loop
     - ``loop.integrator_cm_pm_deg`` (deg), lp = 1
     - 86.5137
     - 85.9325
     - 85.8738
     - 85.1372
     - 86.2324
     - at least 45
     - none
   * - loop
     - ``loop.integrator_pm_deg`` (deg), lp = 0
     - 86.9223
     - 86.8492
     - 87.2679
     - 86.5704
     - 87.3983
     - at least 60
     - none
   * - loop
     - ``loop.integrator_pm_deg`` (deg), lp = 1
     - 86.4378
     - 86.6397
     - 86.8748
     - 86.2606
     - 87.0686
     - at least 60
     - none
   * - loop
     - ``loop.tail_room_mv`` (mV)
     - 644.352
     - 631.46
     - 528.682
     - 377.474
     - 926.469
     - none
     - at least 100
   * - noise
     - ``noise.out_uvrms`` (uVrms)
     - 234.79
     - 350.32
     - 325.58
     - 260.33
     - 317.27
     - at most 300 (typical)
     - none
   * - phases
     - ``phases.gap_ns`` (ns)
     - 3.242
     - 4.628
     - 5.788
     - 5.709
     - 3.233
     - none
     - at least 2
   * - phases
     - ``phases.lead_ns`` (ns)
     - 0.8384
     - 1.224
     - 1.481
     - 1.536
     - 0.8454
     - none
     - at least 0.5
   * - startup
     - ``startup.startup_us`` (us)
     - 7.28508
     - 7.24689
     - 7.21579
     - 8.4691
     - 5.90915
     - at most 20
     - none
   * - switch
     - ``switch.tau_ns`` (ns)
     - 0.492813
     - 0.796965
     - 1.19072
     - 1.193193658
     - 0.517377
     - none
     - at most 2

.. list-table:: Filter in fast mode with the input common mode off vcm
   :header-rows: 1
   :widths: 8 20 10 10 10 10 14 10

   * - bench
     - figure
     - ff_hot_low_supply, -50 mV
     - ff_hot_low_supply, +50 mV
     - ss_hot_low_supply, -50 mV
     - ss_hot_low_supply, +50 mV
     - specification's limit
     - project limit
   * - filter
     - ``filter.atten_db`` (dB), lp = 0
     - not run
     - not run
     - not run
     - not run
     - at least 40; stretch at least 50 (typical)
     - none
   * - filter
     - ``filter.fir_error_db`` (dB), lp = 0
     - not run
     - not run
     - not run
     - not run
     - at most -30
     - none
   * - filter
     - ``filter.gain_db`` (dB), lp = 0
     - not run
     - not run
     - not run
     - not run
     - -0.75 to -0.25
     - none
   * - filter
     - ``filter.power_mw`` (mW), lp = 0
     - not run
     - not run
     - not run
     - not run
     - at most 4 (typical)
     - none
   * - filter
     - ``filter.thd_db`` (dBc), lp = 0
     - not run
     - not run
     - not run
     - not run
     - at most -60; stretch at most -70
     - none

Misses
------

No figure that was run misses a row that holds at every corner.

These figures are past a limit that binds at the typical corner alone:

- ``noise.out_uvrms`` is 350.32 uVrms at ff_hot_low_supply, against at most 300 (typical).
- ``noise.out_uvrms`` is 325.58 uVrms at ss_hot_low_supply, against at most 300 (typical).
- ``noise.out_uvrms`` is 317.27 uVrms at ff_high_passives, against at most 300 (typical).
