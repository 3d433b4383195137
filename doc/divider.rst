Feedback divider
================

The divider scales VMID down to the comparator input (VFB). It contains 39 equal
res_high_po units (w 0.35 um, l 66 um, 66.6 kohm each), 7 from VMID to VFB and 32 from VFB
to VSS, so VFB is 1.2 V when VMID is 1.4625 V. The ratio comes from unit counts alone.
The string is 2.6 Mohm, so its current from VMID costs under 1 uW at VIN at the typical
corner, which is its share of the no-load budget.

A cap_mim_m3_1 capacitor sits across each string, built from 10 x 10 um units
(0.21 pF each) with 26 units across the upper string and 5 across the lower one. A ratio of
22.9 to 5 would make Ctop Rtop equal to Cbot Rbot for the bare divider. The three extra
upper units cancel the comparator's input capacitance and the strings' own capacitance to
substrate. Every top plate is on VFB, so the metal 3 bottom-plate load falls on VMID and
VSS. The total capacitance on VFB is 6.5 pF, within 4% of the copy that the comparator
carries on its reference input, so the kickback stays common mode.

The unit is the one that the comparator uses for its four resistors on INN. The divider's
source resistance at VFB (5.7 units) is higher than those four units, which matters only
for the recovery after a kick, since both inputs hold their charge on the capacitors.

Ports
-----

======  =========  ===========================================
Port    Direction  Function
======  =========  ===========================================
VMID    input      intermediate rail, 1.4625 V at the lower trip
VFB     output     divided rail to the comparator's INP
VSS     ground     substrate of the resistors and lower plate
======  =========  ===========================================

Verification
------------

The testbench ``divider_ratio`` drives VMID at 1.46 V and loads VFB with the comparator
while it evaluates (CLK low), where its input capacitance is largest. It prints the DC
ratio, the ratio at 1 MHz against DC (row ``divider_tracking``) and the string current
(row ``divider_current``). The figures are in the datasheet.

Design failures
---------------

1 MHz ratio low
  With capacitor units in the exact inverse ratio of the strings the 1 MHz ratio was
  1.6% low, because about 0.1 pF on VFB (the comparator's gates and the strings' capacitance
  to substrate) was left out. Extra upper units (three with the 39-unit string) cancel it.

Divider current at the low resistor corner
  With units of l 60 um the 28-unit string drew 1.07 uA at the ``slow_passives_low``
  crossing, since its current follows the resistors alone. The units were lengthened to
  66 um, and the comparator's four units on INN with them.

No-load power
  The 28-unit string drew 0.78 uA from VMID, about 1.3 uW at VIN, over the divider's 1 uW
  share once the comparator was sampled at a low rate. The string was lengthened to 39 units
  of the same length (7 over 32), which keeps the unit that the comparator shares.
