LDO
===

The LDO takes the intermediate rail (VMID, about 1.35 to 1.55 V) down to 1.2 V for
loads of 10 uA to 1 mA. Its pass gate is driven with a current, as described in the
Kolra architecture (Blocks). An NMOS transconductor (``xgm``) pulls its current through a
diode-connected copy of the pass device (``xdiode``, 1 to 33), so the gate sits one
gate-source voltage below VMID and follows it. The error amplifier is a five-transistor
stage with a thick-oxide NMOS input pair and an LVT PMOS mirror, supplied from VDD18.
VOUT drives ``xin2``, whose rise lowers the transconductor's gate (Design review of the Kolra plan, R6).

The output pole (1 nF ``xcout``) is dominant. The amplifier's output (``ea``) carries a
lag network: ``xcz`` couples ``ea`` to the diode ``xz``, so the amplifier has its full
gain (about 40 dB) below a few kHz and a gain of about 3 above its zero. The loop
therefore has more than 45 dB of gain at 10 kHz at 1 mA, and still crosses over near
2 to 4 MHz with the gate pole above it. The tail current and the bias of ``xz`` are a
fixed part from the VDD18 reference plus a copy of the load current (``xcopy``), so the
lag zero and the amplifier's pole move down with the load together with the crossover.

Ports
-----

===== ========= ===============================================================
Port  Level     Function
===== ========= ===============================================================
VMID  1.35-1.55 V input, the switched-capacitor stage's intermediate rail
VREF  1.2 V     reference, drives a gate through a 0.5 Mohm, 10 pF filter
VDD18 1.62-1.98 amplifier and bias supply
EN    VDD18     active high; low turns the bias off and pulls the pass gate to VMID
VOUT  1.2 V     output, 10 uA to 1 mA, 1 nF inside the block
VSS   0 V       ground
===== ========= ===============================================================

Operation
---------

The reference current (about 2.2 uA at typical) is set by a 0.58 Mohm res_high_po from
VDD18 into ``nref`` and is cut by ``xenb`` while EN is low. ``nref`` sets the amplifier's
fixed tail (0.8 uA), the bias of the lag diode, a 1.1 uA bleed on VOUT, and the dropout
clamp ``xclamp`` in the transconductor's source (about 3 times the diode current at 1 mA
and twice at slow_cold). In dropout the clamp holds the diode current, so the pass
device stays in its linear region and VOUT follows VMID less the dropout. The reference
charges ``nref`` within about 1 us of EN.

A 150 kohm res_high_po from VMID to the pass gate (``xpu``) carries about 2 uA at light
load. It lets the gate close quickly when the load falls, and its conductance lifts the
gate pole at 10 uA, where the diode alone carries about 0.3 uA.

With EN low, ``xoff`` ties the pass gate to VMID and ``xeaoff`` holds the amplifier's
output low, so the output is undriven. At enable the amplifier must raise its output
from ground before the transconductor conducts. Without ``xeaoff`` the amplifier output
rests near VDD18 while its tail is off, and the pass device turned fully on at enable.

The loop bench breaks the loop at the short sense resistor ``xrs`` between VOUT and the
amplifier's gate. The resistor is opened with ``alter`` and a voltage source is placed
across it, which keeps the operating point. Keep ``xrs`` as the only path from VOUT to
``fb``.

Results
-------

Schematic, from the run ``signoff run signoff/kolra.toml`` of the delivered files
(report in ``build/signoff/kolra``). The step is a 0.35 V step of the ideal source behind
50 ohm and 1 nF at every corner. Dropout is VMID less VOUT where VOUT has fallen 1% in a
DC sweep of VMID at 1 mA.

=========================== ======= ========= ======== ================
Figure (ldo_psrr, 1 mA)     typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
psrr_10k_db                 51.9    51.6      48.1     40 / 42
psrr_1m_db                  21.6    23.5      17.4     20 (stretch) / 30
psrr_2m_db                  19.7    21.7      16.0     30 (budget)
psrr_8m_db                  26.6    24.3      26.1     30 (budget)
step_mv                     8.4     7.4       11.5     12 (budget)
dropout_mv                  49.3    56.2      45.2     110 / 150
=========================== ======= ========= ======== ================

=========================== ======= ========= ======== ================
Figure (ldo_loop)           typical slow_cold fast_hot limit / budget
=========================== ======= ========= ======== ================
phase_margin_deg, 10 uA     48.6    47.0      48.0     45 / 50
phase_margin_deg, 100 uA    47.1    45.0      50.3     45 / 50
phase_margin_deg, 1 mA      55.5    55.7      60.9     45 / 50
unity_gain_mhz, 10 uA       0.35    0.50      0.17
unity_gain_mhz, 100 uA      0.96    1.31      0.72
unity_gain_mhz, 1 mA        2.81    3.82      2.06
dc_loop_gain_db, 10 uA      75.4    80.4      62.7
dc_loop_gain_db, 100 uA     69.2    71.8      65.1
dc_loop_gain_db, 1 mA       54.5    52.5      52.3     42 (budget)
=========================== ======= ========= ======== ================

The phase margin at 100 uA and slow_cold reads 44.985 degrees, just under the 45 degrees
of the project's own row at that load, which therefore stands in the pending list.

Bias, from ``signoff sim signoff/kolra.toml ldo_bias`` at each corner (EN raised at 2 us
with the output at 0 and no load, averaged from 150 to 200 us): 4.9, 3.3 and 7.2 uW from
VDD18 at typical, slow_cold and fast_hot. With no load the output overshoots at enable
and returns only through the 1.1 uA bleed, so 200 us after EN it still reads 1233 mV at
typical and 1355 mV at fast_hot (1200 mV at slow_cold). From 10 uA up the load itself
brings the output back.

Not run: mismatch samples, the specification's crossings (fast and hot at low supply,
passives against transistors), VDD18 rejection and noise. The rejection from 1 to 8 MHz
misses the 30 dB budget at every corner and the 1 MHz stretch row misses at fast_hot.
In the whole circuit the output ripple at 1 mA is 5.5 mV at most (``steady``), so the
high-frequency rejection is not what limits the ripple row.

Design failures
---------------

Amplifier output following VMID
  With the amplifier's mirror and lag diode on VMID, its output follows VMID and
  modulates the transconductor's current. With the delivered sizes and only those three
  devices moved to VMID, ldo_psrr at typical gave 30.0 dB at 10 kHz, against 51.5 dB
  with them on VDD18 (``signoff sim`` of ldo_psrr with a copy of the block, typical).
  The amplifier is supplied from VDD18, and the thick-oxide input pair keeps the tail
  low enough for its 1.2 V inputs at 1.62 V.

Too little loop gain at 10 kHz
  The pass device works at about 0.15 to 0.2 V of drain-source voltage, so its output
  resistance at 1 mA is only about 0.5 kohm (estimated from the rejection at 1 MHz) and
  the output pole lies above 10 kHz. Rejection at 10 kHz is then the loop gain at 10 kHz.
  The first cut put the lag pole near 1 kHz with a gain below 1 above the zero, and gave
  20 dB at 10 kHz at typical. The gain above the zero was raised to about 3 and the
  zero moved up to about 0.3 MHz (smaller ``xcz``), which gives the loop 45 to 50 dB at
  10 kHz. The pass length was raised from 0.5 to 0.75 um for a further 1 to 2 dB.

Amplifier mirror out of saturation at slow_cold
  At slow_cold and 1 mA the transconductor needs about 1.2 V on its gate, which left the
  mirror's output device with 0.4 V and cut the amplifier's gain to 31 dB, so rejection
  at 10 kHz fell to 38.4 dB. The mirror uses LVT devices at W/L 8/4 and the
  transconductor was widened to 16 um, which gave 50.2 dB (51.9 dB in the delivered
  block).

Tail current source in its linear region
  A narrow thick-oxide input pair (1/4) needed 1.12 V of gate-source voltage, which left
  79 mV on the tail source. The pair was widened to 8/4.

Unloaded output rising to VMID
  With no load the pass device's leakage, and the transconductor's leakage times N,
  charged the output to VMID. The transconductor's gate cannot fall below the amplifier's
  tail node, which follows VOUT, so the transconductor kept about 1.5 uA at light load.
  The bleed ``xbleed`` and the gate pull-up ``xpu`` now hold the gate off against that
  current. With no load an enable overshoot still decays only through the bleed (see
  Results), which is outside the load range of the specification.

Bias too slow at enable
  The first cut took its reference from 0.26 uA into about 12 pF of mirror gates, so the
  bias took about 10 us to settle after EN and the whole circuit's output collapsed
  under load before the loop came up. The reference current was raised to 2.2 uA with a
  larger reference device, and the clamp was shortened to 1 um, so ``nref`` settles
  within about 1 us. With the clamp at 0.5 um its ratio to the 2 um reference fell and
  the output dropped out at slow_cold and 1 mA, so 1 um it is.

Overshoot when the load falls
  With a 0.14 uA tail the amplifier's output slewed at about 0.08 V/us through the lag
  capacitor, and only the diode's own current could close the pass gate. A ramp from
  1 mA to 10 uA in 5 us lifted the output by 59 mV with VMID held still (``ldo_ramp``). The tail is now
  0.8 uA and the gate has the 150 kohm pull-up, which gives 23 to 40 mV at the three
  corners (``signoff sim signoff/kolra.toml ldo_ramp`` at each corner). The larger tail raised the crossover at 10 uA above the gate pole, and the
  pull-up's conductance and a larger bias of the lag diode (45 nA) brought the phase
  margin back above 45 degrees at 10 uA.

Pass device fully on at enable
  With EN low the amplifier had no tail current, so its output rested near VDD18. At
  enable the clamp's bias arrived before the amplifier's, the transconductor pulled the
  gate down, and a precharged output rose to 1.35 V. ``xeaoff`` now holds the amplifier's
  output low while EN is low.
