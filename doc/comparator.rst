Comparator
==========

The comparator is a StrongARM latch with an NMOS input pair, clocked from VDD18. It
resets while CLK is high and evaluates while CLK is low, so a decision is taken at each
falling edge. A NOR latch holds the decision until the next falling edge, and OUT (the
request) is high when INP is below INN. A three-stage buffer makes the latch clock ckl,
the inverse of CLK, with sharper edges than the 1 ns edges at the pin.

The input pair is drawn as two halves a side (w 6.5 um, l 0.7 um each), placed as a
cross-quad in the layout. The latch NMOS pair (xm3, xm4) is w 4 um, l 0.4 um, because its
threshold mismatch reaches the input with a gain of about a quarter and dominated the
offset of the earlier 1/0.3 um pair.

Hysteresis
----------

Hysteresis comes from a pair of NMOS devices beside the input pair (xmh1, xmh2, w 0.42 um,
l 3.3 um). Their drains sit on the input pair's drains (dp, dn) and their sources on the
tail. Their gates are driven crosswise by the NOR latch: the device on dp takes y and the
device on dn takes x, so the device that is on always sits on the side that lost the last
decision. While the tail falls, the on device enters triode and adds its channel
capacitance to its drain, which slows that side and makes the previous decision more
likely. Its drain current works the other way, but at this length the capacitance wins.
The length sets the hysteresis, and it was tuned on the extracted netlist (see the
design failures).

The hysteresis device that is off adds only its overlap capacitance, and the one that is
on is the same device in every cycle of a given state. Its own mismatch therefore shifts
only one trip point, by a small fraction of the hysteresis. Across 20 seeds at typical on
the schematic the hysteresis spread by 0.22 mV (one sigma), against 2.1 to 2.8 mV for the
centre of the two trip points.

Kickback
--------

INN reaches the gate of its input devices through four res_high_po units (242 kohm) and
sees 30 cap_mim_m3_1 units of 10 x 10 um (6.3 pF) there, the same units as the divider
places on INP. With the 10 kohm outside, this copies the divider's source impedance, so
the charge that each evaluation takes from the gates moves both inputs alike, in step and
in recovery. The schematic lists the 30 units one by one, as the layout draws them.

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
``y`` of the NOR latch. Both are labelled in the layout's top cell.

Layout
------

``layout/comparator.tcl`` draws the block with the PDK's device generators in Magic
(``make layout`` writes ``build/layout/comparator.gds``). ``layout/render.py`` makes the
picture in ``doc/comparator_layout.png`` from that file, run with ``$PYTHON_EXE``.

The core is mirrored about a vertical axis. dp, op, opb, x and INP lie on the left and
dn, on, onb, y and INN's side on the right, so every pair of nets sees the same wiring.
The input pair is a cross-quad in two rows (xm2b beside xm1b below, xm1a beside xm2a
above), which keeps the common centroid and maps dp onto dn under the mirror. Each matched
row ends in dummies with all terminals on their own tap ring. The tail is drawn as two
halves of w 0.75 um, one on each side of the axis, which LVS merges into the schematic's
w 1.5 um device. Every transistor has its own tap ring, and each PMOS row sits in one well.

Wiring runs in channels between the device rows, with gates on metal 1 stubs up to metal 2
tracks and drains and sources down to others. Metal 3 risers join the tracks of a net
between channels. dp, INP, op and y each cross the axis once on a metal 2 track of their
own, and each pair of crossing tracks lies between two supply tracks, so both see the same
neighbours. The capacitor array and the four resistors sit below the core.

The clock buffer and the output driver are not mirrored. They load x more than y, which is
static while the latch decides.

=================================  =============================  ==================
Item                               Figure                         Command
=================================  =============================  ==================
bounding box                       86.0 x 154.3 um (13,263 um2)   ``make layout``, read with KLayout
Magic DRC in the script            0 rules violated               ``make layout``
DRC (KLayout deck, Magic)          pass                           ``signoff run signoff/comparator.toml``
LVS                                match                          ``signoff run signoff/comparator.toml``
dp / dn, extracted                 15.02 / 15.11 fF               ``signoff extract signoff/comparator.toml comparator``
op / on, extracted                 14.07 / 14.10 fF               same
opb / onb, extracted               9.11 / 9.12 fF                 same
x / y, extracted                   20.2 / 16.0 fF                 same
=================================  =============================  ==================

The capacitances are the sums of the extracted capacitors on each net.

Results
-------

Trip points are relative to VREF at the comparator input. The sigma is that of the centre
of the two trip points over the seeds. The offset row is met on the extracted layout, and
the figures below name the netlist that they come from.

Schematic
^^^^^^^^^

These figures come from the schematic of the first sizing, which had the estimated wire
loads (1 fF a node), a hysteresis device of l 2.42 um and a smaller clock buffer and NOR
latch. Mismatch rows use ``signoff sim signoff/kolra.toml comparator_offset --corner
CORNER --samples 20``, the second draw adds ``--seed 2``, and the rows without mismatch
use ``--samples 0``. decision_ns and power_uw come from ``signoff sim signoff/kolra.toml
comparator_speed --corner CORNER``.

=====================================  ============  ============  ============  ============
Figure                                 typical       slow_cold     fast_hot      Budget
=====================================  ============  ============  ============  ============
offset_mv, worst of 20 seeds           5.89          6.12          5.79          at most 12
trip point sigma, 20 seeds (mV)        2.75          2.76          2.75          at most 3
offset_mv, worst of the second draw    5.27                                      at most 12
trip point sigma, second draw (mV)     2.10                                      at most 3
hysteresis_mv over 20 seeds            7.37 to 8.31  5.23 to 6.05  7.57 to 8.50  5 to 10
hysteresis_mv, no mismatch             7.91          5.73          8.07          5 to 10
decision_ns at 1 mV overdrive          1.29          1.83          0.97          at most 2
power_uw at 15 MHz                     7.01          5.52          9.85          about 5
=====================================  ============  ============  ============  ============

The slow_cold speed row was run with a hysteresis device of l 2.38 um, one step before
the final l 2.42 um of this sizing. The fast_hot speed row and the second draw were run
in an unpacked copy of the commit that holds this sizing.

Extracted layout
^^^^^^^^^^^^^^^^

These figures come from the extracted netlist of the final layout, with the sizes in
``blocks/comparator.sp``. The mismatch rows are the offset row of ``signoff run
signoff/comparator.toml`` (20 fixed seeds at each corner), whose run logs also give the
trip points of each seed. The rows without mismatch use ``signoff sim
signoff/comparator.toml comparator_offset --corner CORNER --samples 0`` (typical through
``signoff/kolra.toml``, which now simulates the same extracted netlist). decision_ns and
power_uw come from ``signoff sim signoff/kolra.toml comparator_speed --corner CORNER``.

=====================================  ==============  ==============  ==============  ============
Figure                                 typical         slow_cold       fast_hot        Budget
=====================================  ==============  ==============  ==============  ============
offset_mv, worst of 20 seeds           5.61            5.45            5.69            at most 12
trip point sigma, 20 seeds (mV)        2.76            2.71            2.76            at most 3
mean trip point centre (mV)            -0.84           -0.70           -0.95
hysteresis_mv over 20 seeds            7.08 to 8.26    4.56 to 5.58    9.62 to 10.93   5 to 10
hysteresis_mv, no mismatch             7.56            4.98            10.20           5 to 10
offset_mv, no mismatch                 0.49            0.36            0.58
decision_ns at 1 mV overdrive          1.81            2.64            1.49            at most 2
power_uw at 15 MHz                     11.55           9.13            16.30           about 5
=====================================  ==============  ==============  ==============  ============

The hysteresis range and the worst offset were taken again with the two-decision search
in the run of ``make test`` from a clean clone (rows ``offset`` and
``comparator_hysteresis`` of ``signoff/kolra.toml``, read from the run logs of its 60
samples). The worst offset is 5.69 mV in both searches. The sigma and the mean centre
are from the three-decision search. The offset row is met at every corner with more than
6 mV of margin. The hysteresis
spreads by a factor of about 2 from slow_cold to fast_hot on the extracted netlist,
against 1.4 on the schematic, so it falls just below 5 mV at slow_cold and just above
10 mV at fast_hot. The highest upper trip point, 8.65 mV above VREF at the comparator
input (fast_hot), is 10.5 mV at VMID, so the upper trip stays near 1.471 V, under the
1.5 V of VIN/2 at 3.0 V.

The decision time at slow_cold and the power at every corner miss their budgets. Both
come from the wiring of the channel-routed layout, which adds 10 to 20 fF to each latch
node against the 1 fF estimated for the schematic, and from the wider clock buffer,
inverters and NOR latch that this wiring required. The full run of ``signoff run
signoff/comparator.toml -j 3`` took 30.7 minutes of wall time and 90 minutes of CPU.

Testbenches
-----------

``comparator_offset`` feeds INP from the divider and a VMID source, and INN from 1.2 V
through 10 kohm. Each trip point is found by bisecting VMID with ``alter`` over 12 steps
of two clocks (24 decisions in all), from -30 to +30 mV at the input in 15 uV. The prior
decision is set with ``alterparam`` and one ``reset`` before each search. A trip point at the edge of that range prints an error, which voids the run.
Each step ends after the second decision. Three decisions a step, as first used, gave the
same offsets and hysteresis within 0.03 mV for three seeds at typical on the extracted
netlist (``signoff sim signoff/kolra.toml comparator_offset --corner typical --samples 3``
with each length), while one decision a step read the hysteresis about 4.5 mV high (11.7 to 12.1 mV against
7.4 to 7.7 mV), so the first decision after the operating point is never used alone.
The step of each transient is at most 0.1 ns, with ``reltol`` 1e-4, because
the decision turns on tenths of a millivolt. A step of at most 20 ps, as first used, gave
the same offsets and hysteresis within 0.015 mV (one step of the search) for seeds 1 to 9
at fast_hot on the extracted netlist (``signoff sim signoff/comparator.toml
comparator_offset --corner fast_hot --samples 9``, against the same seeds of the
clean-clone run of commit 38420df) in a third of the time. Setting VMID with ``alter``
in place of ``alterparam`` and a ``reset`` at every step gave the same offsets and
hysteresis to every printed digit for seeds 1 to 3 at fast_hot in the same command with
``--samples 3``, in about three quarters of the time. ``passes`` repeats the whole
search.

``comparator_speed`` finds both trip points by the same bisection over 10 steps, with a
``reset`` at each step, then runs one
transient 1 mV past each. The decision time is the later of the rising and the falling
output, from the 50% crossing of CLK at the pin to that of OUT. Power is the average from
VDD18 over ten clocks with the input 1 mV below the lower trip point, so the NOR latch
does not toggle.

In ``signoff/comparator.toml`` only the comparator is a cell, so the divider comes in
through the configuration's ``[spice] include`` as its schematic, and the deck is the same
as in ``signoff/kolra.toml``. The run folders hold the extracted netlist in
``cells.spice`` and the divider's file in the header.

Mismatch across reset
^^^^^^^^^^^^^^^^^^^^^

``reset`` parses the deck again, so each search could draw new mismatch. This was
checked with ``signoff sim signoff/kolra.toml comparator_offset --corner typical
--samples 2 --at passes=2`` on an earlier design, which repeats the whole search within
each run. Each seed gave the same trip points in both passes, to every printed digit, and
the two seeds differed, so both searches test the same comparator.

Planted fault
-------------

``tests/cases/faults/comparator_dp_riser_open.patch`` drops the channel c3 track from the
dp riser in the layout script, which leaves the drains of xmr3 and xmr4 off dp and dn.
``signoff/comparator.toml`` lists it as a fault that LVS must catch.

Design failures
---------------

Figures in this section that name no command come from design-time copies of
``comparator_offset`` that were not kept. The first item used one decision per bisection
step over 8 steps, and the second item's last sentence three decisions over 9 steps.

Hysteresis of either sign
  With input halves of w 4 um, l 1.5 um and the pair's gates the other way round (the
  device on dp driven by x), the drain
  current and the channel capacitance of the on device pulled in opposite directions. The
  hysteresis went from +48 mV at l 2 um through zero near l 3.4 um to -40 mV at l 6 um,
  and at l 2.8 um it read -3, 15.7 and 25.5 mV at slow_cold, typical and fast_hot. Driving
  the gates crosswise lets the capacitance set the sign at every length.

Hysteresis spread over the corners
  With input halves of w 8 um, l 0.5 um the crosswise pair gave 3.2 to 6.6 mV from
  slow_cold to fast_hot on the schematic (``signoff sim signoff/kolra.toml
  comparator_offset --corner CORNER --samples 0``). Longer input devices flattened it, and
  l 0.7 um gave 5.7 to 8.1 mV in the same runs. From l 0.8 um the fast corner fell below
  typical, and at l 1 um it changed sign. A PMOS
  pair from VDD18 drew static current through the input device once both drains had
  fallen, and a pair from VSS drew it during reset, so both were dropped.

Offset from unequal wiring
  The first layout placed every device in one row with shared channels, and the input
  pair as ABBA. dp and dn differed by 0.8 fF, op and on by 1 fF, and op coupled to x by
  4.6 fF against 0.5 fF from on (``signoff extract signoff/comparator.toml comparator``).
  In ``signoff sim signoff/comparator.toml comparator_offset --corner typical --samples 0``
  the extracted comparator never changed its decision inside the ±30 mV search range. The
  mirrored layout with the cross-quad replaced it.

Crossing tracks with one-sided neighbours
  The first crossing tracks of dp and dn lay between a VSS track and each other, so only
  dn's ran beside VSS, and dn carried 3.2 fF more than dp. Each pair of crossing tracks
  now has a supply track on both sides.

Wiring capacitance on the latch nodes
  With the risers in a zone beside the core, dp and dn carried 27 fF of wiring. The
  hysteresis on the extracted netlist fell to -2.9 mV at typical, and the slow_cold
  decision took 5.3 ns in a configuration that added ``comparator_speed`` to
  ``signoff/comparator.toml`` (not kept). The risers now stand between the devices,
  which brought dp and dn to 15 fF and op and on to 14 fF, and l of the hysteresis pair
  went from 2.42 to 3.3 um to restore the hysteresis on the extracted netlist.

Decision time after extraction
  With the clock buffer, the op and on inverters and the NOR latch of the first sizing,
  the extracted comparator took 3.05 ns at slow_cold, in the same configuration with
  ``comparator_speed`` added. Doubling the buffer, widening the inverters to w 0.64 and
  2 um and the NOR latch PMOS to w 2.52 um brought it to 2.64 ns. The budget of 2 ns is
  still missed, and the item is open. A more compact placement, with the clock buffer
  beside the latch and shorter tracks, is the next step for both speed and power.

Shorted gate stubs
  In the channel under the logic PMOS row the gate stubs of the row below once reached a
  track above the drain stubs of the row above, and the two sets of stubs share x
  positions. opb and onb were shorted to VDD18. Gates and drains of one net now use two
  tracks, gates below and drains above.

Capacitor array in columns
  The generator joins the units of a cap_mim_m3_1 array within each column only, and LVS
  counted five capacitors (parallel ones as one) where the schematic has one. Metal 4
  bars join the top plates along the top edge and the bottom plates along the bottom
  edge.
