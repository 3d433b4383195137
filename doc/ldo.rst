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
fixed tail (2.0 uA) and the lag node's sink (45 nA) come from the VDD18 reference, and a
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

The reference current (about 0.25 uA at typical) is set by a 5 Mohm res_high_po from
VDD18 into ``nref`` and runs whenever VDD18 is present. ``nref`` sets the amplifier's
fixed tail, the lag node's sink, a 1.2 uA bleed on VOUT and the dropout clamp ``xclamp``
in the transconductor's source (about 3 times the diode current at 1 mA and twice at
slow_cold). In dropout the clamp holds the diode current, so the pass device stays in
its linear region and VOUT follows VMID less the dropout. With the 5 Mohm resistor
``nref`` comes within 0.6 mV of its final level 9 us after a step of VDD18 (a transient
of the block alone at typical with EN low, run with ngspice outside signoff).

A 90 kohm res_high_po from VMID to the pass gate (``xpu``) carries about 2.4 uA at light
load. It lets the gate close quickly when the load falls, and its conductance lifts the
gate pole at 10 uA, where the diode alone carries about 0.3 uA.

The lag diode can only source current into ``z``. When ``ea`` falls, the diode holds
``z`` and the amplifier slews ``ea`` through ``xcz`` at its tail current divided by
1.8 pF. When ``ea`` rises faster than the sink can follow, ``z`` lifts off and returns
only through the sink (45 nA plus a sixth of the copy current). Between 1 mA and 10 uA
the voltage on ``xcz`` changes by about 0.57 V at fast_hot, because ``ea`` falls while ``z`` rises
with its smaller sink, and the amplifier must move that charge from its fixed tail while
the load falls. The fixed tail therefore sets the overshoot after a falling load, which
is the hardest case of the load steps. The tail follows VDD18 through the reference
resistor, so the worst case is fast_hot with VDD18 at 1.62 V.

Disabled state
~~~~~~~~~~~~~~

With EN low:

* ``xoff`` ties the pass gate to VMID and ``xgmen`` opens the transconductor's source;
* ``xoutoff`` pulls VOUT to VSS through about 20 kohm;
* ``xaon`` and ``xaop`` disconnect the amplifier output (``ao``) from ``ea``, and the
  amplifier and reference keep running (2.3 uA from VDD18 at typical);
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
phase_margin_deg, 10 uA     57.1    59.1      57.4     45 / 50
phase_margin_deg, 30 uA     56.8    57.4      57.1     45 / 50
phase_margin_deg, 100 uA    54.6    54.1      55.5     45 / 50
phase_margin_deg, 300 uA    52.6    52.4      54.1     45 / 50
phase_margin_deg, 1 mA      64.3    64.1      68.4     45 / 50
unity_gain_mhz, 10 uA       0.65    0.91      0.32
unity_gain_mhz, 300 uA      1.60    2.13      1.24
unity_gain_mhz, 1 mA        2.15    2.91      1.53
dc_loop_gain_db, 1 mA       53.5    52.4      50.6
=========================== ======= ========= ======== ================

Rejection, dropout and load ramps, from ``signoff sim signoff/kolra.toml ldo_psrr`` and
``ldo_ramp`` with ``--corner typical,slow_cold,fast_hot``. The step is a 0.35 V step of
the ideal source behind 50 ohm and 1 nF. Dropout is VMID less VOUT where VOUT has fallen
1% in a DC sweep of VMID at 1 mA. The ramps run 1 mA to 10 uA and back with 5 us edges
while VMID is held, and were run again with ``--at vdd18=1.62``.

=========================== ======= ========= ======== ================
Figure (ldo_psrr, ldo_ramp) typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
psrr_10k_db                 50.5    51.2      46.4     40 / 42
psrr_1m_db                  17.4    19.8      13.4     20 (stretch) / 30
psrr_2m_db                  16.2    17.5      13.7     30 (budget)
psrr_8m_db                  25.3    23.7      24.6     30 (budget)
step_mv                     10.4    8.9       15.1     12 (budget)
dropout_mv                  49.4    49.1      48.7     110 / 150
overshoot_mv (ldo_ramp)     19.0    14.6      25.9     35
undershoot_mv (ldo_ramp)    12.3    9.0       16.5     35
overshoot_mv, VDD18 1.62 V  21.1    14.6      30.4     35
undershoot_mv, VDD18 1.62 V 13.0    9.0       18.0     35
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
bias_vdd18_uw               4.2     3.0       5.8      2 (typical)
bias_vmid_ua                3.4     5.4       1.5      3.5 (budget)
vout_idle_mv                1201.7  1199.7    1210.9
vout_disabled_mv            0.1     0.0       39.3     50
disabled_vdd18_ua           2.3     1.8       2.8
startup_10u_mv              27.6    20.2      31.8     50
reenable_2us_mv             16.4    13.3      18.1     50
reenable_20us_mv            27.5    21.1      32.1     50
=========================== ======= ========= ======== ================

The whole circuit on transistors, from the clean-clone run of ``make test`` on commit
ace83a9 (bench ``load_steps``), which also runs VDD18 at 1.62 and 1.98 V for the row
``regulation_vdd18``. vout_error_mv is the largest deviation from 1.2 V through the
steps. The same bench with the block alone changed, and the comparator before its third
attempt, read 30.4 mV at fast_hot with VDD18 at 1.62 V.

=========================== ======= ========= ======== ================
Figure (load_steps)         typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
vout_error_mv               19.6    12.9      27.7     50 / 35
vout_error_mv, VDD18 1.62 V 20.8    12.9      32.5     50 / 35
vout_error_mv, VDD18 1.98 V 18.3    11.3      27.7     50 / 35
vout_drift_mv               0.15    0.10      0.66     1
vout_drift_mv, VDD18 1.62 V 0.17    0.10      0.65     1
vout_drift_mv, VDD18 1.98 V 0.05    0.09      0.66     1
=========================== ======= ========= ======== ================

From the clean-clone run of ``make test`` on commit ace83a9 (``signoff run
signoff/kolra.toml``, bench ``steady``), at 1 mA. The first three rows are at each corner's own VIN, and efficiency is also given at
3.3 V.

=========================== ======= ========= ======== ================
Figure (steady)             typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
ripple_mv                   5.5     0.2       6.0      25 / 12
vout_drift_mv               0.04    0.05      0.05     1
load_ma                     1.00    1.00      1.00
efficiency_pct at 3.3 V     63.5    62.5      63.2     48 / 62
=========================== ======= ========= ======== ================

From the same run (bench ``idle``, typical), with the comparator from its extracted
layout and no load over one burst period (46.9 us, from the first grant after soft
start): power_uw 24.2 (limit 30, budget 20) and vout_drift_mv 0.20. The block with the
2.4 uA tail read 26.6 uW in the same bench in the clean-clone run of commit 38420df. The budget row ``quiescent_budget`` is still missed. The other corners were not
run.

From the same run (bench ``startup``), which also runs the rows' supply crossings at
slow_cold and fast_hot. settle_us and
settle_1pct_us count from EN until VOUT stays within 3% and 1% of 1.2 V at 1 mA.

================================ ======= ========= ======== ================
Figure (startup)                 typical slow_cold fast_hot limit / budget
================================ ======= ========= ======== ================
settle_us                        1.30    1.55      1.28     10 / 7
settle_1pct_us                   1.71    2.34      1.32     10
settle_again_us                  1.55    1.68      1.34
settle_us, VIN 3.6 V, VDD18 1.62 not run 1.18      1.52     10
settle_1pct_us, same             not run 2.10      1.93     10
settle_us, VIN 3.0 V, VDD18 1.98 not run 1.55      1.57     10
settle_1pct_us, same             not run 1.83      2.26     10
================================ ======= ========= ======== ================

At the crossings of the specification's ranges with the least loop gain, from ``signoff
sim crossings/kolra.toml ldo_psrr --corner slow_hot,fast_hot_low_supply`` and the same
with ``ldo_loop --at iload=10u,30u,100u,300u,1m``:

=========================== ======== =================== ================
Figure                      slow_hot fast_hot_low_supply limit / budget
=========================== ======== =================== ================
psrr_10k_db                 41.9     40.8                40 / 42
psrr_1m_db                  12.0     10.7                20 (stretch)
dropout_mv                  65.7     61.7                110 / 150
phase_margin_deg, lowest    52.0     54.9                45 / 50
load of the lowest margin   10 uA    300 uA
=========================== ======== =================== ================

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
  the output still rises to 1210.9 mV, and to 1242.8 mV with VDD18 at 1.62 V (``ldo_bias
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
  (load_steps, in the review of the first circuit). The fixed tail was raised to 2.4 uA
  and is now 2.0 uA (see the bias entries below).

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

Each entry below names the bench and corners that gave its figures. ``ldo_ramp`` at
fast_hot is ``signoff sim signoff/kolra.toml ldo_ramp --corner fast_hot``, the phase
margins come from ``ldo_loop`` with ``--at iload=10u,30u,100u,300u,1m`` at the three
corners, and the bias from ``ldo_bias --corner typical``. Unless an entry says otherwise
it starts from the block with a 2.4 uA tail and a 2.2 uA reference (bias_vdd18_uw 7.6 at
typical).

Fixed tail cut to 0.8 uA
  The bias fell to 5.0 uW, but the overshoot after the falling ramp rose from 25.1 to
  41.7 mV at fast_hot and the margin at 10 uA and fast_hot fell to 50.6 degrees. The
  amplifier is not slewing during the ramp. It carries the charge of ``xcz`` through a
  small differential current, and the output error that this needs grows as the tail
  shrinks.

Lag sink cut with the tail
  With the 0.8 uA tail and the lag node's fixed sink cut from 45 to 15 nA, the margin at
  10 and 30 uA rose to 60 to 65 degrees, but the overshoot stayed at 42.1 mV at
  fast_hot. The light-load crossover is not what sets the overshoot.

Larger share of the copy current in the tail
  With the copy raised from 1/165 to 1/66 of the pass current and the lag node's current
  held, the overshoot at fast_hot fell to 28.0 mV with the 0.8 uA fixed tail, but the
  gain above the lag zero rose with the tail and the margin fell to 21 degrees (300 uA,
  typical). A copy of 1/55 with a 1.2 uA fixed tail, the 0.25 uA reference and a 32 um
  transconductor gave 29.3 mV and 35.7 degrees (100 uA, slow_cold). Neither was kept.

Copy share of the lag node filtered
  On the block with a 1.2 uA tail, the 0.25 uA reference and a 32 um transconductor, a
  2.5 Mohm and 2 pF low-pass in the gate of ``xz1`` kept the lag node's level from
  following the load during the ramp. The overshoot fell only to 31.1 mV and the margin
  fell to 8 degrees (10 uA, slow_cold), because the copy current reaching ``z`` is what
  damps the gate pole. It was not kept.

Reference cut to 0.25 uA (kept)
  The reference resistor was lengthened from 0.58 to 5 Mohm and ``xref`` narrowed to
  2/2, so the mirrors keep their current density. The bias fell from 7.6 to 5.3 uW at
  typical, and every LDO row held (``ldo_bias``, ``ldo_loop``, ``ldo_psrr``, ``ldo_ramp``,
  ``ldo_enable`` at the three corners). The narrow ``xref`` moved the mirror ratios by
  about 20%, so the tail, the lag sink and the bleed were sized again from simulation.

Longer amplifier mirror for rejection
  ``xld1`` and ``xld2`` at 8/8 instead of 8/4 raised the loop gain at 1 mA by only
  1.6 dB, lowered the rejection at 10 kHz at fast_hot_low_supply to 39.1 dB (``ldo_psrr``
  at the crossings) and cost 12 degrees of margin through the mirror pole. Not kept.

Wider transconductor for rejection (kept at 24 um)
  At slow_hot and 1 mA the pass device works in its linear region (150 mV across it,
  about 200 mV of saturation voltage), and the transconductor's gain into the diode was
  0.66. Widening ``xgm`` from 16 to 32 um raised the rejection at 10 kHz to 42.7 dB at
  slow_hot and 41.5 dB at fast_hot_low_supply, but with the smaller tail the margin at
  10 uA and slow_hot fell to 49.3 degrees (``ldo_loop`` at the crossings). 24 um gives
  41.9 and 40.8 dB with at least 52.0 degrees at every corner and crossing.

Fixed tail of 1.2 and 1.6 uA
  With the 0.25 uA reference a 1.2 uA tail gave 2.7 uW and 34.4 mV of overshoot at
  fast_hot, and a 1.6 uA tail gave 3.4 uW and 30.0 mV. The tail follows VDD18 through
  the reference resistor, and with ``--at vdd18=1.62`` the 1.6 uA tail gave 34.9 mV at
  fast_hot, against 29.3 mV for the 2.4 uA block, whose whole circuit read 31.0 mV there.
  The tail is 2.0 uA (30.4 mV at fast_hot and 1.62 V).

Lag sink at 150 nA and at 10 nA
  Raising the lag node's fixed sink to 150 nA to narrow the swing of ``z`` left the
  overshoot unchanged (29.5 mV) and cut the margin at 10 uA and fast_hot to 41.4 degrees.
  At 10 nA the margin at 10 uA and slow_hot fell to 47.0 degrees. It is 45 nA, with the
  gate pull-up lowered from 110 to 90 kohm, which gives 52.0 degrees at slow_hot.

Bias row
  The LDO's VDD18 bias at no load is 4.2 uW at typical against its 2 uW share of the
  no-load budget, and the row ``ldo_bias`` is still missed. Of the 2.3 uA, 2.0 uA is the
  fixed tail, which the overshoot after a falling load needs at fast_hot with VDD18 at
  1.62 V. A smaller tail needs a change of the amplifier's bias scheme, which has not
  been made.

