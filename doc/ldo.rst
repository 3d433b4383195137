LDO
===

The LDO takes the intermediate rail (VMID, about 1.35 to 1.7 V) down to 1.2 V for loads
of 10 uA to 1 mA. Its pass gate is driven with a current, as described in the Kolra
architecture (Blocks). An NMOS transconductor (``xgm``) pulls its current through a
diode-connected copy of the pass device (``xdiode``, 10 um against the pass device's 660 um, 1 to 66), so the gate sits one
gate-source voltage below VMID and follows it. The error amplifier is a five-transistor
stage with a thick-oxide NMOS input pair and an LVT PMOS mirror, supplied from VDD18.
VOUT drives ``xin2``, whose rise lowers the transconductor's gate (design review, R6).

The output pole (1 nF ``xcout``) is dominant. The amplifier's output (``ea``) carries a
lag network: ``xcz`` (1.46 pF) couples ``ea`` to the diode ``xz``, so the amplifier has its
full gain at low frequency and a gain of about 3 above the lag zero. The amplifier's fixed
tail (about 1.7 uA) and the lag node's sink (40 nA) are fixed, and a copy of the load
current (``xcopy``, 1/165 of the pass current) adds to both: 0.8 of it to the tail and a
sixth of it to the lag node. The lag zero therefore follows the crossover as the load
changes, and the lag node's share of the copy current damps the gate pole at medium loads.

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

No-load power
-------------

With no load the block may draw at most 5 uW at typical, counting its power from VDD18
and its current from VMID referred to VIN. Each microampere from VMID costs VIN/2 times
that at the input, because the 2:1 stage draws half its output charge from VIN. This is
the LDO's share of the 10 uW that the analog blocks may draw with no load (Kolra
architecture, Light-load mode). ``ldo_bias`` prints it as ``ldo_power_uw`` beside the
VDD18 bias alone, which has a 2 uW share of its own.

The no-load current goes to four places: the reference and the amplifier from VDD18, and
the gate pull-up and the output bleed from VMID. The transconductor and the pass device
carry only what those two need.

Operation
---------

Bias
~~~~

The reference current (about 0.25 uA at typical) is set by a 5 Mohm res_high_po from
VDD18 into ``nref`` and runs whenever VDD18 is present. ``nref`` sets 0.5 uA of the
amplifier's tail (``xtail0``), the lag node's sink and the dropout clamp ``xclamp`` in
the transconductor's source (about 6 times the diode current at 1 mA and four times at
slow_cold). In dropout the clamp holds the diode current, so the pass device stays in
its linear region and VOUT follows VMID less the dropout.

The rest of the fixed tail comes from the output. A 3.25 Mohm res_high_po (``xbleed``)
bleeds about 0.2 uA from VOUT into the diode ``xoutd``, and ``xtail2`` mirrors it into
the tail at about 6 to 1. Because VOUT is regulated, this part of the tail does not
follow VDD18, and the bleed that an unloaded output needs anyway costs no current of its
own. While VOUT is low (disabled, or early in start-up) only the reference's part of the
tail remains.

Light load
~~~~~~~~~~

A 300 kohm res_high_po from VMID to the pass gate (``xpu``) lets the gate close quickly
when the load falls, and its conductance lifts the gate pole at 10 uA, where the diode
alone carries about 0.3 uA. The pass device is 660 um wide (22 fingers of 30 um), which
keeps the dropout at 1 mA well inside its limit while its gate capacitance is small
enough that this weak pull-up gives the margin at 10 uA.

At no load the output needs a bleed for two reasons. A start-up or a falling load can
leave VOUT above its level, and only the bleed brings it back, which ``xbleed`` does in
about 100 us from a start-up overshoot. At fast_hot the pass device's own leakage, with
its gate at VMID, exceeds that bleed. ``xleak`` is a 20 um copy of the pass device (1/33 of its width) held off, and ``xleakd``
and ``xleakout`` draw 66 times its leakage from VOUT, twice the pass device's. That
bleed follows the leakage over process and temperature, so it is negligible at typical.

Falling load
~~~~~~~~~~~~

The lag diode can only source current into ``z``. When ``ea`` falls, the diode holds
``z`` and the amplifier moves ``ea`` through ``xcz``. When ``ea`` rises faster than the
sink can follow, ``z`` lifts off and returns only through the sink (40 nA plus a sixth of
the copy current). Between 1 mA and 10 uA the voltage on ``xcz`` changes by about
0.55 V, because ``ea`` falls while ``z`` rises with its smaller sink, and the amplifier
must move that charge with a small differential current while the load falls. The
overshoot after a falling load, the hardest case of the load steps, is therefore set by
the fixed tail over ``xcz``. The ratio of the two is that of the earlier 2.0 uA tail
over 1.8 pF, and the lag sinks were scaled with ``xcz`` so that the lag zero stays where
it was. The worst case is fast_hot with VDD18 at 1.62 V, where the reference's part of
the tail is lowest.

Disabled state
~~~~~~~~~~~~~~

With EN low:

* ``xoff`` ties the pass gate to VMID and ``xgmen`` opens the transconductor's source;
* ``xoutoff`` pulls VOUT to VSS through about 20 kohm;
* ``xaon`` and ``xaop`` disconnect the amplifier output (``ao``) from ``ea``, and the
  amplifier and reference keep running on the reference's part of the tail;
* ``xzsen`` removes the copy-current part of the lag node's sink, while the fixed 40 nA
  (``xz0``) stays, and ``xeasink`` pulls 35 nA from ``ea``.

``ea`` and the lag capacitor are therefore left floating with their operating charge.
A short disable (the 150 ns that the controller's synchroniser holds LDO_EN low at the
start of every whole-circuit bench) leaves the loop at its operating point. Over a long
disable the slow reset moves the lag capacitor to ``ea`` low with ``z`` held by its diode, so the next
enable is slewed through the capacitor and the output rises without overdriving the pass
device. The disabled output is held under 50 mV against the pass device's leakage with
VMID at 1.8 V.

Testbenches
-----------

The loop bench breaks the loop at the short sense resistor ``xrs`` between VOUT and the
amplifier's gate. The resistor is opened with ``alter`` and a voltage source is placed
across it, which keeps the operating point. Keep ``xrs`` as the only path from VOUT to
``fb``.

``ldo_bias`` raises EN at 2 us with the output at 0 and no load and averages from 150 to
200 us. The output must be back at its level by then, or the pull-up carries no current
and the figure reads low, so check ``vout_idle_mv`` beside it.

The whole-circuit benches that start at regulation (``load_steps``, ``steady``,
``idle``) set ``ea`` and ``z`` by ``.ic`` to their operating points at 10 uA (no load
for ``idle``) for each corner, with the process told by the kit's oxide-thickness
parameter (``sw_tox_lv_corner``) and a small slope with VDD18. These values come from an
operating point of the block at VMID 1.47 V (1.455 V for ``idle``, whose output also
starts at its no-load level) and must be taken again when the amplifier, the lag network,
the transconductor or the bleed is resized. Each bench prints ``vout_drift_mv``
(load_steps: the two halves of 1.5 to 3 us ahead of the first step; steady: the two
halves of its window; idle: the two ends of its burst period), which must stay under
1 mV. ``load_steps`` also prints how far ``ea`` moved during the EN-low start
(``ea_shift_mv``).

The burst period with no load grows as the current that VMID supplies falls, so ``idle``
runs for 160 us to hold one whole period after the first grant.

Design failures
---------------

Gate drive current at light load
  With a 1 to 33 diode the gate drive took 3% of the load from VMID, about 2.5 points of
  efficiency at 100 uA and 1 mA. The diode is 10 um wide (1 to 66) and the
  transconductor half as wide, so the loop gain is unchanged. The gate pole halves, and the
  lowest phase margin over the load range moved to about 50 degrees at 300 uA.

Lag node lifted during the enable's start
  With every sink of ``z`` switched out while EN was low, ``xz`` lifted ``z`` and ``ea`` about
  30 mV in the 150 ns of the controller's start, and VOUT drifted 1.01 mV across the load
  steps' settle window at fast_hot. The fixed 40 nA sink (``xz0``) now stays on ``z``.

Amplifier output following VMID
  With the amplifier's mirror and lag diode on VMID, its output followed VMID into the
  transconductor and the rejection at 10 kHz missed its row. The amplifier is supplied
  from VDD18, with a thick-oxide input pair for its 1.2 V inputs at 1.62 V.

Too little loop gain at 10 kHz
  The pass device works at 0.15 to 0.2 V of drain-source voltage, so rejection at 10 kHz
  is the loop gain there. A lag network with a gain below 1 above its zero gave too
  little. The gain above the zero was raised to about 3 and the pass length to 0.75 um.

Amplifier mirror out of saturation at slow_cold
  At slow_cold and 1 mA the transconductor needs about 1.2 V on its gate. The mirror
  uses LVT devices at W/L 8/4, and the transconductor's width (12 um with the 1 to 66
  diode) keeps its current density at the diode's current.

Tail current source in its linear region
  A narrow thick-oxide input pair (1/4) left too little voltage on the tail source. The
  pair was widened to 8/4.

Unloaded output rising to VMID
  With no load the pass device's leakage charged the output to VMID. A 0.5 um pass length
  raised that leakage further, so the pass device keeps 0.75 um. The leakage bleed
  described above holds the output at fast_hot.

Phase margin between the load points
  Margins at 10 uA and 1 mA alone hid a low margin at 300 uA, where the amplifier's output
  pole and the lag zero sat near the crossover. The lag node takes a sixth of the copy
  current and ``ldo_loop`` runs at five loads.

Overshoot when the load falls
  After a falling load the pass device can only stop conducting and the output comes down
  through the load and the bleed. A fixed tail too small for ``xcz`` let the overshoot
  reach the regulation limit. The tail and ``xcz`` keep the ratio given above.

Lag node left high after enable
  With the bias off while disabled, ``ea`` was held at VSS and ``z`` floated to VDD18, so
  enable took about 19 us to settle. The disabled state described above replaces it.

Amplifier tail switched off while disabled
  With the tail switched off by EN, the mirror had no current at enable and the input
  device pulled ``ea`` far below its operating point. The amplifier now keeps running and
  only its output is switched.

Start-up at light load after a long disable
  With ``ea`` floating while disabled it drifted toward VDD18, and the next enable at
  10 uA drove the pass device to the clamp. The slow reset (``xeasink``, ``xzsen``) fixes
  this.

Output floating while disabled
  Nothing drove VOUT with EN low. ``xoutoff`` pulls it to VSS, at about 20 kohm to hold
  50 mV against the leakage at fast_hot with VMID at 1.8 V.

Output left above its level at no load
  With only the leakage bleed, which is negligible at typical, an unloaded output kept its
  start-up overshoot and ``ldo_bias`` measured a state in which the pull-up carried
  nothing. The 0.2 uA bleed ``xbleed`` brings it back within the bench's settling time.

Overshoot in the whole circuit with VDD18 at 1.62 V
  With the whole fixed tail from the VDD18 reference, ``load_steps`` at fast_hot with
  VDD18 at 1.62 V missed its 35 mV budget although ``ldo_ramp`` met its row. Most of the
  tail is now taken from the output bleed, which does not follow VDD18.

Idle window shorter than the burst period
  With less current drawn from VMID the burst period with no load grew beyond the 70 us
  that ``idle`` ran, and its second grant was never found. The bench now runs for 160 us.

No-load power
~~~~~~~~~~~~~

Each entry is one trial on the way from the 2.0 uA tail, 90 kohm pull-up, 1.2 uA bleed
and 990 um pass device to the design above.

Bleed that follows the leakage (kept)
  The fixed 1.2 uA bleed was replaced by the copy of the pass leakage. Alone it left the
  output above its level at typical (see the failure above), so a 0.2 uA fixed bleed was
  added.

Weaker gate pull-up
  At 360 kohm on the 990 um pass device the margin at 10 uA fell below 50 degrees and the
  overshoot at fast_hot rose over its row. The pass device was narrowed to 660 um
  (kept), which lifts the gate pole, and the pull-up is 300 kohm. A 495 um pass device
  cost rejection at 10 kHz and overshoot and was not kept.

Lag network and tail scaled together
  Cutting the tail, ``xcz`` and the lag sinks to 0.4 of their size kept the overshoot but
  lowered the margin at 300 uA well below 45 degrees, because the lag node's smaller
  conductance puts the pole at ``ea`` near the crossover. A shorter transconductor
  lifted that pole only a little and raised the leakage at fast_hot. A scale of 0.8 is
  kept.

Wider input pair
  An input pair of 32/2 um at half the tail raised the rejection but lowered the margin at
  300 uA and 1 mA through the larger copy share, and the overshoot grew. Not kept.

Slew boost
  A copy of the mirror current compared with a reference added tail current when the
  amplifier's low side fell below 0.87 of its share. It fired only after the overshoot
  had peaked, since the copy share of the tail falls with the load, and was not kept.

Smaller lag capacitor
  ``xcz`` at 1.25 and 1.35 pF with the same tail cut the overshoot but lost the margin at
  300 uA, also with less copy share in the tail. Not kept.

Tail from the output bleed (kept)
  Taking 1.2 uA of the tail from the bleed through ``xtail2`` and 0.5 uA from the
  reference removed most of the tail's dependence on VDD18, and improved both the
  overshoot at VDD18 1.62 V and the margins.

The VDD18 bias alone still exceeds its 2 uW share. A tail small enough for that share
needs a smaller ``xcz`` and a larger lag conductance than the pole at ``ea`` allows with
the present transconductor.
