Clock generator
===============

The clock generator turns the gated clock CLKG into the four gate signals of
the power stage. CLKG high selects phase 1 (G1 low, G2 high, G3 and G4 low),
and CLKG low selects phase 2, the idle state (G1 high, G2 low, G3 and G4
high). It contains break-before-make logic on VDD18, four cross-coupled level
shifters to VIN, four tapered drivers on VIN, four switch-state detectors on
VIN and a sense of VDD18 on VIN. Every device that sees VIN is thick oxide.

Ports
-----

=====  =========  ==================================================
Port   Direction  Function
=====  =========  ==================================================
VIN    supply     3.0 to 3.6 V, level shifters, drivers, detectors
VDD18  supply     1.62 to 1.98 V, clock input and phase logic
VSS    ground
CLKG   input      gated clock from the dlclkp cell, VDD18 logic
G1     output     S1 gate, 0 to VIN
G2     output     S2 gate, 0 to VIN
G3     output     S3 gate, 0 to VIN
G4     output     S4 gate, 0 to VIN
=====  =========  ==================================================

Phase logic and dead time
-------------------------

Each phase is enabled by a three-input NAND on VDD18. Phase 1 needs CLKG high
and both phase 2 switches reported off, and phase 2 needs CLKG low and both
phase 1 switches reported off. The NAND gates are thick oxide because the
off reports swing to VIN. Each report comes from a skewed inverter on the
switch gate itself, whose input device is of the switch's own type and trips
close to its threshold (a strong NMOS against a 0.42/4 um PMOS for G2 to G4, a
strong PMOS against a 0.42/4 um NMOS for G1). The dead time is therefore set
by the loop of detector, NAND, level shifter and driver, and does not depend
on matching the four paths.

Dead time is measured at the switch gates. A switch counts as conducting once
its gate is 0.5 V past its off rail (above 0.5 V for S2, S3 and S4, below VIN
less 0.5 V for S1). 0.5 V is below the thick-oxide threshold at every corner
(0.63 V for NMOS and 0.79 V for PMOS at fast_hot, at 0.1 uA/um), and the
ground reference is conservative for S2 and S3, whose sources are at or above
VSS. The figure is the smallest interval over all edges between the last
off-going gate of one phase and the first on-going gate of the other.

Level shifters and drivers
--------------------------

Each level shifter has 4/0.5 um input NMOS against 0.42/1 um cross-coupled
PMOS, so a 1.62 V input overpowers a PMOS driven from 3.6 V at ss and -40 C.
Each driver is three inverters with a taper of four, ending at 16/40 um for
S1, S2 and S3 and at 5/12.5 um for S4.

VDD18 sense
-----------

While VDD18 is absent, a 1/0.5 um NMOS on the right node of each level
shifter holds that shifter in the state that turns its switch off (G1 at VIN,
G2, G3 and G4 at 0). The NMOS is driven by the signal ``absent``, made from a
0.42/20 um PMOS and a 2/1 um NMOS whose gates are both on VDD18. The PMOS
weakens as VDD18 rises, so the trip point follows the NMOS threshold and
hardly moves with VIN. With VDD18 up, the sense draws under 0.5 uA from VIN.

The sense threshold is the VDD18 level at which ``absent`` falls through
VIN/2, and the idle threshold is the level at which G3 and G4 have both risen
through VIN/2, in a 0.1 V/us ramp of VDD18 with VIN steady and CLKG low
(``signoff sim signoff/kolra.toml vdd18_sense --corner
typical,slow_cold,fast_hot --at vdd=3.0,3.6 --at temp=-40,85``).

=========  ======  ======  ===========  ===========
Process    Temp    VIN     Sense (V)    Idle (V)
=========  ======  ======  ===========  ===========
ss         -40 C   3.0 V   0.94         1.06
ss         -40 C   3.6 V   0.98         1.07
ss         85 C    3.0 V   0.78         0.89
ss         85 C    3.6 V   0.83         0.90
tt         -40 C   3.0 V   0.91         1.01
tt         -40 C   3.6 V   0.95         1.02
tt         85 C    3.0 V   0.76         0.83
tt         85 C    3.6 V   0.80         0.84
ff         -40 C   3.0 V   0.88         0.95
ff         -40 C   3.6 V   0.92         0.96
ff         85 C    3.0 V   0.73         0.78
ff         85 C    3.6 V   0.77         0.78
=========  ======  ======  ===========  ===========

The sense threshold lies between 0.73 and 0.98 V, so the highest is 0.64 V
below the lowest VDD18 of 1.62 V. A plain VIN-powered inverter would trip near
0.47 VIN (1.69 V at 3.6 V) and read 1.62 V as absent at 3.6 V. That case does
not arise with this sense.

Results
-------

The ``clock_gen`` testbench drives the real power stage. CLKG comes from a
VDD18 source with 0.1 ns edges through 1 kohm, with three granted cycles, two
idle cycles, two granted cycles and then idle, at 15 MHz. VMID is held by
1.46 V through 50 ohm. The energy per grant is the VIN energy of the clock
generator and the stage, less VIN/2 times the charge delivered to VMID, over
1.15 us that start and end in idle, divided by the five grants. The VDD18
current is averaged over the last 200 ns of idle.

=======================  ========  =========  ========  ==============
Figure                   typical   slow_cold  fast_hot  Budget
=======================  ========  =========  ========  ==============
dead_time_ns             2.01      2.44       1.68      at least 1
energy_pj per grant      33.4      26.6       41.3      35
of which clock_gen       22.0      16.7       28.2
vdd18_current_ua idle    0.0016    0.0003     0.24
VIN current idle (uA)    0.12      0.05       0.22
=======================  ========  =========  ========  ==============

Command: ``signoff sim signoff/kolra.toml clock_gen --corner
typical,slow_cold,fast_hot``. The energy at fast_hot exceeds 35 pJ because VIN
is 3.6 V there, as described for the power stage.

The same testbench was run with the supplies crossed (``--at vdd=3.6 --at
vdd18=1.62`` and ``--at vdd=3.0 --at vdd18=1.98``) at every corner's process
and temperature:

=================  ===============  ==============  ===============
VIN / VDD18        Process, temp    dead_time_ns    energy_pj
=================  ===============  ==============  ===============
3.6 V / 1.62 V     tt, 27 C         1.81            40.1
3.6 V / 1.62 V     ss, -40 C        1.81            38.8
3.6 V / 1.62 V     ff, 85 C         1.74            41.4
3.0 V / 1.98 V     tt, 27 C         2.36            27.4
3.0 V / 1.98 V     ss, -40 C        2.34            26.6
3.0 V / 1.98 V     ff, 85 C         2.24            28.3
=================  ===============  ==============  ===============

Power order
-----------

The ``power_order`` testbench ramps VIN from 0 to its corner value in 10 us
with VDD18 and CLKG at 0, and raises VDD18 from 40 to 45 us. VMID carries only
the stage, the worst case for its rise. The VIN current is averaged from 20 to
40 us.

=====================  ========  =========  ========  =============
Figure                 typical   slow_cold  fast_hot  Budget
=====================  ========  =========  ========  =============
vin_current_ua         0.0003    0.0007     0.0061    under 10
vmid_max_v             0.0014    0.0013     0.0042    at most 1.98
=====================  ========  =========  ========  =============

Command: ``signoff sim signoff/kolra.toml power_order --corner
typical,slow_cold,fast_hot``. At 39 us the gates were G1 at VIN and G2 to G4
within 40 nV of 0 at all three corners. At 59 us, with VDD18 up, the stage
had taken the idle state (G1, G3 and G4 at VIN, G2 at 0) at all three.

At fast_hot the VIN current peaks at 155 uA during the ramp, at about 0.9 V
of VIN, where the drivers cannot yet hold G1 at VIN and the sense has not yet
taken hold (it needs about 0.95 V). S1 then conducts weakly and CT follows VIN.
The peak is 14 to 15 uA at the other two corners. VMID does not move.

Not run
-------

Mismatch samples, layout and extraction were not run. The clock input was a
source through 1 kohm, not the dlclkp cell itself. The 35 pJ budget is missed
at 3.6 V.
