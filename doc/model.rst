Model
=====

The model is a Python description of the whole chain (``model/chain.py``), fed with
parameters that the ``model`` testbench extracts from block simulations at the corner that
signoff names. The same testbench then simulates the whole circuit and prints the model's
figures beside the transistors'. Without a load parameter it runs the steady-state testbench
at 1 mA. With ``iload`` set by its row it runs the light-load testbench at that load, over one
burst period from a grant to the next grant. The core of the model and its testbenches use the
Python standard library only, and the plots use numpy and matplotlib.

Equations
---------

The chain draws half of VMID's charge from VIN, so its ideal efficiency is VOUT over VIN/2
(72.7% at 3.3 V) whatever VMID is. The input power is

    P = VIN (I_VMID / 2 + I_VIN,idle) + f_g E_grant
      + VDD18 (I_VDD18,idle + I_LDO,VDD18) + f_g E_logic + P_comparator

where I_VMID is the load plus the LDO's bias on VMID and the divider's current, f_g is the
grant rate and E_grant = E_drive + E_stage is the energy from VIN per grant beyond the ideal 2:1
draw. E_drive is the clock generator's share and E_stage the stage's own (bottom-plate and
top-plate charge and shoot-through). E_logic is the VDD18 energy of the stage's clock gate and
the clock generator per grant. The comparator and its clock gate draw

    P_comparator = f (s ((1 − a) E_quiet + a E_asking) + (1 − s) E_held)

where f is the 15 MHz clock, s the share of clocks that are sampled and a the share of sampled
clocks that carry a request. E_held is the energy of a clock that the gate holds back, which is
the gate's own CLK pin and the comparator's leakage.

A grant that starts at VMID = V0 moves

    dQ = k Cs (VIN − 2 V0),   Cs = Cfly Cmid / (Cfly + Cmid)

into Cmid in phase 1 and as much into Cfly. Phase 2 shares the charge, so VMID gains
(2 dQ − q_b) / (Cfly + Cmid), where q_b is the bottom-plate charge that the closing phase 1
switches take from Cmid (the dip of VMID). The share k is taken from the grant testbench, which
holds VMID at V_h and counts the charge Q_h that each grant leaves there:

    k = (Q_h + q_b) / (2 Cs (VIN − 2 V_h))

VMID is followed clock by clock. At rest the stage sits in phase 2, so VMID falls by
I_VMID / ((Cfly + Cmid + C_LDO) f) each clock (about 48 mV at 1 mA). C_LDO is the capacitance
that the LDO's input shows at the grant rate. Its admittance, measured at 1 mA, is tens of
picofarads at a few megahertz and a few picofarads at the burst rates of light load. The model takes C_LDO from the LDO's measured input admittance at its own grant rate and
repeats the burst until the two agree. The comparator samples VMID at a sampled
falling edge against its lower trip point, or its upper one while its held decision is a
request, and the request is granted at the next rising edge. The sample half a clock after a
grant sees Cmid alone, before phase 2.

The controller's sampling law is followed as it is written in its RTL. Every clock is sampled at
full rate. After 8 sampled denials in a row one clock in two is sampled, after 8 more one in
four, then one in eight. The sampled clocks are those whose 3-bit phase count is a multiple of
the step. A sampled request returns the controller to full rate from the next clock, and a
grant is made only on a sampled clock. The model starts at the lower trip point, lets 4 grants
pass and then takes the rate, the sampled share and the VMID figures over the next 12 whole
burst periods, from a grant to a grant.

The stage's output resistance is the root sum of squares of the slow-switching limit
1/(4 Cfly f) and the fast-switching limit (R1 + R2 + R3 + R4)/2, which is 2 Ron for four equal
switches. The LDO's headroom is the VMID trough less the dropout at the load.

Output ripple
~~~~~~~~~~~~~

The ripple is taken from one stretch of the model's VMID waveform that holds a whole number of
burst periods, the shortest over which the clock-by-clock record repeats. Within a clock the
waveform follows the dip, the phase 1 charge with the time constant R1 Cs, and the phase 2
sharing with R2 Cs. The stretch is treated as one period of a periodic wave, so its harmonics
fall on multiples of the burst rate. Each harmonic passes through the LDO's measured transfer
from VMID to VOUT in gain and phase, and VOUT's peak-to-peak ripple is read from the sum. The
testbench prints it beside the steady-state testbench's ripple at 1 mA.

Headroom and the no-load margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 3.3 and 3.6 V the comparator's offset moves both trip points, and the model's burst settles
differently, so the headroom is drawn against offsets out to the offset row's 12 mV at the
comparator's input, referred to VMID through the divider's ratio. At 3.0 V the stage is granted
every clock at 1 mA and the offset does not move the trough. What bears on the offset there is
the no-load case: the upper trip point plus the offset must stay below VIN/2, or VMID never
reaches it and the stage switches every clock. The plot gives that margin against the offset.

Controller
~~~~~~~~~~

The controller runs from VDDD and is not in the efficiency. The testbench reports an estimate
of its clock power from the kit's Liberty file at the corner (``tt_025C_1v80``,
``ss_n40C_1v60`` or ``ff_100C_1v95``). Each flop costs its CLK pin's internal energy plus its pin
capacitance times VDD squared per clock, at an input transition of 0.1 ns. Once READY is high,
the 3-bit phase count and the CLK pins of the two clock gates run at 15 MHz, and the rate and
denial registers (5 flops) run on the counted clocks, which are the sampled ones less the
denials at the slowest rate. Each counted clock also costs the gate's output pulse. The
soft-start registers and the synchroniser are stopped. Logic between the flops is not counted.

Parameters
----------

The testbench simulates the blocks as drawn in the netlist that signoff gives it, so a slip in
a block moves the parameter that depends on it. The decks are in ``benches/model/``, and the
parameters are written with their units to ``parameters.json`` in the run's folder.

==================  ==============================================================
Deck                Parameters
==================  ==============================================================
``stage.sp``        R1 + R2 and R3 + R4 from the power stage's impedance at 5 MHz
                    with its gates held in each phase (VMID 1.42 V), Cfly and Cmid
``grant.sp``        dlclkp, clock generator and power stage through 8 idle clocks and
                    4 grants every fourth clock, VMID held at 1.42 V through 50 ohm:
                    E_drive, E_stage, E_logic, Q_h, the VMID dip and the idle currents
``comparator.sp``   divider, sampling clock gate and extracted comparator: divider
                    current, E_quiet, E_asking and E_held, both trip points at VMID
                    by bisection of a DC input, and the noise estimate
``ldo.sp``          bias on VMID and VDD18 from 0 to 3 mA at VMID 1.40 and 1.50 V,
                    dropout at 1 and 3 mA, transfer from VMID to VOUT in gain and
                    phase and C_LDO from 1 kHz to 1 GHz at 1 mA, loop gain
==================  ==============================================================

The grant testbench's window runs 16 time constants of 50 ohm and 1.4 nF past the last grant,
so the charge of every grant has reached the holding source. The testbench prints how far VMID
still is from its idle level at the window's end, and the model testbench stops if that is more
than 50 uV.

The noise is an estimate. ngspice has no periodic noise analysis, so ``.noise`` is run at the
input pair's gates with the divider, the reference resistors and their capacitors, referred
to VMID and integrated from 1 kHz to 1 GHz. The input pair's own noise during evaluation is
not included.

Testbenches and rows
--------------------

=================  =====================================================================
Testbench          Contents
=================  =====================================================================
``model``          the four block decks one after another, and beside them the
                   steady-state testbench at 1 mA or the light-load testbench at
                   ``iload``
``model_grant``    the grant deck and the clock generator testbench at once
=================  =====================================================================

===============================  ====================================  ===========================
Row                              Figure                                Limit
===============================  ====================================  ===========================
``model_agreement``              ``model.efficiency_error_pts``        3 points at 1 mA, 3.3 V
``model_agreement_10u``          ``model.efficiency_error_pts``        3 points at 10 uA, typical
``model_agreement_100u``         ``model.efficiency_error_pts``        3 points at 100 uA, typical
``model_grant_rate``             ``model.grant_rate_error_pct``        5% at 1 mA, 3.3 V
``model_grant_energy``           ``model_grant.grant_energy_pj``       35 pJ, the stage's budget
``model_grant_energy_agreement`` ``model_grant.grant_energy_error_pj`` 1 pJ against ``clock_gen``
===============================  ====================================  ===========================

The grant energy rows hold VMID at different levels (1.42 V in the grant deck, 1.46 V in the
clock generator testbench) and drive the clock differently (the kit's clock gate against an
ideal source through 1 kohm). Both leave out the ideal 2:1 draw, so the energy beyond it moves
little with VMID and the two must agree.

Plots
-----

``make model`` runs the model testbench at typical (3.3 V, and with it the light-load rows), at
typical and 3.6 V, and at slow_cold and 3.0 V, and writes the plots below with
``doc/model_plots.json``, which holds the figures behind them and names the runs they came from.

.. image:: model_efficiency.png

Efficiency against load from 10 uA to 3 mA at typical and 3.3 V, with the transistors' figures at
the loads that the testbench ran. The grant rate comes in whole clocks, so the curve steps where
the period between grants changes.

.. image:: model_ripple.png

Harmonics of VMID and of VOUT at 1 mA, typical, over the repeating stretch of the burst. The
legend gives the model's VOUT ripple and the transistors'.

.. image:: model_headroom.png

Headroom at 1 mA against the comparator's offset at 3.3 and 3.6 V, typical, and the no-load
margin at 3.0 V, slow_cold.

Planted fault
-------------

The patch ``tests/cases/faults/power_stage_s1_width.patch`` draws S1 with 48 fingers of 10 um
where the stage has 24, with its junction areas worked out for 48 fingers and its comment kept.
Its gate charge doubles, and row ``model_grant_energy`` must fail on it at every corner.

Design failures
---------------

The first noise estimate was taken between the latch outputs with the clock low. At that
operating point the latch sits at its balanced point, which is not a small-signal amplifier.
The estimate was moved to the input pair's gates.

At 3.0 V the stage is granted every clock, so the steady-state testbench's latency measures
find no falling request and fail. The model testbench lets exactly those two measures fail,
as the steady-state testbench does.

The grant deck's window ended 3.7 time constants after the last grant, so the charge still on
Cmid and Cfly was counted as loss and the energy per grant read about 5 pJ high. The window now
runs 16 time constants past the last grant and the testbench checks that VMID has settled.

The phase 1 charge taken from the conduction time and the small-signal R1 read about 3% low,
so the model's VMID sat lower than the transistors' and its grants came every 3 or 4 clocks
where the transistors' came every 4. The share is now taken from the charge that the grant deck
counts at its held VMID.

The trip points were read on ramps of 1 mV a clock, which places them only to within 1 mV, while
the transistors' sample two clocks after a grant lies within about 1 mV of the lower trip point.
They are now found by bisection of a DC input, as in the offset testbench.

With the stage's capacitors alone on VMID the model's droop was 4 to 9% steeper than the
transistors', because the LDO's input looks capacitive at the grant rate. Near a trip point
this moved the grant pattern, and the grant rate missed by about 5% at slow_cold. The LDO deck
now prints its input capacitance against frequency, and the model adds it at its grant rate.

ngspice writes its messages unbuffered, so they landed inside the printed table lines and the
LDO's transfer could not be read. The messages now go to a file of their own, which is searched
for errors with the printed lines.

The gated comparator clock lost its first pulse in the trip search, because the operating point
could leave the gate's latch closed, and the prior decision was then overwritten. The gate's
latch is now set with the prior decision.
