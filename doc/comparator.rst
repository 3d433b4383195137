Comparator
==========

The comparator is a StrongARM latch with an NMOS input pair, clocked from VDD18. It
resets while CLK is high and evaluates while CLK is low, so a decision is taken at each
falling edge. A NOR latch holds the decision until the next falling edge, and OUT (the
request) is high when INP is below INN. A three-inverter buffer makes the latch clock, the
inverse of CLK, with sharper edges than the 1 ns edges at the pin.

The input pair is drawn as two halves a side (w 2 um, l 1.5 um each) for a common-centroid
layout. By the PDK's matching constants its pair sigma is 2.2 mV.

Hysteresis comes from MOS capacitors on the latch outputs (op, on). Each side carries a
minimum nfet capacitor and a 0.55 um pfet capacitor whose source and drain are driven by
the NOR latch. The nfet capacitor is active on the side that lost the last decision and
slows that side. Alone the nfet pair gives 9 to 17 mV from slow_cold to fast_hot. The pfet
pair acts the other way, mostly at the fast corner, and holds the total between 6.3 and
7.5 mV at the three corners.

The latch outputs drive two equal minimum inverters, and only these drive the NOR latch.
A NAND latch loads op and on by its own state and must not be connected to them directly
(see the design failures).

INN reaches the gate of its input device through four divider units (242 kohm) and sees
6.2 pF of MIM capacitance there. With the 10 kohm outside, this copies the divider's
source impedance on INP (249 kohm and 6.2 pF). The charge that each evaluation takes from
the gates and returns in reset then moves both inputs alike, in step and in recovery.
VREF draws no DC current, so the resistor sets no DC error.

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
VSS    ground
=====  =========  ======================================================

The testbenches force the prior decision through ``.ic`` on the internal nets ``x`` and
``y`` of the NOR latch, so the layout must label these two nets.

Results
-------

Figures are on the schematic, with estimated wire loads. Mismatch rows use the fixed seeds
of ``signoff sim signoff/kolra.toml comparator_offset --corner CORNER --samples 20``.
Without mismatch they come from the same command with ``--samples 0``. Trip points are
relative to VREF at the comparator input. The sigma row is the larger spread of the two
trip points over the 20 seeds.

=====================================  =============  =============  =============  ============
Figure                                 typical        slow_cold      fast_hot       Budget
=====================================  =============  =============  =============  ============
offset_mv, worst of 20 seeds           10.39          10.28          10.61          at most 12
trip point sigma over 20 seeds (mV)    5.37           5.43           5.47           at most 3
hysteresis_mv over 20 seeds            7.12 to 7.68   6.06 to 6.67   5.90 to 6.69   5 to 10
offset_mv, no mismatch                 0.02           0.05           0.02           
hysteresis_mv, no mismatch             7.47           6.50           6.30           5 to 10
decision_ns at 1 mV overdrive          1.17           1.82           0.90           at most 2
power_uw at 15 MHz                     3.74           2.99           5.30           about 5
=====================================  =============  =============  =============  ============

The worst seed at every corner is seed 13. With ``--samples 5`` at typical the
worst offset is 8.09 mV (seed 2). decision_ns and power_uw come from ``signoff sim
signoff/kolra.toml comparator_speed --corner CORNER``. The decision time is the later of
the rising and the falling output, from the 50% crossing of CLK at the pin to that of OUT,
each 1 mV past its own trip point. Power is the average from VDD18 over ten clocks with the
input 1 mV below the lower trip point, so the NOR latch does not toggle.

The offset row is met at all three corners, with at least 1.39 mV of margin. The sigma
budget of 3 mV is missed by a wide margin. In copies of the schematic with a 10 mV source
in series with one gate (not kept), a shift on a latch nfet (m3) moved both trip points by
2.7 mV, and one on a latch pfet by 0.03 mV. By the PDK's constants m3 and m4 have a threshold sigma of 10.6 mV each, which gives
about 4 mV of input offset, against 2.2 mV from the input pair. Making m3 and m4 w 2 um,
l 1 um doubled the hysteresis to 16 mV and slowed the slow_cold decision to 6.8 ns, so it
was not kept. The next step is a longer integration phase before m3 and m4 conduct, or
wider m3 and m4 at l 0.3 um with the hysteresis tuned again.

The highest upper trip point over the 20 seeds is 13.6 mV above VREF at the comparator
input (typical), or 16.6 mV at VMID. With the lower trip at 1.461 V, the upper trip stays
at or below 1.478 V, under the 1.5 V of VIN/2 at 3.0 V.

Testbenches
-----------

``comparator_offset`` feeds INP from the divider and a VMID source, and INN from 1.2 V
through 10 kohm. Each trip point is found by bisecting VMID with ``alterparam`` and
``reset`` over 12 steps of three clocks (72 clocks in all), from -30 to +30 mV at the input
in 15 uV. A trip point at the edge of that range prints an error, which voids the run.
The step of each transient is at most 20 ps, with ``reltol`` 1e-4, because
the decision turns on tenths of a millivolt. ``passes`` repeats the whole search.

``comparator_speed`` finds both trip points in the same way over 10 steps, then runs one
transient 1 mV past each.

Mismatch across reset
^^^^^^^^^^^^^^^^^^^^^

``reset`` parses the deck again, so each bisection step could draw new mismatch. This was
checked with ``signoff sim signoff/kolra.toml comparator_offset --corner typical
--samples 2 --at passes=2``, which repeats the whole search within each run. Seed 1 gave
trip points of -7.3755 and +0.1099 mV in both passes, and seed 2 gave -11.6528 and
-4.5337 mV in both passes, identical to every printed digit. The offsets of the two seeds
differ (3.63 and 8.09 mV), so mismatch is on, and seed 2 gives 8.09 mV again in the
separate 5-seed and 20-seed runs. Each step of a search therefore tests the same
comparator.

Not run
-------

No ``.noise`` of the input pair was run. The crossings of the specification's ranges
(slow and hot, fast and cold) were not run. The layout does not exist yet, so every figure is schematic.

Design failures
---------------

Hysteresis of the opposite sign
  The first hysteresis pair was two long nfets (w 0.42 um, l 8 um) with their gates on the
  inputs, switched onto the latch's internal nodes by the NOR latch. The output toggled
  every clock at ±2 mV. When the tail falls, the long channel draws much of its charge
  from the drain node and slows the side that it should speed up. MOS capacitors on op and
  on replaced them.

Hysteresis from the NAND latch
  With a NAND latch on op and on and no hysteresis devices, the hysteresis was 28 to
  53 mV, depending on the testbench. Each NAND input loads its node by a different gate capacitance in each state of
  the latch. Two equal inverters now isolate op and on, and a NOR latch follows them,
  which left under 2 mV in the same reference-ramp transient (its resolution is 1.3 mV).

Hysteresis spread over the corners
  A minimum nfet capacitor pair alone gave 9.4, 12.9 and 17.3 mV at slow_cold, typical
  and fast_hot, and a pfet pair alone (w 1.68 um, read with a 0.1 ns step) 0.7 to 22 mV. The two together, the pfet pair
  switched the other way, give 6.3 to 7.5 mV.

Offset from kickback recovery
  With INN behind the bench's 10 kohm and INP behind the divider's 249 kohm, the trip
  points were centred 2.7 mV below VREF in a 17 us transient with a slow reference ramp
  (a design-time testbench that was not kept). The charge taken from the gates at each
  evaluation is returned in reset, but INN recovers within a clock and INP does not, so
  INP is about Q/2C high when the next decision is taken. The internal 242 kohm on INN matches the two source impedances. The offset
  without mismatch fell below 0.4 mV, and is 0.02 mV at typical in the final design.

Trip points that depend on the time step
  With a 0.1 ns step the nfet capacitor pair read 19.5 mV of hysteresis at typical. With
  20 ps it read 12.4 mV, with 10 ps 12.6 mV, and with 20 ps and ``reltol`` 1e-4 12.9 mV.
  The testbenches now bound the step to 20 ps with ``reltol`` 1e-4.

Offset sigma above budget
  The trip points spread by 5.37 mV (one sigma) at typical against the 3 mV budget. The
  cause and the fixes tried are under Results, and the item is open.
