Crossings
=========

This file is written by ``make crossings`` (``crossings/run.py``), so edit the script
rather than the file. Each block's shortest benches were run once, outside
CI, at the crossings of the specification's ranges below, on the schematics and on the
extracted comparator. The corner names are those of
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
     - 1.045
     - 0.6878
   * - fast_cold
     - 0.8214
     - 0.6159
     - 0.9128
   * - slow_cold_high_supply
     - 0.8214
     - 1.07
     - 0.7312
   * - fast_hot_low_supply
     - 0.8214
     - 0.5969
     - 0.8586
   * - slow_passives_low
     - 0.8214
     - 1.062
     - 0.9763
   * - fast_passives_high
     - 0.8214
     - 0.5986
     - 0.643

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row divider_tracking, met on the schematic: 1.0696 % (at most 2) at slow_cold_high_supply; 6 values from 0.59694 to 1.0696
- row divider_current, met on the schematic: 0.9763 uA (at most 1) at slow_passives_low; 6 values from 0.64304 to 0.9763

comparator_speed (comparator)
-----------------------------

``signoff sim crossings/kolra.toml comparator_speed --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/comparator_speed``

.. list-table::
   :header-rows: 1

   * - Crossing
     - decision_ns
     - power_uw
   * - slow_hot
     - 1.863
     - 9.837
   * - fast_cold
     - 0.8975
     - 15
   * - slow_cold_high_supply
     - 1.157
     - 13.53
   * - fast_hot_low_supply
     - 1.601
     - 10.86
   * - slow_passives_low
     - 1.912
     - 9.184
   * - fast_passives_high
     - 1.076
     - 18.38

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row comparator_decision, met on the schematic: 1.91164 ns (at most 2) at slow_passives_low; 6 values from 0.89747 to 1.9116

ldo_loop (ldo)
--------------

``signoff sim crossings/kolra.toml ldo_loop --corner slow_hot,fast_cold,slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high -j 2 --out build/crossings/ldo_loop``

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase_margin_deg
     - unity_gain_mhz
   * - slow_hot iload=10u
     - 52.02
     - 0.6081
   * - slow_hot iload=1m
     - 71.74
     - 1.678
   * - fast_cold iload=10u
     - 59.97
     - 0.7148
   * - fast_cold iload=1m
     - 61.96
     - 2.605
   * - slow_cold_high_supply iload=10u
     - 57.05
     - 1.112
   * - slow_cold_high_supply iload=1m
     - 60.82
     - 3.304
   * - fast_hot_low_supply iload=10u
     - 59.11
     - 0.293
   * - fast_hot_low_supply iload=1m
     - 73.14
     - 1.287
   * - slow_passives_low iload=10u
     - 58.32
     - 1.099
   * - slow_passives_low iload=1m
     - 64.12
     - 3.089
   * - fast_passives_high iload=10u
     - 57.58
     - 0.2753
   * - fast_passives_high iload=1m
     - 68.32
     - 1.461
   * - slow_hot iload=30u
     - 53.51
     - 0.7762
   * - slow_hot iload=100u
     - 52.98
     - 1.03
   * - slow_hot iload=300u
     - 52.53
     - 1.444
   * - fast_cold iload=30u
     - 58.92
     - 0.9479
   * - fast_cold iload=100u
     - 55.9
     - 1.314
   * - fast_cold iload=300u
     - 53.41
     - 1.861
   * - slow_cold_high_supply iload=30u
     - 56.74
     - 1.327
   * - slow_cold_high_supply iload=100u
     - 54.2
     - 1.721
   * - slow_cold_high_supply iload=300u
     - 52.23
     - 2.372
   * - fast_hot_low_supply iload=30u
     - 58.3
     - 0.4972
   * - fast_hot_low_supply iload=100u
     - 56.16
     - 0.7645
   * - fast_hot_low_supply iload=300u
     - 54.94
     - 1.129
   * - slow_passives_low iload=30u
     - 56.96
     - 1.321
   * - slow_passives_low iload=100u
     - 53.9
     - 1.713
   * - slow_passives_low iload=300u
     - 52.35
     - 2.339
   * - fast_passives_high iload=30u
     - 57.44
     - 0.4734
   * - fast_passives_high iload=100u
     - 55.67
     - 0.746
   * - fast_passives_high iload=300u
     - 53.97
     - 1.138

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row ldo_stability, met on the schematic: 52.0229 deg (at least 45) at slow_hot iload=10u; 12 values from 52.023 to 73.135
- row ldo_stability_sweep, met on the schematic: 52.0229 deg (at least 50) at slow_hot iload=10u; 30 values from 52.023 to 73.135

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
     - 41.88
     - 12.03
     - 65.68
   * - fast_cold
     - 55.99
     - 21.35
     - 36.29
   * - slow_cold_high_supply
     - 57.51
     - 23.39
     - 37.77
   * - fast_hot_low_supply
     - 40.83
     - 10.66
     - 61.69
   * - slow_passives_low
     - 51.79
     - 20.4
     - 40.07
   * - fast_passives_high
     - 45.73
     - 12.93
     - 59.32

Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:

- row ldo_rejection, met on the schematic: 40.83084 dB (at least 40) at fast_hot_low_supply; 6 values from 40.831 to 57.513
- row ldo_rejection_1mhz, missed on the schematic: 10.65884 dB (at least 20) at fast_hot_low_supply; 6 values from 10.659 to 23.385, 3 outside
- row dropout, met on the schematic: 65.676 mV (at most 110) at slow_hot; 6 values from 36.29 to 65.676
- row dropout_slow, met on the schematic: 65.676 mV (at most 150) at slow_hot; 6 values from 36.29 to 65.676

Rows missed at the crossings
----------------------------

- row switch_s1, missed: 37.4813 ohm (at most 30) at slow_hot; 6 values from 20.48 to 37.481, 2 outside
- row switch_s2, missed: 34.518 ohm (at most 30) at slow_hot; 6 values from 8.8927 to 34.518, 1 outside
- row switch_s4, missed: 31.5464 ohm (at most 30) at slow_hot; 6 values from 17.427 to 31.546, 1 outside
- row ldo_rejection_1mhz, missed on the schematic: 10.65884 dB (at least 20) at fast_hot_low_supply; 6 values from 10.659 to 23.385, 3 outside

Failed runs
-----------

None.
