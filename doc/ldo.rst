LDO
===

The LDO takes the intermediate rail (VMID, about 1.35 to 1.7 V) down to 1.2 V for loads
of 10 uA to 1 mA. Its pass gate is driven with a current, as described in the Kolra
architecture (Blocks). An NMOS transconductor (``xgm``) pulls its current through a
diode-connected copy of the pass device (``xdiode``, 1 to 33), so the gate sits one
gate-source voltage below VMID and follows it. The error amplifier is a five-transistor
stage with a thick-oxide NMOS input pair and an LVT PMOS mirror, supplied from VDD18.
VOUT drives ``xin2``, whose rise lowers the transconductor's gate (Design review of the
Kolra plan, R6).

The output pole (1 nF ``xcout``) is dominant. The amplifier's output (``ea``) carries a
lag network: ``xcz`` (1.8 pF) couples ``ea`` to the diode ``xz``, so the amplifier has its
full gain (about 40 dB) at low frequency and a gain of about 3 above the lag zero. The
fixed tail (2.4 uA) and the lag node's sink (45 nA) come from the VDD18 reference, and a
copy of the load current (``xcopy``, 1/165 of the pass current) adds to both: all of it to
the tail and a sixth of it to the lag node. The lag zero therefore follows the crossover
as the load changes. The lag node's share of the copy current also feeds a part of the
pass current back to ``ea``, which damps the gate pole at medium loads.

Ports
-----

===== ========= ===============================================================
Port  Level     Function
===== ========= ===============================================================
VMID  1.35-1.7  input, the switched-capacitor stage's intermediate rail
VREF  1.2 V     reference, drives a gate through a 0.5 Mohm, 9.8 pF filter
VDD18 1.62-1.98 amplifier and bias supply
EN    VDD18     active high; low opens the loop and pulls VOUT to VSS
VOUT  1.2 V     output, 10 uA to 1 mA, 1 nF inside the block
VSS   0 V       ground
===== ========= ===============================================================

Operation
---------

The reference current (about 2.2 uA at typical) is set by a 0.58 Mohm res_high_po from
VDD18 into ``nref`` and runs whenever VDD18 is present. ``nref`` sets the amplifier's
fixed tail, the lag node's sink, a 1.1 uA bleed on VOUT and the dropout clamp ``xclamp``
in the transconductor's source (about 3 times the diode current at 1 mA and twice at
slow_cold). In dropout the clamp holds the diode current, so the pass device stays in
its linear region and VOUT follows VMID less the dropout.

A 110 kohm res_high_po from VMID to the pass gate (``xpu``) carries about 3 uA at light
load. It lets the gate close quickly when the load falls, and its conductance lifts the
gate pole at 10 uA, where the diode alone carries about 0.3 uA.

The lag diode can only source current into ``z``. When ``ea`` falls, the diode holds
``z`` and the amplifier slews ``ea`` through ``xcz`` at its tail current divided by
1.8 pF. When ``ea`` rises faster than the sink can follow, ``z`` lifts off and returns
only through the sink (45 nA plus a sixth of the copy current). The fixed tail sets the
recovery from a falling load at light load, which is the hardest case of the load steps.

Disabled state
~~~~~~~~~~~~~~

With EN low:

* ``xoff`` ties the pass gate to VMID and ``xgmen`` opens the transconductor's source;
* ``xoutoff`` pulls VOUT to VSS through about 20 kohm;
* ``xaon`` and ``xaop`` disconnect the amplifier output (``ao``) from ``ea``, and the
  amplifier and reference keep running (4.1 uA from VDD18 at typical);
* ``xzsen`` removes the lag node's sinks and ``xeasink`` pulls 35 nA from ``ea``.

``ea`` and the lag capacitor are therefore left floating with their operating charge.
A short disable (the 150 ns that the controller's synchroniser holds LDO_EN low at the
start of every whole-circuit bench) leaves the loop at its operating point. Over a long
disable the slow reset moves the lag capacitor to ``ea`` low and ``z`` high, so the next
enable is slewed through the capacitor and the output rises without overdriving the pass
device. The disabled output is held under 50 mV against the pass device's leakage with
VMID at 1.8 V.

The loop bench breaks the loop at the short sense resistor ``xrs`` between VOUT and the
amplifier's gate. The resistor is opened with ``alter`` and a voltage source is placed
across it, which keeps the operating point. Keep ``xrs`` as the only path from VOUT to
``fb``.

Whole-circuit benches
~~~~~~~~~~~~~~~~~~~~~

The whole-circuit benches that start at regulation (``load_steps``, ``steady``,
``idle``) set ``ea`` and ``z`` by ``.ic`` to their operating points at 10 uA (no load
for ``idle``) for each corner, with the process told by the kit's oxide-thickness
parameter (``sw_tox_lv_corner``) and a small slope with VDD18. These values come from an
operating point of the block at VMID 1.47 V (1.455 V for ``idle``, whose output also
starts at its no-load level) and must be taken again when the amplifier, the lag network
or the transconductor is resized. Each bench prints ``vout_drift_mv`` (load_steps: the
two halves of 1.5 to 3 us ahead of the first step; steady: the two halves of its window;
idle: the two ends of its burst period), which must stay under 1 mV. ``load_steps`` also
prints how far ``ea`` moved during the EN-low start (``ea_shift_mv``).

Results
-------

All figures are from the schematic.

Loop, from ``signoff sim signoff/kolra.toml ldo_loop --corner CORNER --at
iload=10u,30u,100u,300u,1m`` at each corner:

=========================== ======= ========= ======== ================
Figure (ldo_loop)           typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
phase_margin_deg, 10 uA     56.9    59.0      56.7     45 / 50
phase_margin_deg, 30 uA     57.1    57.7      57.3     45 / 50
phase_margin_deg, 100 uA    55.3    55.0      56.4     45 / 50
phase_margin_deg, 300 uA    53.6    53.6      55.1     45 / 50
phase_margin_deg, 1 mA      65.5    65.8      69.3     45 / 50
unity_gain_mhz, 10 uA       0.63    0.82      0.33
unity_gain_mhz, 300 uA      1.56    2.01      1.25
unity_gain_mhz, 1 mA        2.01    2.62      1.46
dc_loop_gain_db, 1 mA       52.1    50.2      49.5
=========================== ======= ========= ======== ================

Rejection, dropout and load ramps, from ``signoff sim signoff/kolra.toml ldo_psrr`` and
``ldo_ramp`` with ``--corner typical,slow_cold,fast_hot``. The step is a 0.35 V step of
the ideal source behind 50 ohm and 1 nF. Dropout is VMID less VOUT where VOUT has fallen
1% in a DC sweep of VMID at 1 mA. The ramps run 1 mA to 10 uA and back with 5 us edges
while VMID is held.

=========================== ======= ========= ======== ================
Figure (ldo_psrr, ldo_ramp) typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
psrr_10k_db                 49.5    49.2      45.6     40 / 42
psrr_1m_db                  16.7    18.6      13.0     20 (stretch) / 30
psrr_2m_db                  15.9    16.7      13.7     30 (budget)
psrr_8m_db                  25.5    23.9      24.7     30 (budget)
step_mv                     10.9    9.7       15.5     12 (budget)
dropout_mv                  57.4    63.9      53.0     110 / 150
overshoot_mv (ldo_ramp)     19.1    15.5      25.1
undershoot_mv (ldo_ramp)    12.2    9.2       16.0
=========================== ======= ========= ======== ================

Bias and disabled state, from ``signoff sim signoff/kolra.toml ldo_bias`` and
``ldo_enable`` with ``--corner typical,slow_cold,fast_hot``. ``ldo_bias`` raises EN at
2 us with the output at 0 and no load and averages from 150 to 200 us. ``ldo_enable``
takes an operating point with EN low, no load and VMID at about 1.8 V, then enables at
10 uA from a discharged output, disables for 2 us and later for 20 us and enables again.
Its peaks are the highest VOUT after each enable, less 1.2 V.

=========================== ======= ========= ======== ================
Figure                      typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
bias_vdd18_uw               7.6     5.1       11.0
bias_vmid_ua                2.9     4.4       1.5      3.5 (budget)
vout_idle_mv                1201.6  1199.7    1209.5
vout_disabled_mv            0.1     0.0       39.2     50
disabled_vdd18_ua           4.1     3.1       5.5
startup_10u_mv              30.6    23.1      32.7     50
reenable_2us_mv             16.1    13.5      17.6     50
reenable_20us_mv            30.2    29.9      32.5     50
=========================== ======= ========= ======== ================

The whole circuit on transistors, from ``signoff sim signoff/kolra.toml load_steps``
with ``--corner typical,slow_cold,fast_hot`` and again with ``--at vdd18=1.62,1.98``.
vout_error_mv is the largest deviation from 1.2 V through the steps.

=========================== ======= ========= ======== ================
Figure (load_steps)         typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
vout_error_mv               18.8    13.7      28.5     50 / 35
vout_error_mv, VDD18 1.62 V 19.9    13.7      31.0     50 / 35
vout_error_mv, VDD18 1.98 V 18.1    11.9      28.5     50 / 35
vout_drift_mv               0.09    0.11      0.82     1
vout_drift_mv, VDD18 1.62 V 0.10    0.11      0.61     1
vout_drift_mv, VDD18 1.98 V 0.06    0.07      0.82     1
=========================== ======= ========= ======== ================

From ``signoff sim signoff/kolra.toml steady --corner typical,slow_cold,fast_hot``, at
1 mA. The first three rows are at each corner's own VIN, and efficiency is also given at
3.3 V.

=========================== ======= ========= ======== ================
Figure (steady)             typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
ripple_mv                   5.2     0.2       5.9      25 / 12
vout_drift_mv               0.06    0.05      0.05     1
load_ma                     1.00    1.00      1.00
efficiency_pct at 3.3 V     63.4    62.8      64.0     48 / 62
=========================== ======= ========= ======== ================

From ``signoff sim signoff/kolra.toml idle --corner typical``, with no load over one
burst period (51.7 us, from the first grant after soft start): power_uw 18.8 (limit 30,
budget 20) and vout_drift_mv 0.53. The other corners were not run.

From ``signoff sim signoff/kolra.toml startup --corner typical,slow_cold,fast_hot``,
which also runs the rows' supply crossings at each of those corners. settle_us and
settle_1pct_us count from EN until VOUT stays within 3% and 1% of 1.2 V at 1 mA.

================================ ======= ========= ======== ================
Figure (startup)                 typical slow_cold fast_hot limit / budget
================================ ======= ========= ======== ================
settle_us                        1.33    1.69      1.28     10 / 7
settle_1pct_us                   1.95    2.39      1.34     10
settle_again_us                  1.55    1.75      1.37
settle_us, VIN 3.6 V, VDD18 1.62 1.67    1.28      1.54     10
settle_1pct_us, same             2.16    2.23      2.06     10
settle_us, VIN 3.0 V, VDD18 1.98 1.56    1.54      1.58     10
settle_1pct_us, same             1.72    1.93      2.21     10
================================ ======= ========= ======== ================

Not run: mismatch samples, VDD18 rejection and noise, and ``ldo_enable`` and the whole
circuit at the specification's crossings other than the start-up rows. The rejection
from 1 to 8 MHz misses the 30 dB budget at every corner, the 1 MHz stretch row misses at
every corner (it met at typical and slow_cold before the phase-margin work), and
step_mv at fast_hot is over its 12 mV budget. In the whole circuit the output ripple at
1 mA is 5.9 mV at most, so the high-frequency rejection is not what limits the ripple
row.

Design failures
---------------

Amplifier output following VMID
  With the amplifier's mirror and lag diode on VMID, its output follows VMID and
  modulates the transconductor's current, and the first trial gave 30.0 dB at 10 kHz
  (ldo_psrr, typical) against 51.5 dB with them on VDD18. The amplifier is supplied from
  VDD18, and the thick-oxide input pair keeps the tail low enough for its 1.2 V inputs
  at 1.62 V.

Too little loop gain at 10 kHz
  The pass device works at about 0.15 to 0.2 V of drain-source voltage, so its output
  resistance at 1 mA is low and the output pole lies above 10 kHz. Rejection at 10 kHz
  is then the loop gain at 10 kHz. A lag pole near 1 kHz with a gain below 1 above the
  zero gave 20 dB at 10 kHz. The gain above the zero was raised to about 3 and the zero
  moved up, and the pass length was raised from 0.5 to 0.75 um.

Amplifier mirror out of saturation at slow_cold
  At slow_cold and 1 mA the transconductor needs about 1.2 V on its gate, which cut the
  amplifier's gain and gave 38.4 dB at 10 kHz. The mirror uses LVT devices at W/L 8/4
  and the transconductor was widened to 16 um.

Tail current source in its linear region
  A narrow thick-oxide input pair (1/4) left 79 mV on the tail source. The pair was
  widened to 8/4.

Unloaded output rising to VMID
  With no load the pass device's leakage, and the transconductor's leakage times N,
  charged the output to VMID. The bleed ``xbleed`` and the gate pull-up ``xpu`` hold the
  gate off against that current. A pass length of 0.5 um was tried for a smaller gate
  and raised the leakage at fast_hot until a 2 uA load no longer held the output at 1.2
  V, so the pass device keeps 0.75 um and was narrowed instead. At fast_hot with no load
  the output still rises to 1209.5 mV, and to 1241.6 mV with VDD18 at 1.62 V (``ldo_bias
  --corner fast_hot --at vdd18=1.62``), below the load range of the specification.

Phase margin between the load points
  The rows tested 10 uA and 1 mA only. At 300 uA the landed block had 43.1 degrees at
  slow_cold and 44.4 degrees at typical (ldo_loop with the five loads), because the
  amplifier's output pole (1/gm of ``xz`` against the capacitance of ``ea`` and ``z``)
  and the lag zero sat close to the crossover there, and at 10 uA the gate pole did. The
  lag node now takes a sixth of the copy current instead of a twelfth, and the pass
  device was narrowed from 1485 to 990 um at the same length, which lifts the gate pole
  at light load. A larger lag capacitor also gave the margin but slowed the recovery
  from a falling load, so it was not kept.

Overshoot when the load falls
  After a fall from 1 mA to 10 uA the pass device can only stop conducting, and the
  output comes down through the load and the bleed alone. The overshoot is set by how
  fast the amplifier brings ``ea`` down through ``xcz`` at light load. With a 0.8 uA
  tail the whole circuit reached 41.7 mV at fast_hot and 45.5 mV with VDD18 at 1.62 V
  (load_steps, in the review of the first circuit). The fixed tail is now 2.4 uA.

Lag node left high after enable
  With EN low the bias was off, ``xeaoff`` held ``ea`` at VSS and the lag node floated
  toward VDD18. At enable ``ea`` had to rise by about 0.8 V, which pushed ``z`` above
  VDD18, and only the 45 nA sink brought it back, in about 19 us at 100 uA (review of
  the first circuit). The whole-circuit benches could not set ``ea`` by ``.ic``, because
  ``xeaoff`` discharged it in the 150 ns before LDO_EN rose. The disabled state
  described above replaces it.

Amplifier tail switched off while disabled
  Switching off the tail, the lag sinks and the lag diode with EN (and keeping the
  reference running) left the mirror's diode side without current. At enable the input
  device pulled ``ea`` well below its operating point before the mirror conducted, and
  the lag node was left above its operating point. The amplifier now keeps running while
  disabled and only its output is switched.

Start-up at light load after a long disable
  With ``ea`` simply floating while disabled it drifted toward VDD18, and the next
  enable at 10 uA drove the pass device to the clamp and overshot by 217 to 230 mV
  (``ldo_enable`` on that trial block, typical and fast_hot). The slow reset
  (``xeasink``, ``xzsen``) brings this to the figures in the table above.

Output floating while disabled
  With EN low nothing drove VOUT. ``xoutoff`` now pulls it to VSS. A first size of about
  55 kohm did not hold 50 mV against the pass device's leakage at fast_hot with VMID at
  1.8 V, so it is about 20 kohm.

Pass device fully on at enable
  With EN low the amplifier had no tail current, so its output rested near VDD18, and at
  enable a precharged output rose to 1.35 V. The disabled state described above keeps
  ``ea`` away from the rail through a short disable and resets it low over a long one.
