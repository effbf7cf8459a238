Crossings
=========

Each block's shortest bench was run once at each crossing of process, supply, temperature and passives that the sign-off corners leave out. These runs are made by ``make crossings``, never by CI. Every figure comes from the schematic, with the preamplifier extracted from its layout. The run was made on commit 05341f2.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdda
     - vddd
     - Temperature
     - Passives
   * - ``slow_cold``
     - ss
     - 1.7 V
     - 1.7 V
     - -40 C
     - high
   * - ``fast_hot_low``
     - ff
     - 1.7 V
     - 1.7 V
     - 85 C
     - low
   * - ``slow_passives_low``
     - ss
     - 1.7 V
     - 1.7 V
     - 85 C
     - low
   * - ``fast_passives_high``
     - ff
     - 1.9 V
     - 1.9 V
     - -40 C
     - high

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Bench
     - Covers
   * - ``gain``
     - preamplifier, shaper and discri: gain, peaking and the DC level table at 0 and 100 nA
   * - ``loops``
     - phase margin of the preamplifier and both shaper stages
   * - ``walk``
     - comparator timing from 1.5 to 10 fC at a 1 fC threshold
   * - ``trim``
     - trim DAC span and largest step
   * - ``sleep``
     - power-down of the bias, the comparator and the switch drivers
   * - ``power``
     - bias start, replica, switch drivers and sequencer through a whole wake-up, then the active power

Figures
-------

A range gives the least and the greatest value where the bench prints one for each leakage. A figure marked missed is outside the specification's limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Unit
     - ``slow_cold``
     - ``fast_hot_low``
     - ``slow_passives_low``
     - ``fast_passives_high``
   * - ``gain.gain_mv_fc``
     - at least 70, at most 130
     - mV/fC
     - 101.21 to 111.39
     - 74.416 to 79.329
     - 74.927 to 80.64
     - 105.8 to 115.85
   * - ``gain.peaking_ns``
     - recorded
     - ns
     - 25.681
     - 24.267
     - 24.158
     - 25.142
   * - ``gain.threshold_fc``
     - recorded
     - fC
     - 1.0083
     - 1.177
     - 1.1244
     - 1.0197
   * - ``gain.level_in_0na``
     - recorded
     - V
     - 0.56926
     - 0.43703
     - 0.48926
     - 0.52007
   * - ``gain.level_out_0na``
     - recorded
     - V
     - 1.4325
     - 1.1787
     - 1.3051
     - 1.3128
   * - ``gain.level_follower_0na``
     - recorded
     - V
     - 0.68398
     - 0.55369
     - 0.61682
     - 0.6253
   * - ``gain.level_s1_gate_0na``
     - recorded
     - V
     - 0.67824
     - 0.57319
     - 0.62597
     - 0.62875
   * - ``gain.level_s1_0na``
     - recorded
     - V
     - 0.65339
     - 0.6578
     - 0.66567
     - 0.6437
   * - ``gain.level_s2_gate_0na``
     - recorded
     - V
     - 0.67631
     - 0.58194
     - 0.62992
     - 0.6299
   * - ``gain.level_s2_0na``
     - recorded
     - V
     - 0.74982
     - 0.33864
     - 0.51529
     - 0.58564
   * - ``gain.level_in_100na``
     - recorded
     - V
     - 0.56922
     - 0.43699
     - 0.48921
     - 0.52004
   * - ``gain.level_out_100na``
     - recorded
     - V
     - 1.4424
     - 1.1919
     - 1.3188
     - 1.322
   * - ``gain.level_follower_100na``
     - recorded
     - V
     - 0.6919
     - 0.56376
     - 0.6273
     - 0.63268
   * - ``gain.level_s1_gate_100na``
     - recorded
     - V
     - 0.67922
     - 0.57475
     - 0.62767
     - 0.62961
   * - ``gain.level_s1_100na``
     - recorded
     - V
     - 0.62424
     - 0.62241
     - 0.62928
     - 0.6163
   * - ``gain.level_s2_gate_100na``
     - recorded
     - V
     - 0.67497
     - 0.57949
     - 0.62783
     - 0.6286
   * - ``gain.level_s2_100na``
     - recorded
     - V
     - 0.83764
     - 0.44182
     - 0.62316
     - 0.66803
   * - ``loops.pm_preamp_deg``
     - at least 60
     - deg
     - 78.966
     - 72.203
     - 72.526
     - 78.647
   * - ``loops.pm_shaper1_deg``
     - at least 60
     - deg
     - 95.09
     - 101.48
     - 102.17
     - 94.282
   * - ``loops.pm_shaper2_deg``
     - at least 60
     - deg
     - 103.98
     - 97.63
     - 91.845
     - 109.72
   * - ``walk.walk_ns``
     - at most 15
     - ns
     - 8.5011 to 8.8572
     - 7.6905 to 7.9936
     - 7.8802 to 7.9931
     - 8.0007 to 8.451
   * - ``trim.span_fc``
     - at least 0.6
     - fC
     - 0.60926
     - 0.61315
     - 0.60938
     - 0.60814
   * - ``trim.step_fc``
     - at most 0.04
     - fC
     - 0.040377 (missed)
     - 0.041734 (missed)
     - 0.04133 (missed)
     - 0.041416 (missed)
   * - ``trim.span_fixed_fc``
     - recorded
     - fC
     - 0.62965
     - 0.73045
     - 0.69898
     - 0.62586
   * - ``trim.step_fixed_fc``
     - recorded
     - fC
     - 0.041794
     - 0.050537
     - 0.047848
     - 0.042691
   * - ``sleep.idd_ua``
     - at most 2
     - uA
     - 0.23777
     - 0.40988
     - 0.25576
     - 0.34439
   * - ``power.ready_us``
     - recorded
     - us
     - 1.5765
     - 1.5761
     - 1.5765
     - 1.576
   * - ``power.power_mw``
     - recorded
     - mW
     - 0.64578
     - 0.67944
     - 0.68217
     - 0.74484
