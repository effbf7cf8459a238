Crossings
=========

Each block's shortest bench was run once at each crossing of process, supply, temperature and passives that the sign-off corners leave out. These runs are made by ``make crossings``, never by CI. Every figure comes from the schematic, with the preamplifier extracted from its layout. The run was made on commit e77d6a3.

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
     - 96.544 to 108.07
     - 76.314 to 81.674
     - 77.872 to 84.663
     - 98.962 to 110.12
   * - ``gain.peaking_ns``
     - recorded
     - ns
     - 30.525
     - 27.765
     - 27.267
     - 29.73
   * - ``gain.threshold_fc``
     - recorded
     - fC
     - 1.057
     - 1.1478
     - 1.0818
     - 1.0902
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
     - 0.5732
     - 0.62598
     - 0.62875
   * - ``gain.level_s1_0na``
     - recorded
     - V
     - 0.65339
     - 0.65784
     - 0.66568
     - 0.6437
   * - ``gain.level_s2_gate_0na``
     - recorded
     - V
     - 0.67619
     - 0.58267
     - 0.63016
     - 0.62998
   * - ``gain.level_s2_0na``
     - recorded
     - V
     - 0.75981
     - 0.307
     - 0.4999
     - 0.57966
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
     - 0.62423
     - 0.62243
     - 0.62928
     - 0.6163
   * - ``gain.level_s2_gate_100na``
     - recorded
     - V
     - 0.67471
     - 0.57981
     - 0.62783
     - 0.62853
   * - ``gain.level_s2_100na``
     - recorded
     - V
     - 0.85978
     - 0.42348
     - 0.62253
     - 0.67338
   * - ``loops.pm_preamp_deg``
     - at least 60
     - deg
     - 78.966
     - 72.219
     - 72.541
     - 78.639
   * - ``loops.pm_shaper1_deg``
     - at least 60
     - deg
     - 91.072
     - 95.573
     - 96.486
     - 90.151
   * - ``loops.pm_shaper2_deg``
     - at least 60
     - deg
     - 105.34
     - 113.01
     - 107.76
     - 107.28
   * - ``walk.walk_ns``
     - at most 15
     - ns
     - 10.11 to 10.492
     - 9 to 9.5165
     - 8.9941 to 9.3231
     - 9.4797 to 9.8851
   * - ``trim.span_fc``
     - at least 0.6
     - fC
     - 0.60791
     - 0.61225
     - 0.60941
     - 0.6105
   * - ``trim.step_fc``
     - at most 0.04
     - fC
     - 0.041067 (missed)
     - 0.041835 (missed)
     - 0.041573 (missed)
     - 0.04222 (missed)
   * - ``trim.span_fixed_fc``
     - recorded
     - fC
     - 0.65645
     - 0.70997
     - 0.67092
     - 0.66997
   * - ``trim.step_fixed_fc``
     - recorded
     - fC
     - 0.044498
     - 0.049589
     - 0.045842
     - 0.046394
   * - ``sleep.idd_ua``
     - at most 2
     - uA
     - 0.00031526
     - 0.037645
     - 0.0019738
     - 0.00041176
   * - ``power.ready_us``
     - recorded
     - us
     - 1.5782
     - 1.5782
     - 1.5782
     - 1.5782
   * - ``power.power_mw``
     - recorded
     - mW
     - 0.64548
     - 0.67939
     - 0.68223
     - 0.7446
