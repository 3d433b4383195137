Model
=====

The model is a Python description of the whole chain (``model/chain.py``), fed with
parameters that the ``model`` testbench extracts from block simulations at the corner that
signoff names. The same testbench then simulates the whole circuit at 1 mA and 3.3 V from the
steady-state testbench and prints the model's efficiency against the transistors'. The core
of the model uses the Python standard library only, and the plots use numpy and matplotlib.

Equations
---------

The chain draws half of VMID's charge from VIN, so its ideal efficiency is VOUT over VIN/2
(72.7% at 3.3 V) whatever VMID is. The input power is

    P = VIN (I_VMID / 2 + I_VIN,idle) + f_g (E_drive + E_stage)
      + VDD18 (I_VDD18,idle + I_LDO,VDD18) + f_g E_logic + P_comparator

where I_VMID is the load plus the LDO's bias on VMID and the divider's current, and f_g is
the grant rate. E_drive is the gate-drive energy from VIN per grant and E_stage the rest of
the VIN energy beyond the ideal 2:1 draw (bottom-plate and top-plate charge and
shoot-through). E_logic is the VDD18 energy of the clock gate and the clock generator per
grant. The comparator's power is weighted by the share of clocks that carry a request.

The grant rate follows from a clock-by-clock model of VMID. At rest the stage sits in
phase 2, so VMID falls by I_VMID / ((Cfly + Cmid) f) each clock (48 mV at 1 mA). A grant that
starts at VMID = V0 moves

    dQ = Cs (VIN − 2 V0) (1 − exp(−t1 / ((R1 + R2) Cs))),   Cs = Cfly Cmid / (Cfly + Cmid)

into Cmid in phase 1 and as much into Cfly, where t1 is the time both phase 1 switches
conduct. Phase 2 shares the charge, so VMID gains (2 dQ − q_b) / (Cfly + Cmid), where q_b is
the bottom-plate charge that the closing phase 1 switches take from Cmid (the dip of VMID).
For full settling this is the step 2r(1 − r)(VIN − 2 V0) with r = Cfly / (Cfly + Cmid). The
comparator samples VMID at each falling edge against its lower trip point, or its upper one
while it requests, and the request is granted at the next rising edge. The sample half a
clock after a grant sees Cmid alone, before phase 2. The rate is the count of grants over
the last 300 of 600 clocks. Between grants this is the load charge over the charge per
grant, and at 3.0 V it reaches every clock.

The stage's output resistance is the root sum of squares of the slow-switching limit
1/(4 Cfly f) and the fast-switching limit (R1 + R2 + R3 + R4)/2, which is 2 Ron for four
equal switches. The LDO's headroom is the VMID trough less the dropout at the load. The output
ripple spectrum is VMID's spectrum times the LDO's rejection at each harmonic.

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
``grant.sp``        dlclkp, clock generator and power stage through idle clocks and
                    single grants every fourth clock, VMID held at 1.42 V through
                    50 ohm: E_drive, E_stage, E_logic, t1, the VMID dip, idle currents
``comparator.sp``   divider and extracted comparator: divider current, power with and
                    without a request, trip points on 1 mV a clock ramps of VMID,
                    and the noise estimate
``ldo.sp``          bias on VMID and VDD18 from 0 to 3 mA at VMID 1.40 and 1.50 V,
                    dropout at 1 and 3 mA, rejection from 10 kHz to 100 MHz, loop gain
==================  ==============================================================

The noise is an estimate. ngspice has no periodic noise analysis, so ``.noise`` is run at the
input pair's gates with the divider, the reference resistors and their capacitors, referred
to VMID and integrated from 1 kHz to 1 GHz. The input pair's own noise during evaluation is
not included.

The figures below come from ``signoff sim signoff/kolra.toml model --corner C -j 1`` at
commit baa5678 for slow_cold and fast_hot, and from ``make model`` (the same command at
typical, and at slow_cold with ``--at vdd=3.0``) in the tree of commit 77af381.

===================  =====  =======  =========  ========  ==================
Parameter            Unit   typical  slow_cold  fast_hot  slow_cold, 3.0 V
===================  =====  =======  =========  ========  ==================
R1 + R2              ohm    43.4     37.2       47.5      48.6
R3 + R4              ohm    38.6     32.6       43.4      43.0
Cfly                 pF     400.4    356.2      446.7     356.0
Cmid                 pF     1000     890        1116      890
E_drive              pJ     22.1     21.1       23.1      16.8
E_stage              pJ     16.1     14.3       18.4      10.7
E_logic              pJ     0.46     0.35       0.62      0.35
t1                   ns     29.6     29.7       29.6      29.2
VMID dip             mV     7.0      7.7        6.5       7.3
VIN idle             uA     0.12     0.16       0.10      0.05
VDD18 idle           uA     0.11     0.06       0.50      0.06
divider              uA     0.78     0.73       0.86      0.73
comparator           uW     11.6     9.2        17.4      9.2
lower trip           V      1.453    1.454      1.453     1.454
upper trip           V      1.463    1.463      1.464     1.463
noise at VMID        mV     0.044    0.041      0.045     0.041
LDO on VMID, 1 mA    uA     52.0     54.4       50.9      54.4
LDO on VDD18, 1 mA   uA     9.7      8.4        11.0      8.4
dropout, 1 mA        mV     49.4     49.1       48.7      49.1
dropout, 3 mA        mV     210      376        179       376
LDO loop gain        dB     62.8     63.8       60.4      63.8
LDO crossover        MHz    2.58     3.51       1.99      3.51
===================  =====  =======  =========  ========  ==================

The LDO's currents are given at VMID 1.40 V. The model interpolates them in load and in VMID.

Agreement
---------

The row ``model_agreement`` bounds the model's efficiency against the transistors' at 1 mA
and 3.3 V to 3 points at every corner.

=========================  =======  =========  ========  ================
Figure                     typical  slow_cold  fast_hot  slow_cold, 3.0 V
=========================  =======  =========  ========  ================
model efficiency (%)       62.31    62.29      62.22     59.32
transistors (%)            63.49    62.53      63.21     59.80
error (points)             1.18     0.24       0.99      0.48
model grant rate (MHz)     4.25     4.65       3.75      15.0
transistor grant rate      3.76     4.32       3.76      15.0
model VMID trough (V)      1.381    1.363      1.382     1.409
transistor VMID trough     1.371    1.370      1.383     1.412
bench wall time (s)        101      106        92        180
=========================  =======  =========  ========  ================

The wall times are those of ``signoff sim`` with another two simulations running on the
machine. The block decks take about 70 s of each, beside the whole-circuit run.

At the same grant rate (fast_hot) the model still reads about 1 point low, with 29 uW more
from VIN than the transistors. The cause has not been isolated. The first suspect is the
energy per grant, which is taken with VMID held at 1.42 V while the grants of the whole
circuit start near 1.38 V.

Plots
-----

``make model`` writes the plots below, and ``doc/model_plots.json`` with the figures behind
them and the runs that they came from. The offsets are the 20 samples of
``signoff sim signoff/kolra.toml comparator_offset --corner slow_cold --samples 20``, read from
the trip points that each sample's log prints.

.. image:: model_efficiency.png

Efficiency against load at typical and 3.3 V. The grant rate comes in whole clocks, so the
curve steps where the period between grants changes. At about 3 mA every clock is granted and
a single stage has no more charge to give.

.. image:: model_ripple.png

Ripple spectrum at 1 mA, typical. VMID swings by 157 mV at the grant rate. The sum of the
harmonics at VOUT is 24 mV, a bound on the peak-to-peak ripple, since the rejection is known
in magnitude only. The transistors give 5.5 mV.

.. image:: model_headroom.png

Headroom at 1 mA, slow_cold and VIN 3.0 V, for each offset sample less the samples' mean. The
stage is granted every clock at 3.0 V, so the comparator's offset does not move the trough,
and the headroom is 1.360 V against the 1.25 V budget.

Design failures
---------------

The first noise estimate was taken between the latch outputs with the clock low. At that
operating point the latch sits at its balanced point, which is not a small-signal amplifier,
and the estimate read 1.1 V at VMID. The estimate was therefore moved to the input pair's
gates.

At 3.0 V the stage is granted every clock, so the steady-state testbench's latency measures
find no falling request and fail. The model testbench lets exactly those two measures fail,
as the steady-state testbench does.

At typical the sample two clocks after a grant lies within 1.4 mV of the lower trip point, in
the transistors and in the model alike. The model's VMID there is 1.4 mV lower, so it
alternates between grants every 3 and every 4 clocks where the transistors grant every 4.
The trip points are measured on a ramp of 1 mV a clock and are known to 1 mV. This is the
largest error of the three corners.

Planted fault
-------------

The patch ``tests/cases/faults/power_stage_s1_width.patch`` gives S1 24 fingers of 20 um
instead of 10 um. On a copy of the tree with the patch applied, ``signoff sim
signoff/kolra.toml clock_gen --corner typical,slow_cold,fast_hot --at vdd=3.3`` gave
37.2, 36.1 and 38.4 pJ against the 35 pJ of row ``grant_energy``, and the model testbench at
typical extracted R1 + R2 of 29.0 ohm (43.4 ohm without it) and E_drive of 25.6 pJ
(22.1 pJ).
