LDO
===

The LDO takes the intermediate rail (VMID, about 1.35 to 1.7 V) down to 1.2 V for loads
of 10 uA to 1 mA. Its pass gate is driven with a current, so the amplifier's output sees
one small gate and the gate's pole lies above the loop's crossover. An NMOS transconductor (``xgm``) pulls its current through a
diode-connected copy of the pass device (``xdiode``, 10 um against the pass device's 660 um,
1 to 66), so the gate sits one gate-source voltage below VMID and follows it. The error
amplifier is a five-transistor stage with a thick-oxide NMOS input pair and an LVT PMOS
mirror, supplied from VDD18. VOUT drives ``xin2``, whose rise lowers the transconductor's
gate.

The output pole (1 nF ``xcout``) is dominant. The amplifier's output (``ea``) carries a
lag network: ``xcz`` (1.8 pF) couples ``ea`` to the diode ``xz``, so the amplifier has its
full gain at low frequency and a gain of about 3 above the lag zero. The amplifier's fixed
tail (about 1.7 uA) and the lag node's sink (40 nA) are fixed, and a copy of the load
current (``xcopy``, 1/132 of the pass current) adds to both: ``xtail1`` takes 0.64 of it
into the tail and ``xz1`` 0.16 of it into the lag node. The lag zero therefore follows the
crossover as the load changes, and the lag node's share of the copy current damps the gate
pole at medium loads.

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
VSS   0 V       ground, substrate and guard ring
===== ========= ===============================================================

Budgets
-------

========================================= ======================== ==============================================
Item                                      Budget                   Basis
========================================= ======================== ==============================================
rejection at 10 kHz and 1 mA              at least 42 dB           about 35 dB of loop gain and the gate
                                                                   tracking VMID, 2 dB over the limit
no-load power at typical                  at most 5 uW             the LDO's share of the 10 uW light-load
                                                                   budget, beside the comparator's 2 uW, the
                                                                   clock path's 1.5 uW, the divider's 1 uW and
                                                                   the stage's 0.5 uW
output capacitor                          about 0.5 mm2 of MIM     1 nF at about 2 fF/um2
========================================= ======================== ==============================================

Dropout, phase margin over the load range, the load steps, settling after enable, the
VDD18 bias and the output under mismatch have rows of their own, whose limits and bases
stand in the datasheet's design budgets.

The no-load power counts the block's power from VDD18 and its current from VMID referred
to VIN. Each microampere from VMID costs VIN/2 times that at the input, because the 2:1
stage draws half its output charge from VIN. ``ldo_bias`` prints it as ``ldo_power_uw``
beside the VDD18 bias alone. The no-load current goes to four places: the reference and
the amplifier from VDD18, and the gate pull-up and the output bleed from VMID. The
transconductor and the pass device carry only what those two need.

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
the tail at 6 to 1. Because VOUT is regulated, this part of the tail does not follow
VDD18, and the bleed that an unloaded output needs anyway costs no current of its own.
While VOUT is low (disabled, or early in start-up) only the reference's part of the tail
remains.

Light load
~~~~~~~~~~

A 200 kohm res_high_po from VMID to the pass gate (``xpu``) lets the gate close quickly
when the load falls, and its conductance lifts the gate pole at 10 uA, where the diode
alone carries about 0.15 uA. The pass device is 660 um wide, which keeps the dropout at
1 mA inside its budget while its gate capacitance is small enough that this weak pull-up
gives the margin at 10 uA.

At no load the output needs a bleed for two reasons. A start-up or a falling load can
leave VOUT above its level, and only the bleed brings it back, which ``xbleed`` does in
about 100 us from a start-up overshoot. At fast_hot the pass device's own leakage, with
its gate at VMID, exceeds that bleed. ``xleak`` is a 20 um copy of the pass device (1/33 of
its width) held off, and ``xleakd`` and ``xleakout`` draw 66 times its leakage from VOUT,
twice the pass device's. That bleed follows the leakage over process and temperature, so
it is negligible at typical.

Falling load
~~~~~~~~~~~~

The lag diode can only source current into ``z``. When ``ea`` falls, the diode holds
``z`` and the amplifier moves ``ea`` through ``xcz``. When ``ea`` rises faster than the
sink can follow, ``z`` lifts off and returns only through its sinks (40 nA plus the copy
share). Between 1 mA and 10 uA the voltage on ``xcz`` changes by about 0.55 V, and the
amplifier must move that charge with a small differential current while the load falls.
The overshoot after a falling load, the hardest case of the load steps, is therefore set
by the fixed tail over ``xcz``. The worst case is fast_hot with VDD18 at 1.62 V, where the
reference's part of the tail is lowest. A larger ``xcz`` buys phase margin at 100 and
300 uA and costs overshoot, so its size is a balance between the two.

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
disable the slow reset moves the lag capacitor to ``ea`` low with ``z`` held by its diode,
so the next enable is slewed through the capacitor and the output rises without
overdriving the pass device. The disabled output is held under 50 mV against the pass
device's leakage with VMID at 1.8 V.

Layout
------

``layout/ldo.tcl`` draws the block with the PDK's device generators in Magic (``make
layout`` writes ``build/layout/ldo.gds``). The schematic lists every device as it is drawn:
the resistors as their series units, the MIM capacitors as their units, and transistors
split into fingers where the layout splits them. LVS merges the parallel fingers and the
series units.

Placement
~~~~~~~~~

The core is a stack of device rows with a wiring channel below each row, and the output
capacitor stands to its left. From the bottom up the rows are:

#. the resistors (``xrbias``, ``xbleed``, ``xrf``, ``xpu``, ``xrs``), each a chain of
   res_high_po units of w 0.35 um with both ends at the bottom;
#. the NMOS mirrors of the tail and the leakage bleed, with a dummy at each end of the
   tail mirrors;
#. the lag sinks, the enable switches and the dropout clamp;
#. the thick-oxide transconductor and input pair;
#. the PMOS mirror and the lag diode on VDD18, in one well;
#. the lag capacitor ``xcz``;
#. five rows of the pass device with its copies, then ``xleak`` and ``xoff``, all in one
   well on VMID;
#. the reference filter capacitor ``xcf``.

Every row sends its drains, sources and plates down to the channel below it and its gates
up to the channel above it. In each channel the gate tracks lie below the drain and source
tracks, so stubs from the two rows never meet. Tracks are on metal 2, stubs on metal 1
(metal 4 from the capacitors), and metal 3 risers to the left of the rows join the tracks
of a net. ``ea``, ``z``, ``ao``, ``d1`` and ``pg`` have the risers nearest the rows, with
2 um to their neighbours, and their tracks keep 1 um to the next track. The devices on
these nets sit at the left ends of their rows, and ``xcz`` sits just above the amplifier,
to keep those nets short. Their wiring capacitance sets much of the phase margin.

Matching
~~~~~~~~

* Input pair: one thick-oxide device of ten fingers of w 2 um, l 4 um. The middle eight are
  ``xin1``, ``xin2``, ``xin2``, ``xin1`` in pairs that share a drain, so both halves have
  the same centroid. The end fingers are dummies with every terminal on the tail.
* Mirror: the same pattern for ``xld1`` and ``xld2`` in LVT PMOS, with the end dummies on
  VDD18.
* Tail mirrors: ``xtail0`` beside ``xref``, ``xtail1`` beside ``xadapt`` and ``xtail2``
  beside ``xoutd``, all at l 2 um in one row between two dummies.
* Pass device: five rows of 56 fingers of w 2.5 um, l 0.75 um, sharing source and drain
  strips. The end finger of each row is a dummy on VMID. Every drain strip serves two
  fingers. The middle strip of the second and fourth rows is the diode (four fingers in
  all), and the middle strip of the third row is the load copy (two fingers), so both
  copies have the pass device's centroid and finger. The unit finger is what made the copy
  5 um wide (1/132) with ``xadapt`` widened to match, since 4 um is no multiple of it.
* ``xleak`` uses the same finger, eight of them between two dummies.

Every transistor has its own tap ring, strapped to its bulk track on metal 1. The
resistor units of a chain share their rings, which are strapped at the chain's first
unit. A tap ring on VSS surrounds the whole block and is strapped to VSS above the
capacitor.

Capacitors
~~~~~~~~~~

``xcout`` is an array of 22 by 25 cap_mim_m3_1 units of 30 by 30 um (550 units, about
0.5 mm2 of MIM). Its top plates (VOUT) are joined on metal 4 below the array and its
bottom plates (VSS) above it, and each bar runs on metal 4 to its riser, where it is
joined to the riser through a row of vias. ``xcz`` is two units of 27 by 15.5 um (top
plate ``ea``) and ``xcf`` six units of 28.6 um (top plate ``vrf``).

Ports and labels
~~~~~~~~~~~~~~~~

Only the six ports of the schematic are ports of the layout. Every inner net with a track
carries a plain label on metal 2 (``ea``, ``z``, ``fb``, ``pg`` and the others), which
keeps its name in the extracted netlist for the testbenches' probes and ``.ic`` lines.

Testbenches
-----------

The loop bench breaks the loop at the sense line between VOUT and the amplifier's gate
``fb`` with a voltage source from VOUT to ``fb``. The sense resistors stay in place, since
a resistor across an ideal source draws its current from the source alone. Keep the sense
line as the only path from VOUT to ``fb``.

``ldo_accuracy`` takes the operating point at 1 mA and prints the output's distance from
1.2 V. It serves the mismatch row of the LDO's own configuration.

``ldo_bias`` raises EN at 2 us with the output at 0 and no load and averages from 150 to
200 us. The output must be back at its level by then, or the pull-up carries no current
and the figure reads low, so check ``vout_idle_mv`` beside it.

The whole-circuit benches that start at regulation (``load_steps``, ``steady``,
``idle``) set ``ea`` and ``z`` by ``.ic`` to their operating points at 10 uA (no load
for ``idle``) for each corner, with the process told by the kit's oxide-thickness
parameter (``sw_tox_lv_corner``) and a small slope with VDD18. These values come from an
operating point of the block at VMID 1.47 V (1.455 V for ``idle``, whose output also
starts at its no-load level) and must be taken again when the amplifier, the lag network,
the transconductor or the bleed is resized. Each bench prints ``vout_drift_mv``, which
must stay under 1 mV, and ``load_steps`` also prints how far ``ea`` moved during the
EN-low start (``ea_shift_mv``).

Design notes
------------

Gate drive current at light load
  A 1 to 33 diode took 3% of the load from VMID. The diode is 1 to 66 and the
  transconductor half as wide, which keeps the loop gain and halves the gate pole.

Lag node lifted during the enable's start
  With every sink of ``z`` switched out while EN was low, ``xz`` lifted ``z`` and ``ea`` in
  the controller's 150 ns start. The fixed 40 nA sink (``xz0``) now stays on ``z``.

Amplifier output following VMID
  On VMID the amplifier's output followed the rail into the transconductor and cost
  rejection. The amplifier runs from VDD18 with a thick-oxide pair for its 1.2 V inputs.

Too little loop gain at 10 kHz
  The pass device works at 0.15 to 0.2 V across it, so rejection at 10 kHz is the loop
  gain there. The gain above the lag zero is about 3 and the pass length 0.75 um.

Amplifier mirror out of saturation at slow_cold
  The transconductor needs about 1.2 V on its gate at slow_cold and 1 mA, so the mirror
  uses LVT devices at W/L 8/4 and the transconductor is wide enough for the diode's current.

Tail current source in its linear region
  A narrow thick-oxide pair left too little voltage on the tail source. The pair is 8/4.

Unloaded output rising to VMID
  The pass device's leakage charged an unloaded output to VMID. The pass length stays at
  0.75 um and the leakage bleed holds the output at fast_hot.

Phase margin between the load points
  Margins at 10 uA and 1 mA alone hid a low margin at 300 uA. The lag node takes a share of
  the copy current and ``ldo_loop`` runs at five loads.

Overshoot when the load falls
  The output comes down only through the load and the bleed after a falling load. The
  fixed tail must stay large against ``xcz``, as described under Falling load.

Lag node left high after enable
  With the bias off while disabled, ``ea`` sat at VSS and ``z`` floated to VDD18, and
  enable settled slowly. The amplifier and bias now keep running while EN is low.

Amplifier tail switched off while disabled
  A tail switched off by EN left the mirror without current at enable, and ``ea`` was
  pulled far below its operating point. Only the amplifier's output is switched now.

Start-up at light load after a long disable
  A floating ``ea`` drifted toward VDD18 while disabled and the next enable drove the pass
  device to the clamp. The slow reset (``xeasink``, ``xzsen``) fixes this.

Output floating while disabled
  Nothing drove VOUT with EN low. ``xoutoff`` pulls it to VSS.

Output left above its level at no load
  The leakage bleed alone is negligible at typical, so an unloaded output kept its start-up
  overshoot. The 0.2 uA bleed ``xbleed`` brings it back within ``ldo_bias``'s settling time.

Overshoot in the whole circuit with VDD18 at 1.62 V
  A tail taken wholly from the VDD18 reference was smallest there. Most of the tail now
  comes from the output bleed, which does not follow VDD18.

Idle window shorter than the burst period
  Less current from VMID stretched the no-load burst period past the ``idle`` window. The
  bench runs for 160 us.

Margin lost to the drawn wiring
  Extracted wiring on ``ea``, ``z``, ``ao``, ``d1`` and ``pg`` cut the phase margin at
  every load, most at slow_cold. Those nets are short and spaced apart, ``xcz`` grew from
  1.46 to 1.8 pF, ``xz1`` from w 1 to 1.2 um, ``xtail2`` by one finger and the gate
  pull-up from 300 to 200 kohm.

Tap rings of unequal height
  Abutted generator devices of different widths overlapped their rings in part, which
  Magic refuses between subcells. Devices keep 0.6 um between their rings.

Contacts of shared resistor rings
  Strapping every resistor unit's ring put contacts of neighbouring units too close.
  Only the first unit of a chain has its ring contacted to metal 1.

Gate pads of a short two-finger device
  The generator's gate pads of ``xgmen`` at l 0.15 um and two fingers left slivers under
  the joining bar. ``xgmen`` is one finger of 8 um.

Recorded attempts
-----------------

VDD18 bias
~~~~~~~~~~

The bias from VDD18 at typical is over its 2 uW share. These attempts were made on it.

Bleed that follows the leakage (kept)
  A copy of the pass leakage replaced a fixed 1.2 uA bleed. Alone it left the unloaded
  output above its level at typical, so the 0.2 uA fixed bleed was added.

Weaker gate pull-up with a narrower pass device (kept)
  A weaker pull-up on the 990 um pass device lost margin at 10 uA. The pass device was
  narrowed to 660 um with a 300 kohm pull-up; a 495 um device cost rejection and
  overshoot.

Lag network and tail scaled together (kept at 0.8)
  At 0.4 of their size the margin at 300 uA fell well below its limit, because the pole at
  ``ea`` came near the crossover. A shorter transconductor raised the fast_hot leakage.

Tail from the output bleed (kept)
  Taking most of the tail from the bleed through ``xtail2`` removed its dependence on
  VDD18 and improved the overshoot and the margins. A smaller tail still needs a smaller
  ``xcz`` and a larger lag conductance than the pole at ``ea`` allows.

Wider input pair, slew boost and smaller lag capacitor (not kept)
  A 32/2 um pair, a tail boost from a mirror-current comparison and ``xcz`` at 1.25 to
  1.35 pF each lost margin at 300 uA or came too late to cut the overshoot.

Efficiency at 100 uA
~~~~~~~~~~~~~~~~~~~~

No-load power cut
  The LDO's bleed, pull-up and tail were cut as recorded above under VDD18 bias.

Gate drive halved
  The 1 to 66 diode halves the current that the gate drive takes from VMID at every load.

Phase margin of the drawn block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Short and spaced amplifier and lag nets
  The lag, amplifier and gate nets were moved to the ends of their rows, next to their
  risers, with wider spacing. This recovered most of the margin at 10 uA.

Lag capacitor of 1.9 pF with a larger copy share in the lag node
  This met the margin at every load and corner, but the overshoot after a falling load at
  fast_hot went over its limit.

Lag capacitor of 1.7 pF with the same copy share
  The overshoot is inside its limit and the margin holds at 10 uA, 30 uA and 1 mA. At
  slow_cold the margin at 100 and 300 uA stays just under the 50 degree budget.

Lag sink share from w 0.85 to 1.5 um
  The margin at 100 and 300 uA at slow_cold peaked near w 1.2 um for ``xz1``, still under
  50 degrees, so the share stays at 1.2 um.

Lag capacitor of 1.9 pF and a sixth tail finger
  ``xtail2`` one finger wider held the overshoot of the LDO alone inside its limit with a
  1.9 pF lag capacitor, which met the margin at every load and corner, but the whole
  circuit's load steps at fast_hot went over their 35 mV budget.

Lag capacitor of 1.8 pF, a sixth tail finger and a 200 kohm pull-up (kept)
  The stronger pull-up closes the pass device sooner after a falling load, so the load
  steps at fast_hot stay inside 35 mV, and it lifts the margin at 10 uA. It costs about
  0.3 uA more from VMID with no load, and the sixth tail finger about 0.3 uW from VDD18.
