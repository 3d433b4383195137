Crossings
=========

This file is written by ``make crossings`` (``crossings/run.py``), so edit the script
rather than the file. Each block's shortest benches were run once on the schematics, outside
CI, at the crossings of the specification's ranges below. The corner names are those of
``crossings/kolra.toml``, and each table names the command that made it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN (V)
     - VDD18 (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - slow_hot
     - ss
     - 3.0
     - 1.62
     - 85
     - high
     - low
   * - fast_cold
     - ff
     - 3.6
     - 1.98
     - -40
     - low
     - high
   * - slow_cold_high_supply
     - ss
     - 3.6
     - 1.98
     - -40
     - high
     - low
   * - fast_hot_low_supply
     - ff
     - 3.0
     - 1.62
     - 85
     - low
     - high
   * - slow_passives_low
     - ss
     - 3.0
     - 1.62
     - -40
     - low
     - low
   * - fast_passives_high
     - ff
     - 3.6
     - 1.98
     - 85
     - high
     - high

switch_ron (power_stage)
------------------------

``signoff sim crossings/kolra.toml switch_ron --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/switch_ron``

.. list-table::
   :header-rows: 1

   * - Crossing
     - s1_ohm
     - s2_ohm
     - s4_ohm
   * - slow_hot
     - 37.48
     - 34.52
     - 31.55
   * - fast_cold
     - 20.48
     - 8.893
     - 17.43
   * - slow_cold_high_supply
     - 22.45
     - 10.45
     - 18.62
   * - fast_hot_low_supply
     - 33.6
     - 25.33
     - 28.77
   * - slow_passives_low
     - 26.49
     - 26.03
     - 20.86
   * - fast_passives_high
     - 29.01
     - 13.92
     - 25.54

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row switch_s1, missed: 37.4813 ohm (at most 30) at slow_hot; 6 values from 20.48 to 37.481, 2 outside
- row switch_s2, missed: 34.518 ohm (at most 30) at slow_hot; 6 values from 8.8927 to 34.518, 1 outside
- row switch_s4, missed: 31.5464 ohm (at most 30) at slow_hot; 6 values from 17.427 to 31.546, 1 outside

stage (power_stage)
-------------------

``signoff sim crossings/kolra.toml stage --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/stage``

.. list-table::
   :header-rows: 1

   * - Crossing
     - rout_ohm
     - energy_pj
   * - slow_hot
     - 94.74
     - 27.09
   * - fast_cold
     - 50.08
     - 40.48
   * - slow_cold_high_supply
     - 60.99
     - 39.02
   * - fast_hot_low_supply
     - 75.89
     - 28.15
   * - slow_passives_low
     - 73.33
     - 26.39
   * - fast_passives_high
     - 64.41
     - 41.6

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row stage_resistance, met on the schematic: 94.738 ohm (at most 100) at slow_hot; 6 values from 50.076 to 94.738

clock_gen (clock_gen)
---------------------

``signoff sim crossings/kolra.toml clock_gen --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/clock_gen``

.. list-table::
   :header-rows: 1

   * - Crossing
     - dead_time_ns
     - energy_pj
   * - slow_hot vdd=3.0 vdd18=1.62
     - 3.044
     - 27.27
   * - slow_hot vdd=3.0 vdd18=1.98
     - 2.972
     - 27.21
   * - slow_hot vdd=3.6 vdd18=1.62
     - 2.286
     - 39.8
   * - slow_hot vdd=3.6 vdd18=1.98
     - 2.183
     - 39.63
   * - fast_cold vdd=3.0 vdd18=1.62
     - 1.823
     - 27.63
   * - fast_cold vdd=3.0 vdd18=1.98
     - 1.786
     - 27.57
   * - fast_cold vdd=3.6 vdd18=1.62
     - 1.377
     - 40.61
   * - fast_cold vdd=3.6 vdd18=1.98
     - 1.319
     - 40.23
   * - slow_cold_high_supply vdd=3.0 vdd18=1.62
     - 2.441
     - 26.62
   * - slow_cold_high_supply vdd=3.0 vdd18=1.98
     - 2.337
     - 26.55
   * - slow_cold_high_supply vdd=3.6 vdd18=1.62
     - 1.806
     - 38.82
   * - slow_cold_high_supply vdd=3.6 vdd18=1.98
     - 1.669
     - 38.61
   * - fast_hot_low_supply vdd=3.0 vdd18=1.62
     - 2.276
     - 28.32
   * - fast_hot_low_supply vdd=3.0 vdd18=1.98
     - 2.243
     - 28.29
   * - fast_hot_low_supply vdd=3.6 vdd18=1.62
     - 1.745
     - 41.43
   * - fast_hot_low_supply vdd=3.6 vdd18=1.98
     - 1.684
     - 41.31
   * - slow_passives_low vdd=3.0 vdd18=1.62
     - 2.441
     - 26.62
   * - slow_passives_low vdd=3.0 vdd18=1.98
     - 2.337
     - 26.55
   * - slow_passives_low vdd=3.6 vdd18=1.62
     - 1.806
     - 38.82
   * - slow_passives_low vdd=3.6 vdd18=1.98
     - 1.669
     - 38.61
   * - fast_passives_high vdd=3.0 vdd18=1.62
     - 2.276
     - 28.32
   * - fast_passives_high vdd=3.0 vdd18=1.98
     - 2.243
     - 28.29
   * - fast_passives_high vdd=3.6 vdd18=1.62
     - 1.745
     - 41.43
   * - fast_passives_high vdd=3.6 vdd18=1.98
     - 1.684
     - 41.31
   * - slow_hot vdd=3.3
     - 2.602
     - 33.15
   * - fast_cold vdd=3.3
     - 1.515
     - 33.56
   * - slow_cold_high_supply vdd=3.3
     - 1.942
     - 32.25
   * - fast_hot_low_supply vdd=3.3
     - 1.966
     - 34.53
   * - slow_passives_low vdd=3.3
     - 2.063
     - 32.38
   * - fast_passives_high vdd=3.3
     - 1.916
     - 34.44

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row dead_time, met on the schematic: 1.3194 ns (at least 1) at fast_cold vdd=3.6 vdd18=1.98; 24 values from 1.3194 to 3.0441
- row grant_energy, met on the schematic: 34.5329 pJ (at most 35) at fast_hot_low_supply vdd=3.3; 6 values from 32.25 to 34.533

vdd18_sense (clock_gen)
-----------------------

``signoff sim crossings/kolra.toml vdd18_sense --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/vdd18_sense``

.. list-table::
   :header-rows: 1

   * - Crossing
     - sense_threshold_v
     - idle_threshold_v
   * - slow_hot
     - 0.7835
     - 0.8898
   * - fast_cold
     - 0.9175
     - 0.9597
   * - slow_cold_high_supply
     - 0.9785
     - 1.071
   * - fast_hot_low_supply
     - 0.7265
     - 0.7762
   * - slow_passives_low
     - 0.942
     - 1.062
   * - fast_passives_high
     - 0.767
     - 0.7808

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row vdd18_sense, met on the schematic: 1.07124 V (at most 1.62) at slow_cold_high_supply; 6 values from 0.77616 to 1.0712

divider_ratio (divider)
-----------------------

``signoff sim crossings/kolra.toml divider_ratio --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/divider_ratio``

.. list-table::
   :header-rows: 1

   * - Crossing
     - ratio_dc
     - ratio_error_pct
     - current_ua
   * - slow_hot
     - 0.8214
     - 0.4744
     - 0.7555
   * - fast_cold
     - 0.8214
     - 0.1589
     - 1.003
   * - slow_cold_high_supply
     - 0.8214
     - 0.4928
     - 0.8032
   * - fast_hot_low_supply
     - 0.8214
     - 0.1449
     - 0.9431
   * - slow_passives_low
     - 0.8214
     - 0.4884
     - 1.072
   * - fast_passives_high
     - 0.8214
     - 0.1452
     - 0.7064

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row divider_tracking, met on the schematic: 0.492776 % (at most 2) at slow_cold_high_supply; 6 values from 0.14492 to 0.49278
- row divider_current, missed on the schematic: 1.0723 uA (at most 1) at slow_passives_low; 6 values from 0.70636 to 1.0723, 2 outside

comparator_speed (comparator)
-----------------------------

``signoff sim crossings/kolra.toml comparator_speed --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/comparator_speed``

.. list-table::
   :header-rows: 1

   * - Crossing
     - decision_ns
     - power_uw
   * - slow_hot
     - 2.652
     - 9.652
   * - fast_cold
     - 1.283
     - 13.88
   * - slow_cold_high_supply
     - 1.737
     - 13.53
   * - fast_hot_low_supply
     - 2.063
     - 10.21
   * - slow_passives_low
     - 2.636
     - 9.13
   * - fast_passives_high
     - 1.492
     - 16.3

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row comparator_decision, missed on the schematic: 2.6523 ns (at most 2) at slow_hot; 6 values from 1.2832 to 2.6523, 3 outside

ldo_loop (ldo)
--------------

``signoff sim crossings/kolra.toml ldo_loop --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/ldo_loop``

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase_margin_deg
     - unity_gain_mhz
   * - slow_hot iload=10u
     - 53.32
     - 0.5728
   * - slow_hot iload=1m
     - 73.51
     - 1.526
   * - fast_cold iload=10u
     - 58.99
     - 0.7088
   * - fast_cold iload=1m
     - 62.96
     - 2.462
   * - slow_cold_high_supply iload=10u
     - 57.03
     - 0.9741
   * - slow_cold_high_supply iload=1m
     - 62.09
     - 3.029
   * - fast_hot_low_supply iload=10u
     - 58.6
     - 0.3061
   * - fast_hot_low_supply iload=1m
     - 74.18
     - 1.209
   * - slow_passives_low iload=10u
     - 58.43
     - 0.9748
   * - slow_passives_low iload=1m
     - 65.44
     - 2.81
   * - fast_passives_high iload=10u
     - 56.97
     - 0.2888
   * - fast_passives_high iload=1m
     - 69.34
     - 1.383
   * - slow_hot iload=30u
     - 54.54
     - 0.7496
   * - slow_hot iload=100u
     - 53.99
     - 1.003
   * - slow_hot iload=300u
     - 53.67
     - 1.395
   * - fast_cold iload=30u
     - 58.8
     - 0.9423
   * - fast_cold iload=100u
     - 56.51
     - 1.3
   * - fast_cold iload=300u
     - 54.39
     - 1.82
   * - slow_cold_high_supply iload=30u
     - 57.09
     - 1.205
   * - slow_cold_high_supply iload=100u
     - 55.03
     - 1.597
   * - slow_cold_high_supply iload=300u
     - 53.28
     - 2.224
   * - fast_hot_low_supply iload=30u
     - 58.55
     - 0.5185
   * - fast_hot_low_supply iload=100u
     - 56.95
     - 0.7857
   * - fast_hot_low_supply iload=300u
     - 55.91
     - 1.127
   * - slow_passives_low iload=30u
     - 57.38
     - 1.212
   * - slow_passives_low iload=100u
     - 54.85
     - 1.599
   * - slow_passives_low iload=300u
     - 53.58
     - 2.2
   * - fast_passives_high iload=30u
     - 57.7
     - 0.4952
   * - fast_passives_high iload=100u
     - 56.48
     - 0.7696
   * - fast_passives_high iload=300u
     - 54.95
     - 1.139

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row ldo_stability, met on the schematic: 53.3233 deg (at least 45) at slow_hot iload=10u; 12 values from 53.323 to 74.177
- row ldo_stability_sweep, met on the schematic: 53.2829 deg (at least 50) at slow_cold_high_supply iload=300u; 30 values from 53.283 to 74.177

ldo_psrr (ldo)
--------------

``signoff sim crossings/kolra.toml ldo_psrr --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/ldo_psrr``

.. list-table::
   :header-rows: 1

   * - Crossing
     - psrr_10k_db
     - psrr_1m_db
     - dropout_mv
   * - slow_hot
     - 39.77
     - 11.29
     - 79.23
   * - fast_cold
     - 55.14
     - 20.69
     - 41.04
   * - slow_cold_high_supply
     - 56.34
     - 22.36
     - 47.38
   * - fast_hot_low_supply
     - 39.47
     - 10.28
     - 67.79
   * - slow_passives_low
     - 50.03
     - 19.36
     - 50.65
   * - fast_passives_high
     - 45
     - 12.52
     - 64.84

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row ldo_rejection, missed on the schematic: 39.47367 dB (at least 40) at fast_hot_low_supply; 6 values from 39.474 to 56.336, 2 outside
- row ldo_rejection_1mhz, missed on the schematic: 10.27815 dB (at least 20) at fast_hot_low_supply; 6 values from 10.278 to 22.356, 4 outside
- row dropout, met on the schematic: 79.229 mV (at most 110) at slow_hot; 6 values from 41.037 to 79.229
- row dropout_slow, met on the schematic: 79.229 mV (at most 150) at slow_hot; 6 values from 41.037 to 79.229

Rows missed at the crossings
----------------------------

- row switch_s1, missed: 37.4813 ohm (at most 30) at slow_hot; 6 values from 20.48 to 37.481, 2 outside
- row switch_s2, missed: 34.518 ohm (at most 30) at slow_hot; 6 values from 8.8927 to 34.518, 1 outside
- row switch_s4, missed: 31.5464 ohm (at most 30) at slow_hot; 6 values from 17.427 to 31.546, 1 outside
- row divider_current, missed on the schematic: 1.0723 uA (at most 1) at slow_passives_low; 6 values from 0.70636 to 1.0723, 2 outside
- row comparator_decision, missed on the schematic: 2.6523 ns (at most 2) at slow_hot; 6 values from 1.2832 to 2.6523, 3 outside
- row ldo_rejection, missed on the schematic: 39.47367 dB (at least 40) at fast_hot_low_supply; 6 values from 39.474 to 56.336, 2 outside
- row ldo_rejection_1mhz, missed on the schematic: 10.27815 dB (at least 20) at fast_hot_low_supply; 6 values from 10.278 to 22.356, 4 outside

Failed runs
-----------

None.
