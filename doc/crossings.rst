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
  NAME --at vdd=V --at temp=T``, with the crossing's own supply and temperature, which runs the loop bench at
  lp = 0 and 1;
- filter: ``signoff sim crossings/rotatingtap_crossings.toml filter --corner NAME --samples 0 --at record=0
  --at lp=0 --at vdd=V --at temp=T`` (or ``lp=1``), the full record in both modes, and with ``--at
  vicm_offset=-0.05`` or ``0.05`` for the input common mode.

Every figure here comes from the netlists that signoff labels schematic, since some blocks are still
schematics: rt_array, rt_ota, rt_sampler from their extractions, since the sign-off configuration gives them a
layout, and every other block from its schematic, with junction areas and estimated wire loads.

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
     - 70.0029
     - 75.2935
     - 67.8782
     - 75.6748
     - 67.88
     - at least 40; stretch at least 50 (typical)
     - none
   * - filter
     - ``filter.atten_db`` (dB), lp = 1
     - 74.8676
     - 82.9201
     - 71.6394
     - 82.8005
     - 73.7263
     - at least 40
     - none
   * - filter
     - ``filter.fir_error_db`` (dB), lp = 0
     - -57.5331
     - -61.0572
     - -58.0169
     - -68.2347
     - -56.3363
     - at most -30
     - at most -40
   * - filter
     - ``filter.gain_db`` (dB), lp = 0
     - -0.492183
     - -0.510545
     - -0.493312
     - -0.501146
     - -0.490527
     - -0.75 to -0.25
     - -0.6 to -0.4
   * - filter
     - ``filter.power_mw`` (mW), lp = 0
     - 0.795209
     - 1.2092
     - 0.886129
     - 0.79807
     - 1.17791
     - at most 4 (typical)
     - none
   * - filter
     - ``filter.power_mw`` (mW), lp = 1
     - 0.249861
     - 0.372947
     - 0.268976
     - 0.246586
     - 0.37278
     - at most 1.1 (typical)
     - none
   * - filter
     - ``filter.thd_db`` (dBc), lp = 0
     - -84.7652
     - -79.3311
     - -86.4352
     - -95.0495
     - -89.4301
     - at most -60; stretch at most -70
     - at most -60; stretch at most -70
   * - loop
     - ``loop.booster_pm_deg`` (deg), lp = 0
     - 87.4262
     - 89.0883
     - 88.9886
     - 87.5984
     - 88.5537
     - none
     - at least 60
   * - loop
     - ``loop.booster_pm_deg`` (deg), lp = 1
     - 86.7067
     - 87.0422
     - 87.5061
     - 86.7603
     - 86.8064
     - none
     - at least 60
   * - loop
     - ``loop.buffer_cm_pm_deg`` (deg), lp = 0
     - 69.2183
     - 71.822
     - 69.6577
     - 77.1565
     - 71.1188
     - at least 45
     - none
   * - loop
     - ``loop.buffer_cm_pm_deg`` (deg), lp = 1
     - 73.2015
     - 77.5661
     - 72.9236
     - 72.0211
     - 76.1317
     - at least 45
     - none
   * - loop
     - ``loop.buffer_pm_deg`` (deg), lp = 0
     - 79.3421
     - 79.2278
     - 78.9543
     - 77.3125
     - 80.9049
     - at least 60
     - none
   * - loop
     - ``loop.buffer_pm_deg`` (deg), lp = 1
     - 79.3933
     - 80.9927
     - 80.2127
     - 79.145
     - 81.3272
     - at least 60
     - none
   * - loop
     - ``loop.cascode_room_mv`` (mV)
     - 289.925
     - 54.8039
     - 72.0093
     - 158.249
     - 202.58
     - none
     - at least 50
   * - loop
     - ``loop.integrator_cm_pm_deg`` (deg), lp = 0
     - 85.646
     - 85.6149
     - 83.6477
     - 81.1604
     - 86.0105
     - at least 45
     - none
   * - loop
     - ``loop.integrator_cm_pm_deg`` (deg), lp = 1
     - 86.2575
     - 86.5895
     - 86.1103
     - 84.9302
     - 85.9001
     - at least 45
     - none
   * - loop
     - ``loop.integrator_pm_deg`` (deg), lp = 0
     - 85.5783
     - 85.4727
     - 85.7814
     - 85.159
     - 85.7972
     - at least 60
     - none
   * - loop
     - ``loop.integrator_pm_deg`` (deg), lp = 1
     - 85.0692
     - 85.0831
     - 85.1953
     - 85.0217
     - 85.0922
     - at least 60
     - none
   * - loop
     - ``loop.ota_gain_db`` (dB)
     - 73.5373
     - 67.6162
     - 70.5295
     - 72.4442
     - 71.3317
     - none
     - at least 66; stretch at least 70
   * - loop
     - ``loop.ota_gain_db`` (dB), lp = 0
     - 73.5373
     - 67.6162
     - 70.5295
     - 72.4442
     - 71.3317
     - none
     - at least 66; stretch at least 70
   * - loop
     - ``loop.ota_gain_peak_db`` (dB)
     - 73.3927
     - 61.9328
     - 67.105
     - 71.8736
     - 70.4463
     - none
     - at least 60; stretch at least 64
   * - loop
     - ``loop.ota_gain_peak_db`` (dB), lp = 0
     - 73.3927
     - 61.9328
     - 67.105
     - 71.8736
     - 70.4463
     - none
     - at least 60; stretch at least 64
   * - loop
     - ``loop.tail_room_mv`` (mV), lp = 0
     - 630.582
     - 637.71
     - 525.967
     - 358.937
     - 936.775
     - none
     - at least 100
   * - noise
     - ``noise.out_uvrms`` (uVrms)
     - 234.61
     - 352.72
     - 318.12
     - 259.33
     - 321.52
     - at most 300 (typical)
     - none
   * - phases
     - ``phases.gap_ns`` (ns)
     - 3.165
     - 4.533
     - 5.653
     - 5.567
     - 3.172
     - none
     - at least 2
   * - phases
     - ``phases.lead_ns`` (ns)
     - 0.8888
     - 1.271
     - 1.563
     - 1.61
     - 0.8799
     - none
     - at least 0.5
   * - startup
     - ``startup.startup_us`` (us)
     - 9.00983
     - 9.83577
     - 10.5915
     - 10.6349
     - 8.47234
     - at most 20
     - at most 20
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
     - 75.3104
     - 75.2946
     - 67.9161
     - 67.8361
     - at least 40; stretch at least 50 (typical)
     - none
   * - filter
     - ``filter.fir_error_db`` (dB), lp = 0
     - -61.1583
     - -60.9441
     - -58.0368
     - -57.973
     - at most -30
     - at most -40
   * - filter
     - ``filter.gain_db`` (dB), lp = 0
     - -0.510465
     - -0.510636
     - -0.493302
     - -0.493308
     - -0.75 to -0.25
     - -0.6 to -0.4
   * - filter
     - ``filter.power_mw`` (mW), lp = 0
     - 1.20892
     - 1.2095
     - 0.885848
     - 0.886402
     - at most 4 (typical)
     - none
   * - filter
     - ``filter.thd_db`` (dBc), lp = 0
     - -79.3219
     - -79.2806
     - -86.0857
     - -86.9446
     - at most -60; stretch at most -70
     - at most -60; stretch at most -70

Misses
------

No figure that was run misses a row that holds at every corner.

These figures are past a limit that binds at the typical corner alone:

- ``noise.out_uvrms`` is 352.72 uVrms at ff_hot_low_supply, against at most 300 (typical).
- ``noise.out_uvrms`` is 318.12 uVrms at ss_hot_low_supply, against at most 300 (typical).
- ``noise.out_uvrms`` is 321.52 uVrms at ff_high_passives, against at most 300 (typical).
