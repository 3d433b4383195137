Feedback divider
================

The divider scales VMID down to the comparator's INP (VFB). It contains 50 equal
res_high_po units (w 0.35 um, l 66 um, 66.6 kohm each), 9 from VMID to VFB and 41 from VFB
to VSS, so VFB is 1.2 V when VMID is 1.4634 V. That is the lower trip point of VMID, and it
comes from unit counts alone, so it holds over process and temperature as far as the units
match. The unit is the one that the comparator uses for its four resistors on INN.

A cap_mim_m3_1 capacitor sits across each string, so VFB follows VMID without lag and the
comparator's kickback sees a low impedance. Both are built from 10 x 10 um units, 26 across
the upper string (Ctop) and 5 across the lower one (Cbot). The two time constants are equal
when Ctop is 41/9 of the capacitance from VFB to VSS. With Cbot alone that would be 22.8
units. The three more units offset the comparator's gate capacitance and the strings' own
capacitance to substrate, both of which add to Cbot. Every top plate is on VFB, so the
metal 3 bottom plates load VMID and VSS, where their capacitance to substrate does no harm.
The capacitance on VFB is then close to the 30 units that the comparator carries on its
reference input, so the kickback stays common mode.

The divider's source resistance at VFB (7.4 units) is higher than the comparator's four
units on INN. This matters only for the recovery after a kick, since both inputs hold their
charge on the capacitors.

Budgets
-------

=======================  ============================  ==============================================
Quantity                 Budget                        Basis
=======================  ============================  ==============================================
ratio VFB / VMID         9 / 50 (1.2 / 1.4634)         VMID's lower trip point with VFB at 1.2 V
power referred to VIN    1 uW                          the divider's share of the no-load power at
                                                       the slowest sampling rate
Cbot                     at least 1 pF                 large against the strings' 60 fF to substrate
=======================  ============================  ==============================================

The string current and the ratio at 1 MHz have rows of their own (``divider_current`` and
``divider_tracking``), whose limits and bases stand in the datasheet's design budgets.

Ports
-----

======  =========  ===========================================
Port    Direction  Function
======  =========  ===========================================
VMID    input      intermediate rail, 1.4634 V at the lower trip
VFB     output     divided rail to the comparator's INP
VSS     ground     substrate of the resistors and lower plate
======  =========  ===========================================

Layout
------

``layout/divider.tcl`` draws the block with the PDK's device generators in Magic
(``make layout`` writes ``build/layout/divider.gds``).

The 50 units stand in one row on a pitch of 0.83 um, drawn as one generator cell of 52
resistors inside its own substrate guard ring. The 9 upper units sit at positions 3, 8, 14,
19, 24, 30, 35, 41 and 46 of the row (0 to 49), evenly among the 41 lower units and
symmetric about the centre of the row but for the middle unit. A gradient along the row
therefore shifts both strings alike and almost cancels in the ratio. Each end of the row
carries a dummy unit with both ends and its body on VSS, which LVS drops as a shorted
dummy. The guard ring has metal 1 on its two long sides, and the dummies, the lower
string's VSS end and the lower capacitor's plates are strapped to it.

Neighbouring lower units are joined on metal 1 at the inner part of their contacts, and a
lower link that passes an upper unit runs on metal 2. The upper units rise on metal 2 from
the outer part of their contacts to metal 3 tracks above and below the row. VMID leaves
unit 3 on a track of its own below the row, and VFB leaves units 46 and 49 on the upper
track. Both reach metal 3 risers between the row and the capacitors.

The capacitors stand right of the row in four columns of eight units. Three columns are
Ctop. The last column holds Cbot in its upper five units, one empty place, and the two
remaining Ctop units at its foot. The top plates of every column join a metal 4 VFB bus
along the upper edge, and the foot units reach Cbot's top plate through the empty place.
Ctop's bottom plates join a VMID bus along the lower edge. Cbot's bottom plates join a VSS
bus above the VFB bus, which drops on metal 2 to the guard ring.

Only VMID, VFB and VSS are labelled, each made a port in that order. Inner nets carry no
labels, so the extracted cell has exactly the schematic's pins. ``blocks/divider.sp`` lists
the units as drawn: netgen adds the parallel MIM units by area and merges the series
resistors of each string.

Verification
------------

The testbench ``divider_ratio`` drives VMID at 1.46 V and loads VFB with the comparator
while it evaluates (CLK low), where its input capacitance is largest. It prints the DC
ratio, the ratio at 1 MHz against DC (row ``divider_tracking``, in the divider's own
sign-off configuration on the extracted layout) and the string current (row
``divider_current``). ``comparator_offset`` and the whole-circuit testbenches use the
extracted divider as well. The figures are in the datasheet.

The planted fault ``divider_capacitor_ratio`` draws and lists the upper capacitor with one
full column fewer, so LVS still matches and ``divider_tracking`` must fail.

Design failures
---------------

1 MHz ratio low
  With Ctop and Cbot in the exact inverse ratio of the strings the 1 MHz ratio came out low,
  because the comparator's gates and the strings' capacitance to substrate add to Cbot.
  Three more Ctop units offset it.

Divider current at the low resistor corner
  With units of l 60 um the string drew over 1 uA at the low-resistance crossing, since its
  current follows the resistors alone. The units were lengthened to 66 um, and the
  comparator's four units on INN with them.

No-load power and efficiency at 100 uA
  The earlier 28-unit string took more than the divider's 1 uW share once the comparator was
  sampled at a low rate, and the light-load efficiency at 100 uA stayed below its 60% budget.
  The string was lengthened to 50 units of the same length (9 over 41), which keeps the unit
  that the comparator shares. This was one of the recorded attempts on efficiency at 100 uA.

Single-row capacitor array
  The generator's metal 4 strips reach the edges of a capacitor array only when it has two
  rows or more, so Cbot drawn as one row missed the buses and LVS found floating plates.
  Cbot is drawn as a column of five units.

Guard ring vias on four sides
  Vias on all four sides of the generator's guard ring broke the metal 1 and contact rules
  at its corners. Vias are drawn on the two long sides only.
