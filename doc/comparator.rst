Comparator
==========

The comparator is a StrongARM latch with an NMOS input pair, supplied from VDD18. It
resets while CLK is high and evaluates while CLK is low, so a decision is taken at each
falling edge. A set-reset latch holds the decision until the next falling edge, and OUT
(the request) is high when INP is below INN. INP is the divider's output (VFB) and INN
the 1.2 V reference.

Operation
---------

One inverter makes the latch clock ``ckl``, the inverse of CLK. Its PMOS is six times as
wide as its NMOS, so ``ckl`` starts to rise early in the 1 ns falling edge at the pin.
While ``ckl`` is low, four PMOS devices hold the drains of the input pair (``dp``, ``dn``)
and the latch outputs (``op``, ``on``) at VDD18. When ``ckl`` rises, the tail discharges
the input pair's drains at a rate set by INP and INN, the NMOS latch pair (``xm3``,
``xm4``) turns on as they fall, and the cross-coupled PMOS pair completes the decision.
The side whose input is higher pulls its latch output low.

The set-reset latch moves each of its outputs one gate after the StrongARM. When ``op``
falls, ``xmxp`` pulls ``x`` high from ``op`` directly and ``xmy1n`` pulls ``y`` low from
``opb``. When ``on`` falls, ``xmyp`` and ``xmx1n`` do the same the other way round. Two
weak inverters (keepers of w 0.42 um) hold ``x`` and ``y`` while ``op`` and ``on`` are in
reset. ``x`` is high after INP was above INN, and the output driver inverts it.

Budgets
-------

=================================  =============================  ==========================================
Budget                             Value                          Basis
=================================  =============================  ==========================================
offset, one sigma                  at most 3 mV                   the offset row allows 12 mV over 20 seeds
power at one clock in eight        2 uW                           the comparator's share of the no-load
                                                                  power at light load
=================================  =============================  ==========================================

The systematic offset, the hysteresis and the decision time have rows of their own
(``systematic_offset``, ``comparator_hysteresis`` and ``comparator_decision``), whose
limits and bases stand in the datasheet's design budgets.

Offset and hysteresis are taken on the extracted layout. The systematic offset is the
centre of the two trip points with mismatch off, from ``signoff sim
signoff/comparator.toml comparator_offset --corner CORNER --samples 0`` at each corner in
turn, as (``trip_low_mv`` + ``trip_high_mv``) / 2. The power at the full clock rate is
set mostly by the wiring on the latch nodes, which each decision charges, so the energy
per decision must not grow with a change of the layout.

Sizing
------

The input pair is drawn as two devices a side (w 6.5 um, l 1 um each) for a common
centroid. Their area sets the offset sigma. Their length flattens the hysteresis over the
corners, since shorter devices gave a fast corner far above the slow one. The tail (w 3 um,
l 0.15 um) is of minimum length, so evaluation starts on the clock edge, and wide enough
to discharge the drains within the decision budget.

The NMOS latch pair is w 4 um, l 0.4 um, because its threshold mismatch reaches the input
with a gain of about a quarter. The PMOS latch pair (w 1 um, l 0.3 um) carries little of
the offset. The reset devices (w 0.5 um) restore their nodes within the half clock. The
inverters on ``op`` and ``on`` load both equally and are wide enough (w 0.64 and 2 um) to
drive the set-reset latch quickly. ``xmxp`` and ``xmyp`` (w 2.52 um) set ``x`` and ``y``
in one stage against the keepers. The output driver (w 0.84 and 1.68 um) drives one hd
gate input and its wire.

Hysteresis
----------

A pair of NMOS devices beside the input pair (``xmh1``, ``xmh2``, w 0.42 um, l 2.95 um)
sets the hysteresis. Their drains sit on ``dp`` and ``dn`` and their sources on the tail.
Their gates are driven crosswise: the device on ``dp`` takes ``y`` and the device on ``dn``
takes ``x``, so the device that is on always sits on the side that lost the last decision.
While the tail falls, the on device adds its channel capacitance to its drain, which slows
that side and makes the previous decision more likely. Its drain current works the other
way, but at this length the capacitance wins.

The set-reset latch adds a hysteresis of its own. When a decision changes the state,
``x`` and ``y`` move while ``op`` and ``on`` are still regenerating and push back on them.
This part grows from the slow to the fast corner.

The race follows the speed of the latch clock, so the window holds with a 1 ns edge on CLK and
not with the faster edge of the sampling clock gate that drives CLK in Kolra.

The device that is off adds only its overlap capacitance, and the one that is on is the
same device in every cycle of a given state, so its own mismatch moves one trip point by a
small fraction of the hysteresis. Because the mechanism is a ratio of capacitances on
``dp`` and ``dn``, it follows the wiring on those nodes. The length is therefore tuned on
the extracted netlist, and the schematic, which carries no wiring, reads far above the
window. The attempts to set it by device ratios instead are recorded under Design
failures.

Kickback
--------

INN reaches the gates of its input devices through four res_high_po units (w 0.35 um,
l 66 um, the divider's unit) and sees 30 cap_mim_m3_1 units of 10 x 10 um there, the
capacitance that the divider places on INP. The charge that each evaluation takes from
the gates therefore moves both inputs alike. The four units and the 10 kohm reference
resistor outside are less than the divider's source resistance (about 7.4 units), which
matters only for the recovery after a kick. The schematic lists the 30 units one by one,
as the layout draws them, because LVS compares MIM units by area.

Ports
-----

=====  =========  ======================================================
Port   Direction  Function
=====  =========  ======================================================
CLK    input      15 MHz clock, VDD18 logic; evaluates while low
INP    input      feedback (VFB) from the divider, about 1.2 V
INN    input      reference (VREF) through about 10 kohm from outside
OUT    output     request, high when INP is below INN; VDD18 logic
VDD18  supply     1.62 to 1.98 V
VSS    ground     also the guard ring and every NMOS tap
=====  =========  ======================================================

The six ports are the only ports of the layout's top cell, in this order. ``x`` and ``y``
are labelled as plain text, so the extracted netlist keeps them as inner nets of those
names, and the testbenches set the prior decision on them through ``.ic``.

Layout
------

``layout/comparator.tcl`` draws the block with the PDK's device generators in Magic
(``make layout`` writes ``build/layout/comparator.gds``). ``layout/render.py`` draws a
picture of that file, run with ``$PYTHON_EXE``.

The core is mirrored about a vertical axis. ``dp``, ``op``, ``opb``, ``x`` and INP lie on
the left and their partners on the right, so every pair of nets sees the same wiring. The
rows, from the bottom up, are:

====  =====  ================================================================
Row   Type   Devices, from the axis outward
====  =====  ================================================================
r1    NMOS   ``xm2b`` and ``xm1b``, dummies
r2    NMOS   ``xm1a`` and ``xm2a``, dummies
r3    NMOS   tail halves, latch pair, dummies, hysteresis pair, dummies
r4    PMOS   latch pair, reset devices of ``op``/``on`` and ``dp``/``dn``, dummies
r5    NMOS   inverters, set-reset pull-downs and keepers, dummies
r6    PMOS   inverters, set-reset pull-ups and keepers, dummies
r7    NMOS   clock inverter halves, output driver and a dummy opposite it
r8    PMOS   clock inverter halves, output driver and a dummy opposite it
====  =====  ================================================================

The input pair is a cross-quad in two rows (``xm2b`` beside ``xm1b`` below, ``xm1a``
beside ``xm2a`` above), which keeps the common centroid and maps ``dp`` onto ``dn`` under
the mirror. The tail (w 3 um in the schematic) is drawn as two devices of w 1.5 um, and
the clock inverter as two halves of w 0.5 and 3 um, one on each side of the axis. LVS
merges each pair into the schematic's device. Every matched row ends in dummies at both
ends, with all their terminals on their own tap ring. The output driver sits on the left
only, with a dummy of its size opposite, because ``OUT`` and ``x`` move only after the
decision.

Every transistor has its own tap ring, and every ring is tied to its supply in metal 1.
The rings of each half row are chained by bars across the gaps at the row's centre. Where
a device's outer terminal is the supply, a short bar under the diffusion joins its ring
to that terminal's stub. The two input rows have no supply terminal, so their outermost
dummies are strapped down to a VSS track, on mirrored sides. No strap runs beside a latch
net. Each PMOS row sits in one well. A substrate guard ring in local interconnect and
metal 1 surrounds the whole block and is strapped to the VSS tracks of the first and the
seventh channel on both sides.

Wiring runs in channels between the rows, with gates on metal 1 stubs up to metal 2
tracks, and drains and sources down to others. Metal 3 risers join a net's tracks between
channels. ``dp``, INP, ``op`` and ``y`` each cross the axis once on a metal 2 track of their
own. The crossing tracks of ``dp``, ``op`` and ``y`` lie between two supply tracks that
land no stubs, so both crossings of a pair see the same neighbours. INP's crossing needs
no such care, since both inputs carry several picofarads. The latch clock rises on the axis. The capacitor
array and the four resistors sit below the core.

Testbenches
-----------

``comparator_offset`` feeds INP from the divider and a VMID source, and INN from 1.2 V
through 10 kohm. Each trip point is found by bisecting VMID over 10 steps of two clocks,
from -30 to +30 mV at the input, with the prior decision set by ``.ic`` on ``x`` and ``y``
and one ``reset`` before each search. Only the second decision of a step is read, since
the first after the operating point reads the hysteresis high. A trip point at
the edge of the range prints an error, which voids the run. The transient step is at most
0.1 ns with ``reltol`` 1e-4, because the decision turns on tenths of a millivolt.
``passes`` repeats the whole search within one run, to check that a ``reset`` draws no
new mismatch.

``comparator_speed`` finds both trip points by the same bisection and then runs one
transient 1 mV past each. The decision time is the later of the rising and the falling
output, from the 50% crossing of CLK at the pin to that of OUT. Power is the average from
VDD18 over ten clocks with the input 1 mV below the lower trip point, so the set-reset
latch does not toggle.

In ``signoff/comparator.toml`` only the comparator is a cell, so the divider comes in
through the configuration's ``[spice] include`` as its schematic.

Planted fault
-------------

``tests/cases/faults/comparator_dp_riser_open.patch`` drops the channel c3 track from the
``dp`` riser in the layout script, which leaves the drains of ``xmr3`` and ``xmr4`` off
``dp`` and ``dn``. ``signoff/comparator.toml`` lists it as a fault that LVS must catch.

Design failures
---------------

Hysteresis of either sign
  With the pair's gates the other way round (the device on ``dp`` driven by ``x``), its
  drain current and its channel capacitance pulled in opposite directions, and the sign
  changed with length and corner. Driving the gates crosswise lets the capacitance set
  the sign at every length.

Offset from unequal wiring
  The first layout placed every device in one row with shared channels, and ``op``
  coupled to ``x`` several times more than ``on`` to ``y``, so the extracted comparator
  never changed its decision inside the search range. The mirrored layout replaced it.

Crossing tracks with one-sided neighbours
  The first crossing tracks of ``dp`` and ``dn`` lay between a VSS track and each other,
  so only one of them ran beside VSS. Later the tap straps landed on the supply track
  beside one crossing track only. Both tracks of each latch net's crossing now lie between
  supply tracks that land no stubs.

Clock inverter off the axis
  The clock inverter once sat on one side of the axis with its ``ckl`` tracks on that
  half, so ``ckl`` coupled more to ``on`` than to ``op`` and gave a systematic offset of
  about 2 mV. It is now drawn as two halves mirrored about the axis.

Labels as ports
  Magic's ``port makeall`` made every label a port, so a parent saw ``x`` and ``y`` as
  pins. Only the six ports are now made ports, by index.

Wiring capacitance on the latch nodes
  With the risers in a zone beside the core, ``dp`` and ``dn`` carried about twice their
  present wiring, the hysteresis on the extracted netlist turned negative and the decision
  at slow_cold missed its budget. The risers now stand between the devices.

Decision time after extraction
  A three-stage clock buffer and a NOR latch, two gates in series in one direction, missed
  the decision budget at slow_cold after extraction. One clock inverter, the set-reset
  latch, a wider tail and output driver, and the input pair at l 1 um brought it inside.

Power at the full clock rate
  The first budget allowed 5 uW at the full clock rate, which the drawn block exceeds by
  more than twice. A narrower input pair or clock inverter slowed the decision at
  slow_cold, a narrower tail saved nothing, and removing the reset devices of ``dp`` and
  ``dn`` made the hysteresis negative. The light-load mode samples the comparator at one
  clock in eight instead, where its share is the budget above.

Shorted gate stubs
  Gate stubs of one row once reached a track above the drain stubs of the row above at
  the same positions, which shorted ``opb`` and ``onb`` to VDD18. Gates and drains of one
  net now use two tracks, gates below and drains above.

Capacitor array in columns
  The generator joins the units of a cap_mim_m3_1 array within each column only, and LVS
  counted five capacitors where the schematic has one. Metal 4 bars join the top plates
  along the top edge and the bottom plates along the bottom edge.

Hysteresis by device ratios, first attempt
  To make the schematic and the extracted layout agree, an extra input device on each side
  (w 0.5 um, l 1 um, gate on that side's input) was switched in at its source by ``x`` or
  ``y`` on the side that won, so its current favoured the last decision. On the schematic
  it gave 6.8, 13.8 and 20.9 mV at slow_cold, typical and fast_hot.

Hysteresis by device ratios, second attempt
  LVT extra devices (w 0.42 um, l 1.5 um), whose larger overdrive at the slow corner should
  flatten the ratio, gave 8.0, 14.8 and 22.0 mV. At l 2 um the standard device's channel
  capacitance cancelled its current, and without the pair the set-reset latch alone gave
  0.3, 3.75 and 6.9 mV.

Hysteresis by device ratios, third attempt
  Extra devices of w 0.42 um, l 1.3 um with the tail halved to w 1.5 um gave 3.0, 7.1 and
  12.4 mV. A current ratio acts through the input pair's current over its transconductance,
  which more than doubles from slow_cold to fast_hot, so no ratio fits the 2 to 1 window.
  The capacitance-set pair stays, and the schematic still reads far above the extracted
  layout.
