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

Results
-------

The switches were simulated alone with the ``switch_ron`` testbench (the same
devices as in the stage, 10 mV across each), and the stage with the
``stage`` testbench (every cycle granted at 15 MHz, 1 mA from VMID, real
clock generator, average over the last 15 of 30 cycles). The output
resistance is (VIN/2 − VMID)/1 mA, so it includes the bottom-plate charge as
extra load. The energy is the VIN energy per cycle beyond what an ideal 2:1
stage draws for the load, which counts gate drive, bottom-plate charge and
shoot-through.

============================  ========  =========  ========  ======
Figure                        typical   slow_cold  fast_hot  Budget
============================  ========  =========  ========  ======
S1 on-resistance (ohm)        28.3      26.5       29.0      30 at slow
S2, S3 at VMID 1.46 V (ohm)   16.2      26.0       13.9      30 at slow
S2, S3 at VMID 1.50 V (ohm)   17.1      30.5       14.3
S4 on-resistance (ohm)        23.5      20.9       25.5      30 at slow
rout_ohm                      67.5      73.3       64.4      100 at slow
energy_pj per cycle           33.4      26.4       41.6      35
============================  ========  =========  ========  ======

Commands: ``signoff sim signoff/kolra.toml switch_ron --corner
typical,slow_cold,fast_hot --at vmid=1.46,1.5`` and ``signoff sim
signoff/kolra.toml stage --corner typical,slow_cold,fast_hot``.

The energy at fast_hot exceeds 35 pJ because VIN is 3.6 V there and the gate
and bottom-plate energy grow with the square of the supply. At 3.3 V, where the
efficiency is specified, the stage testbench gives 32.5 pJ at slow_cold and
34.5 pJ at fast_hot (``--at vdd=3.3``). The 35 pJ budget is therefore met at
3.3 V and missed by about 6.6 pJ at 3.6 V.

Crossings
---------

The corners pair slow process with cold. The thick-oxide switches with full
gate drive are weakest hot, so the stage testbench was also run at slow
process and fast process, 85 C and 3.0 V (``signoff sim signoff/kolra.toml
stage --corner slow_cold,fast_hot --at temp=85 --at vdd=3.0``):

=========================  =========  =========
Figure                     ss, 85 C   ff, 85 C
=========================  =========  =========
rout_ohm                   94.7       75.9
energy_pj                  27.1       28.2
=========================  =========  =========

At slow process and 85 C the switches are 37.5 ohm (S1), 34.5 ohm (S2 and
S3) and 31.5 ohm (S4) (``switch_ron --corner slow_cold --at temp=85 --at
vdd=3.0``). The 30 ohm budget is set at the slow corner and is met there, but
the output resistance has only 5% margin to 100 ohm at this crossing. The same
figures at every crossing of the ranges are in ``doc/crossings.rst`` (``make
crossings``), and the switches' misses there are listed as open in
``signoff/pending``. Wider switches add gate charge in proportion, and the
energy per grant at 3.3 V is already 34.4 pJ at fast_hot against its 35 pJ
budget (row ``grant_energy`` in the clean-clone run of commit 38420df). Three
attempts at the slow and hot crossing are recorded below. Each left the energy
per grant over 35 pJ at fast_hot, so the switches keep their sizes and the
crossing stays open.

At fixed gate swing the on-resistance of a switch falls as 1/W while its gate
charge grows as W. S1 needs 25% more width at the slow and hot crossing, S2 and
S3 15% and S4 5%. With about 21 pJ of the energy per grant in the four gates,
that is about 3 pJ more, against 0.6 pJ of margin at fast_hot.

The attempts were made on the schematic with ``signoff sim signoff/kolra.toml
clock_gen --corner typical,slow_cold,fast_hot --at vdd=3.3`` (all three
attempts) and ``--at`` each supply pair (the first). The on-resistance at
slow_hot scales from ``switch_ron`` (37.5, 34.5 and 31.5 ohm at the present
widths) as 1/W.

=======  ===================================  ================  ==================
Attempt  Change                               S1, S2, S4 (ohm)  grant_energy (pJ)
                                              at slow_hot       typical / fast_hot
=======  ===================================  ================  ==================
present  S1 240, S2 and S3 300, S4 90 um      37.5, 34.5, 31.5  33.4 / 34.4
1        S1 300, S2 and S3 345, S4 100 um     30.0, 30.0, 28.4  35.7 / 36.9
2        S1 300 um alone                      30.0, 34.5, 31.5  34.3 / 35.4
3        as 1, with the last driver stage of  30.0, 30.0, 28.4  33.6 / 35.6
         G1, G2 and G3 at three quarters
=======  ===================================  ================  ==================

The smaller last stages of the third attempt kept the dead time at 1.9 ns or
more and saved about 1.3 pJ, not enough. S1 at 300 um with only its own driver
at three quarters read 35.02 pJ at fast_hot, with S2, S3 and S4 still over
30 ohm at the crossing.

Design failures
---------------

S2 and S3 at the first-cut width
    With 200 um, S2 measured 39 ohm at slow_cold with VMID at 1.46 V (a run
    of the switch devices alone at slow_cold, S2 at 200 um). The source sits
    at VMID and the body at VSS, so the gate drive is 1.54 V against a
    threshold near 0.9 V that the body effect raises further at -40 C. The
    width was raised to 300 um, which gives 26 ohm at 1.46 V and 30.5 ohm at
    VIN/2 (1.5 V).

S4 at the slow and hot crossing
    With 70 um, S4 measured 30.3 ohm at typical and 40.6 ohm at slow process,
    85 C and 3.0 V, and the stage's output resistance reached 99.0 ohm
    there (``stage --corner slow_cold --at temp=85 --at vdd=3.0``). The
    first-cut size was checked only at the locked slow corner, which is cold,
    whereas a thick-oxide switch with full gate drive loses most on-resistance
    to mobility when hot. S4 was widened to 90 um, the cheapest switch to
    widen because its gate drive is the full VIN. The output resistance at
    that crossing fell to 94.7 ohm, and the energy per cycle at typical rose
    by about 0.5 pJ.

Not run
-------

Mismatch samples, layout and extraction were not run. The bottom-plate load is
an estimate. The switches' on-resistance, the stage's output resistance and the
energy per grant have rows at the locked corners (``switch_s1``, ``switch_s2``,
``switch_s4``, ``stage_resistance`` and ``grant_energy``).
