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
stack of three 0.42/20 um PMOS and a 2/1 um NMOS whose gates are all on
VDD18. The PMOS stack weakens as VDD18 rises, so the trip point follows the
NMOS threshold and hardly moves with VIN. The sense is the clock generator's
only static draw from VIN while VDD18 is up, so its pull-up is as long as the
kit's thick-oxide PMOS allows, three times over.

The sense threshold is the VDD18 level at which ``absent`` falls through VIN/2,
and the idle threshold the level at which G3 and G4 have both risen through
VIN/2, in a 0.1 V/us ramp of VDD18 with VIN steady and CLKG low
(``vdd18_sense``). A plain VIN-powered inverter would trip near 0.47 VIN
(1.69 V at 3.6 V) and read a valid 1.62 V as absent, which this sense avoids.

Energy per grant
----------------

The ``clock_gen`` testbench drives the real power stage from a VDD18 source
through 1 kohm, with three granted cycles, two idle cycles, two granted cycles
and then idle, at 15 MHz, while VMID is held by 1.46 V through 50 ohm. The
energy per grant is the VIN energy of the clock generator and the stage, less
VIN/2 times the charge delivered to VMID, over a window that starts and ends
in idle, divided by the five grants. The gate and bottom-plate energy grow
with the square of VIN, so the 35 pJ budget is set at 3.3 V.

Power order
-----------

The ``power_order`` testbench ramps VIN from 0 to its corner value in 10 us
with VDD18 and CLKG at 0, and raises VDD18 later. VMID carries only the stage,
the worst case for its rise, and the VIN current is averaged while VDD18 is
still 0. During the ramp, near 0.9 V of VIN, the drivers cannot yet hold G1 at
VIN and the sense has not yet taken hold, so S1 conducts weakly for a moment
and CT follows VIN. VMID does not move.

Design failures
---------------

Static draw of the VDD18 sense
    With one 0.42/20 um pull-up the sense drew about 0.12 uA from VIN at
    typical with VDD18 up, most of the stage and drivers' 0.5 uW share of the
    no-load power. Three such devices in series cut it to about 40 nA, and the
    trip point moved by under 0.1 V, still well below 1.62 V.

Not covered
-----------

The clock generator is not drawn and no mismatch samples are run on it. Its
testbenches drive CLKG from a source through 1 kohm, not from the dlclkp cell,
which the whole-circuit testbenches include.
