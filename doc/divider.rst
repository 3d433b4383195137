Feedback divider
================

The divider scales VMID down to the comparator input (VFB). It contains 28 equal
res_high_po units (w 0.35 um, l 66 um, 66.6 kohm each), 5 from VMID to VFB and 23 from VFB
to VSS, so VFB is 1.2 V when VMID is 1.461 V. The ratio comes from unit counts alone.
The string draws 0.78 uA at the lower trip point.

A cap_mim_m3_1 capacitor sits across each string, built from 10 x 10 um units
(0.21 pF each) with 25 units across the upper string and 5 across the lower one. A ratio of
23 to 5 would make Ctop Rtop equal to Cbot Rbot for the bare divider. The two extra upper
units cancel the comparator's input capacitance and the strings' own capacitance to
substrate (together about 0.1 pF on VFB). Every top plate is on VFB, so the metal 3
bottom-plate load falls on VMID and VSS. The total capacitance on VFB is 6.2 pF, and the
comparator copies it on its reference input.

Ports
-----

======  =========  ===========================================
Port    Direction  Function
======  =========  ===========================================
VMID    input      intermediate rail, 1.46 V at the lower trip
VFB     output     divided rail to the comparator's INP
VSS     ground     substrate of the resistors and lower plate
======  =========  ===========================================

Results
-------

Each figure below comes from ``signoff sim signoff/kolra.toml divider_ratio --corner
CORNER`` on the schematic. The testbench drives VMID at 1.46 V and loads VFB with the
comparator while it evaluates (CLK low), where its input capacitance is largest.

===================  =======  =========  ========  ==================
Figure               typical  slow_cold  fast_hot  Budget
===================  =======  =========  ========  ==================
ratio_dc             0.82143  0.82143    0.82143   1.2/1.46 (0.82192)
ratio_error_pct      0.81     1.07       0.60      at most 2
current_ua           0.78     0.73       0.86      under 1
===================  =======  =========  ========  ==================

The DC ratio is 0.06% below 1.2/1.46, which puts the lower trip point at 1.461 V.
Mismatch was not run on this testbench. The table comes from the extracted comparator
on VFB, as the rows ``divider_tracking`` and ``divider_current`` run.

At the crossing with slow transistors and low-resistance passives (``slow_passives_low``)
the string draws 0.98 uA (``signoff sim crossings/kolra.toml divider_ratio --corner
slow_passives_low``), the most of the six crossings.

Design failures
---------------

1 MHz ratio 1.6% low
  With 23 upper and 5 lower capacitor units the 1 MHz ratio was 1.6% low at typical and
  1.8% at slow_cold. The cause is about 0.1 pF on VFB that the plain rule leaves out, the
  comparator's gate capacitance and the strings' capacitance to substrate. Two more upper
  units (4.6 times that load) bring the error to 0.4% or less at every corner.

Divider current at the low resistor corner
  With units of l 60 um the string drew 1.07 uA at the ``slow_passives_low`` crossing,
  over the plan's 1 uA, since its current follows the resistors alone. The units were
  lengthened to 66 um, which gives 0.98 uA there. The comparator's four units on INN
  were lengthened with them, so that INN keeps the divider's source resistance and the
  kickback stays common mode. The 1 MHz ratio error rose from 0.2 to 0.4% to 0.6 to
  1.1%, because the longer strings carry more capacitance to substrate against the same
  capacitor units.
