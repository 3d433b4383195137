Power stage
===========

The power stage is a 2:1 series-parallel switched-capacitor stage that makes
the intermediate rail VMID from VIN. In phase 1, S1 connects the top plate of
the flying capacitor (CT) to VIN and S2 connects its bottom plate (CB) to VMID,
so Cfly charges in series with VMID. In phase 2, S3 connects CT to VMID and S4
connects CB to VSS, so Cfly discharges in parallel with VMID. Between grants
the stage rests in phase 2. The metal-3 bottom plate of Cfly is placed on CB,
the node that swings only from 0 to VMID, to keep the bottom-plate loss low.

Ports
-----

====  =========  ==============================================
Port  Direction  Function
====  =========  ==============================================
VIN   supply     3.0 to 3.6 V input
VMID  output     intermediate rail, about 1.46 V
VSS   ground
G1    input      S1 gate, on while low (phase 1), 0 to VIN
G2    input      S2 gate, on while high (phase 1), 0 to VIN
G3    input      S3 gate, on while high (phase 2), 0 to VIN
G4    input      S4 gate, on while high (phase 2), 0 to VIN
====  =========  ==============================================

Devices
-------

======  ================  ==========  ===================================
Device  Type              Size        Between
======  ================  ==========  ===================================
S1      pfet_g5v0d10v5    240/0.5 um  VIN and CT, body on VIN
S2      nfet_g5v0d10v5    300/0.5 um  CB and VMID, body on VSS
S3      nfet_g5v0d10v5    300/0.5 um  CT and VMID, body on VSS
S4      nfet_g5v0d10v5    90/0.5 um   CB and VSS
Cfly    cap_mim_m3_1      400 pF      top plate CT, bottom plate CB
Cmid    cap_mim_m3_1      1 nF        VMID and VSS
======  ================  ==========  ===================================

CB also carries an explicit 4 pF capacitor to VSS. It is an estimate of the
bottom plate's own capacitance (1% of Cfly) and must be removed once the
stage is drawn and extracted.

S2 and S3 have their source on VMID and their body on VSS, so their gate
drive at 3.0 V is only VIN less VMID, and the threshold is raised by the body
effect. They are therefore the widest switches.

Sizing
------

Each switch is sized for at most 30 ohm on at the slow corner, so the stage's
output resistance, the root sum of squares of 1/(4 Cfly f) and 2 Ron, stays
under its 100 ohm budget with the low-corner MIM. The switches' gate charge is
the larger part of the energy per granted cycle (35 pJ from VIN, of which about
25 pJ is gate drive and about 10 pJ bottom plate), so no switch is wider than
its on-resistance needs. The on-resistance is taken with 10 mV across each
device alone (``switch_ron``), and the output resistance as (VIN/2 less VMID)
over 1 mA with every cycle granted at 15 MHz (``stage``), so it includes the
bottom-plate charge as extra load. The energy per grant is the VIN energy per
cycle beyond what an ideal 2:1 stage draws for the load, which counts gate
drive, bottom-plate charge and shoot-through.

The corners pair slow process with cold, but a thick-oxide switch with full
gate drive loses most of its on-resistance to mobility when hot. The slow and
hot crossing is therefore checked by ``make crossings``, and the switches miss
their 30 ohm budget there while the output resistance stays inside 100 ohm.

Design failures
---------------

S2 and S3 at the first-cut width
    At 200 um S2 missed 30 ohm at slow_cold, because its source sits on VMID
    and the body effect raises its threshold at -40 C. S2 and S3 were widened
    to 300 um, which meets 30 ohm with VMID at 1.46 V.

S4 at the slow and hot crossing
    At 70 um S4 brought the output resistance near 100 ohm at slow process,
    85 C and 3.0 V, since it had been checked only at the cold slow corner. S4
    was widened to 90 um, the cheapest switch to widen because its gate swing
    is the full VIN.

Switches at the slow and hot crossing, three attempts
    Widening S1 to 300 um, S2 and S3 to 345 um and S4 to 100 um met 30 ohm at
    the crossing but raised the energy per grant over 35 pJ at fast_hot. S1 at
    300 um alone, and the first attempt with the last driver stages at three
    quarters, also left it over 35 pJ, so the sizes stand and the crossing
    stays open. At fixed gate swing the on-resistance falls as 1/W while the
    gate charge grows as W.

Not covered
-----------

The stage is not drawn. Its bottom-plate load is the 4 pF estimate above, and
no mismatch samples are run on it.
