Comparator
==========

The comparator is a StrongARM latch with an NMOS input pair, clocked from VDD18. It
resets while CLK is high and evaluates while CLK is low, so a decision is taken at each
falling edge. A set-reset latch holds the decision until the next falling edge, and OUT
(the request) is high when INP is below INN. A single inverter makes the latch clock ckl,
the inverse of CLK. Its PMOS is six times as wide as its NMOS, so ckl starts to rise early
in the 1 ns falling edge at the pin.

The set-reset latch moves each of its outputs one gate after the StrongARM. When op falls,
xmxp pulls x high from op directly and xmy1n pulls y low from opb. When on falls, xmyp and
xmx1n do the same the other way round. Two weak inverters (keepers of w 0.42 um) hold x and
y while op and on are in reset. The earlier NOR latch needed two gates in series for one
of the two directions.

The input pair is drawn as two halves a side (w 6.5 um, l 1 um each), placed as a
cross-quad in the layout. The length was raised from 0.7 um to narrow the spread of the
hysteresis over the corners (see the design failures). The tail is w 3 um in all, so the
latch and its drain nodes are discharged within the decision budget. The latch NMOS pair
(xm3, xm4) is w 4 um, l 0.4 um, because its threshold mismatch reaches the input with a
gain of about a quarter and dominated the offset of the earlier 1/0.3 um pair.

Hysteresis
----------

Hysteresis comes from a pair of NMOS devices beside the input pair (xmh1, xmh2, w 0.42 um,
l 2.95 um). Their drains sit on the input pair's drains (dp, dn) and their sources on the
tail. Their gates are driven crosswise by the set-reset latch: the device on dp takes y
and the device on dn takes x, so the device that is on always sits on the side that lost
the last decision. While the tail falls, the on device enters triode and adds its channel
capacitance to its drain, which slows that side and makes the previous decision more
likely. Its drain current works the other way, but at this length the capacitance wins.
The length sets the hysteresis, and it was tuned on the extracted netlist (see the design
failures).

The hysteresis device that is off adds only its overlap capacitance, and the one that is
on is the same device in every cycle of a given state. Its own mismatch therefore shifts
only one trip point, by a small fraction of the hysteresis. Across 20 seeds at fast_hot on
the extracted netlist the hysteresis spread by 0.18 mV (one sigma), against 2.2 mV for the
centre of the two trip points.

The balance between the two effects is steep. In design-time runs with the input pair at l
1.2 um, a hysteresis device of l 2.8 um gave almost none, and one of l 3.3 um gave 7 to 11
mV. The length must be tuned on the extracted netlist, because the schematic carries no
wiring on dp and dn and reads about twice the hysteresis (16 to 22 mV with the present
sizes).

Kickback
--------

INN reaches the gate of its input devices through four res_high_po units (266 kohm, the same units as the divider's) and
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
``y`` of the set-reset latch. Both are labelled in the layout's top cell.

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

The clock inverter and the output driver are not mirrored. They sit in the two top rows,
next to the latch clock riser on the axis. The output driver loads x more than y. The mean
trip point centre on the extracted netlist is about -1.5 mV, against -0.8 mV with the NOR
latch, and its cause was not traced.

=================================  =============================  ==================
Item                               Figure                         Command
=================================  =============================  ==================
bounding box                       86.0 x 157.2 um (13,518 um2)   ``signoff run signoff/comparator.toml``
Magic DRC in the script            0 rules violated               ``make layout``
DRC (KLayout deck, Magic)          pass                           ``signoff run signoff/comparator.toml``
LVS                                match                          ``signoff run signoff/comparator.toml``
dp / dn, extracted                 15.09 / 15.18 fF               extracted netlist of ``comparator_speed`` below
op / on, extracted                 14.53 / 14.59 fF               same
opb / onb, extracted               7.19 / 7.19 fF                 same
x / y, extracted                   21.3 / 16.9 fF                 same
ckl / tail, extracted              14.2 / 17.9 fF                 same
=================================  =============================  ==================

The capacitances are the sums of the extracted capacitors on each net.

Results
-------

Trip points are relative to VREF at the comparator input. The sigma is that of the centre
of the two trip points over the seeds. The offset row is met on the extracted layout, and
the figures below name the netlist that they come from.

Extracted layout
^^^^^^^^^^^^^^^^

These figures come from the extracted netlist of the layout in ``layout/comparator.tcl``,
with the sizes in ``blocks/comparator.sp``. The mismatch rows are the offset row of
``signoff run signoff/comparator.toml -j 3`` (20 fixed seeds at each corner, read from the
run logs of its 60 samples), and ``signoff sim signoff/kolra.toml comparator_offset
--corner typical,slow_cold,fast_hot -j 3`` gave the same figures and met the rows
``offset`` and ``comparator_hysteresis``. The rows without mismatch use ``signoff sim
signoff/comparator.toml comparator_offset --corner CORNER --samples 0``, one corner at a
time, because a list of corners with ``--samples 0`` stops with a configuration error.
decision_ns and power_uw come from ``signoff sim signoff/kolra.toml comparator_speed
--corner typical,slow_cold,fast_hot -j 3``.

=====================================  ==============  ==============  ==============  ============
Figure                                 typical         slow_cold       fast_hot        Budget
=====================================  ==============  ==============  ==============  ============
offset_mv, worst of 20 seeds           7.16            6.99            7.40            at most 12
trip point sigma, 20 seeds (mV)        2.18            2.15            2.22            at most 3
mean trip point centre (mV)            -1.51           -1.34           -1.62
hysteresis_mv over 20 seeds            7.87 to 8.45    5.70 to 6.20    8.88 to 9.51    5 to 10
hysteresis_mv, no mismatch             8.09            5.86            9.10            5 to 10
offset_mv, no mismatch                 2.04            1.88            2.12
decision_ns at 1 mV overdrive          1.31            1.91            1.08            at most 2
power_uw at 15 MHz                     11.80           9.18            18.39           about 5
=====================================  ==============  ==============  ==============  ============

The offset row is met at every corner with 4.6 mV of margin, and the hysteresis and
decision rows are met at every corner. The highest upper trip point, 7.24 mV above VREF at
the comparator input (fast_hot), is 8.8 mV at VMID, so the upper trip stays near 1.469 V,
under the 1.5 V of VIN/2 at 3.0 V. The full run of ``signoff run signoff/comparator.toml
-j 3`` ended SIGNOFF PASS in about 7 minutes of wall time.

The power misses its budget of about 5 uW at every corner. In a design-time run that gave
the reset devices a supply of their own (not kept), most of the current (4.9 uA of 6.6 uA
at typical) flowed through them. They recharge dp, dn, op and on each cycle and, through
the input pair, the tail, which rises to about 1.0 V during reset. The
wiring of the channel-routed layout adds about 15 fF to each latch node, and even the
schematic without wiring draws 8.2 uW at typical.

The decision time was also run at the crossings with ``signoff sim crossings/kolra.toml
comparator_speed --corner slow_hot,slow_passives_low,fast_hot_low_supply -j 3``:

=====================================  ==============  ==================  ====================
Figure                                 slow_hot        slow_passives_low   fast_hot_low_supply
=====================================  ==============  ==================  ====================
decision_ns at 1 mV overdrive          1.86            1.91                1.60
power_uw at 15 MHz                     9.84            9.18                10.87
=====================================  ==============  ==================  ====================

Schematic
^^^^^^^^^

The schematic is the LVS reference and carries no wire loads, so its figures are for
comparison only. They come from ``signoff sim signoff/kolra.toml comparator_speed
--schematic --corner typical,slow_cold,fast_hot -j 3`` and from ``signoff sim
signoff/kolra.toml comparator_offset --schematic --corner CORNER --samples 0``.

=====================================  ============  ============  ============  ============
Figure                                 typical       slow_cold     fast_hot      Budget
=====================================  ============  ============  ============  ============
hysteresis_mv, no mismatch             21.93         16.20         17.73         5 to 10
offset_mv, no mismatch                 0.41          0.15          0.74
decision_ns at 1 mV overdrive          0.95          1.41          0.66          at most 2
power_uw at 15 MHz                     8.24          6.37          13.74         about 5
=====================================  ============  ============  ============  ============

The hysteresis pair is sized for the extracted netlist, which adds wiring to dp and dn.
On the schematic the same pair gives about twice the hysteresis.

Testbenches
-----------

``comparator_offset`` feeds INP from the divider and a VMID source, and INN from 1.2 V
through 10 kohm. Each trip point is found by bisecting VMID with ``alter`` over 10 steps
of two clocks (20 decisions in all), from -30 to +30 mV at the input in 59 uV. The prior
decision is set with ``alterparam`` and one ``reset`` before each search. A trip point at
the edge of that range prints an error, which voids the run. Each step ends after the
second decision. Three decisions a step, as first used, gave the same offsets and
hysteresis within 0.03 mV for three seeds at typical on the extracted
netlist (``signoff sim signoff/kolra.toml comparator_offset --corner typical --samples 3``
with each length), while one decision a step read the hysteresis about 4.5 mV high (11.7
to 12.1 mV against 7.4 to 7.7 mV), so the first decision after the operating point is
never used alone. The step of each transient is at most 0.1 ns, with ``reltol`` 1e-4,
because the decision turns on tenths of a millivolt. A step of at most 20 ps, as first
used, gave the same offsets and hysteresis within 0.015 mV (one step of the search) for
seeds 1 to 9 at fast_hot on the extracted netlist (``signoff sim signoff/comparator.toml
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
VDD18 over ten clocks with the input 1 mV below the lower trip point, so the set-reset
latch does not toggle.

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
``comparator_offset`` that were not kept, unless the item says otherwise. The first item
used one decision per bisection step over 8 steps, and the second item's last sentence
three decisions over 9 steps.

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
  2 um and the NOR latch PMOS to w 2.52 um brought it to 2.64 ns, with 11.55 uW at
  typical. Both figures were taken again with ``signoff sim signoff/kolra.toml
  comparator_speed --corner typical,slow_cold,fast_hot -j 3`` (1.81, 2.64 and 1.49 ns).
  A timing of each node at slow_cold put 0.56 ns in the three-stage clock buffer and
  1.28 ns from op to OUT, of which 0.56 ns went through opb, y and x in series.

Third attempt on the decision time
  The clock buffer became one inverter (w 1 and 6 um), the NOR latch the set-reset latch
  described above, the tail w 3 um and the output driver w 0.84 and 1.68 um. The input
  pair went to l 1 um and the hysteresis pair to l 2.95 um to hold the hysteresis window
  (next item). The layout keeps its rows and channels. The extracted comparator decides
  in 1.91 ns at slow_cold and met every row (see the results), from ``make layout``, then
  ``signoff sim signoff/kolra.toml comparator_speed --corner typical,slow_cold,fast_hot -j
  3`` and ``signoff run signoff/comparator.toml -j 3``. A compact placement was not
  tried. The power went from 11.55 to 11.80 uW at typical and from 16.30 to 18.39 uW at
  fast_hot, mostly from the longer input pair.

Hysteresis window after the latch change
  These figures come from ngspice runs of the ``signoff sim`` decks with the extracted
  netlist of the earlier layout edited by hand (devices resized or reconnected), which
  were not kept. With the new latch, whose keepers hold x and y weakly, and the wider tail,
  the hysteresis without mismatch rose to 10.9, 16.8 and 22.7 mV (slow_cold, typical,
  fast_hot). With the same latch and the first tail, shortening the hysteresis pair kept
  the ratio of fast_hot to slow_cold near 2.5 (2.9 to 7.3 mV at l 3 um). A pair of PMOS capacitors (source and drain on dp and dn, gates on x and y) in place of
  the NMOS pair gave 8.0 to 21.0 mV at l 0.5 um, a ratio of 2.6, and VDD18 from 1.62 to
  1.98 V moved the hysteresis by under 1 mV at any corner, so the spread comes from process
  and temperature. A longer input pair narrowed it: l 0.9 um gave 9.7 to 18.9 mV and l
  1.2 um 6.9 to 10.5 mV. At l 1.6 um the hysteresis nearly vanished and at l 2.2 um it was
  8.1 to 34.5 mV, so the pair was held at l 1 um, where a hysteresis device of l 2.95 um
  gave 5.8 to 9.3 mV.

Fourth attempt on the power
  Runs of the same kind, on the extracted netlist of the third attempt, tried four ways to
  cut the 11.80 uW at typical. Input halves of w 4.5 um gave 10.30 uW but 2.12 ns at
  slow_cold. A clock inverter of w 0.84 and 3.36 um gave 11.69 uW and 1.98 ns. A tail of
  w 2 um gave 11.81 uW. Removing the reset devices of dp and dn made the hysteresis
  negative (-11.5 mV at typical) and raised the power to 18.6 uW. None was kept. The power
  budget is still missed, and the item is open. A compact placement with less wiring on
  the latch nodes, and a smaller input pair once the offset margin allows it, are the
  next steps.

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
