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
- filter: ``signoff sim crossings/rotatingtap_crossings.toml filter --corner NAME --samples 0 --at lp=0 --at
  vdd=V --at temp=T`` (or ``lp=1``), and with ``--at vicm_offset=-0.05`` or ``0.05`` for the input common
  mode.

Every figure here comes from the netlists that signoff labels schematic: each block from its schematic, with
junction areas and estimated wire loads, and rt_array from its extraction, since the sign-off configuration
gives it a layout.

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
     - 77.2365
     - 72.5279
     - 73.0231
     - 75.1513
     - 74.5238
     - at least 40; stretch at least 50 (typical)
     - none
   * - filter
     - ``filter.atten_db`` (dB), lp = 1
     - 77.1324
     - 72.4406
     - 73.2172
     - 74.2932
     - 74.5343
     - at least 40
     - none
   * - filter
     - ``filter.fir_error_db`` (dB), lp = 0
     - -38.8758
     - -32.8112
     - -35.3082
     - -36.2191
     - -36.5
     - at most -30
     - none
   * - filter
     - ``filter.gain_db`` (dB), lp = 0
     - -0.602693
     - -0.704266
     - -0.653558
     - -0.638566
     - -0.634195
     - -0.75 to -0.25
     - none
   * - filter
     - ``filter.power_mw`` (mW), lp = 0
     - 0.732744
     - 1.1852
     - 0.844597
     - 0.710855
     - 1.18554
     - at most 4 (typical)
     - none
   * - filter
     - ``filter.power_mw`` (mW), lp = 1
     - 0.234077
     - 0.376551
     - 0.260922
     - 0.221063
     - 0.390024
     - at most 1.1 (typical)
     - none
   * - filter
     - ``filter.thd_db`` (dBc), lp = 0
     - -92.7143
     - -65.0476
     - -71.3688
     - -83.074
     - -83.0355
     - at most -60; stretch at most -70
     - at most -60; stretch at most -70
   * - loop
     - ``loop.buffer_cm_pm_deg`` (deg), lp = 0
     - 64.7766
     - 68.8482
     - 65.3647
     - 72.155
     - 67.1704
     - at least 45
     - none
   * - loop
     - ``loop.buffer_cm_pm_deg`` (deg), lp = 1
     - 67.718
     - 71.7745
     - 67.145
     - 67.359
     - 69.5454
     - at least 45
     - none
   * - loop
     - ``loop.buffer_pm_deg`` (deg), lp = 0
     - 80.5118
     - 80.1446
     - 80.4223
     - 79.1764
     - 81.8095
     - at least 60
     - none
   * - loop
     - ``loop.buffer_pm_deg`` (deg), lp = 1
     - 79.404
     - 81.0046
     - 80.6931
     - 79.7401
     - 81.2311
     - at least 60
     - none
   * - loop
     - ``loop.cascode_room_mv`` (mV)
     - 286.494
     - 52.096
     - 78.0508
     - 164.104
     - 184.723
     - none
     - at least 50
   * - loop
     - ``loop.integrator_cm_pm_deg`` (deg), lp = 0
     - 84.8579
     - 83.8776
     - 82.4266
     - 79.4473
     - 84.6829
     - at least 45
     - none
   * - loop
     - ``loop.integrator_cm_pm_deg`` (deg), lp = 1
     - 86.7969
     - 86.3058
     - 86.184
     - 85.6017
     - 86.496
     - at least 45
     - none
   * - loop
     - ``loop.integrator_pm_deg`` (deg), lp = 0
     - 87.0131
     - 86.9411
     - 87.3251
     - 86.6969
     - 87.4744
     - at least 60
     - none
   * - loop
     - ``loop.integrator_pm_deg`` (deg), lp = 1
     - 86.6052
     - 86.8413
     - 87.0345
     - 86.4814
     - 87.2074
     - at least 60
     - none
   * - loop
     - ``loop.tail_room_mv`` (mV)
     - 645.067
     - 633.611
     - 530.274
     - 378.288
     - 928.276
     - none
     - at least 100
   * - noise
     - ``noise.out_uvrms`` (uVrms)
     - 220.61
     - 328.46
     - 298.87
     - 245.43
     - 296.22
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
     - 7.29113
     - 7.24689
     - 7.21579
     - 8.47008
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
     - 72.4558
     - 72.6347
     - 72.9856
     - 73.0452
     - at least 40; stretch at least 50 (typical)
     - none
   * - filter
     - ``filter.fir_error_db`` (dB), lp = 0
     - -32.8429
     - -32.7741
     - -35.3269
     - -35.2869
     - at most -30
     - none
   * - filter
     - ``filter.gain_db`` (dB), lp = 0
     - -0.703524
     - -0.705139
     - -0.653234
     - -0.653927
     - -0.75 to -0.25
     - none
   * - filter
     - ``filter.power_mw`` (mW), lp = 0
     - 1.18434
     - 1.18605
     - 0.843829
     - 0.845355
     - at most 4 (typical)
     - none
   * - filter
     - ``filter.thd_db`` (dBc), lp = 0
     - -64.9871
     - -65.0958
     - -71.1756
     - -71.5596
     - at most -60; stretch at most -70
     - at most -60; stretch at most -70

Misses
------

No figure that was run misses a row that holds at every corner.

These figures are past a limit that binds at the typical corner alone:

- ``noise.out_uvrms`` is 328.46 uVrms at ff_hot_low_supply, against at most 300 (typical).
