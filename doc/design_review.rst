Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the architecture. Each finding below was shown by a worked case, and the architecture was changed before any circuit was drawn. No limit was eased. The last column names the bench or row that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A five-transistor amplifier driving the pass gate directly puts the gate pole below the crossover of a loop whose output pole is dominant. Phase margin came to 4 to 29 degrees at 10 uA and 1 mA.
     - fatal
     - The pass gate is driven with a current. An NMOS transconductor on the amplifier output sinks current through a diode-connected 1:N copy of the pass device, so the gate sees a low impedance and the amplifier output sees only one small gate.
     - ``ldo_loop`` at 10 uA, 100 uA and 1 mA at every corner (rows ``ldo_stability`` and ``ldo_stability_100u``), ``load_steps``
   * - R2
     - The clock gate latches GATE while CLK is low, so a grant registered on a rising edge reached the stage a clock late. Requests were granted two or three times and VMID sagged to 1.24 to 1.32 V, into the LDO's dropout.
     - serious
     - The comparator decides on the falling edge and its request, ANDed with the registered soft-start mask, drives GATE directly, so phase 1 starts half a clock later. The lower trip point is 1.46 V and Cmid is 1 nF.
     - ``steady`` prints ``grant_latency_clocks`` and ``vmid_trough_v``
   * - R3
     - A full grant moves VMID by 2r(1 - r)(VIN - 2 VMID), not r(VIN - 2 VMID). At 3.6 V the output ripple came to 25 to 28 mV against the 25 mV limit.
     - serious
     - Corrected step, Cmid of 1 nF, and a pass gate that follows VMID, so VMID reaches VOUT only through the pass device's output resistance. The LDO must reject at least 30 dB from 1 to 8 MHz.
     - ``ldo_psrr`` (``psrr_2m_db``, ``psrr_8m_db``, ``step_mv``), ``steady.ripple_mv`` at ``fast_hot``
   * - R4
     - Comparator kickback dips the reference input, which sits on tens of femtofarads behind 10 kohm, by about 0.2 V inside the latch's integration window.
     - serious
     - A MIM capacitor on the comparator's reference input equal to the divider's capacitance on the feedback input, so the kick is common mode. The input pair is sized for a sigma of at most 3 mV.
     - ``comparator_offset`` with the reference through 10 kohm and the divider on the feedback input, 20 seeds at every corner
   * - R5
     - With VIN up and VDD18 at 0, the level shifters hold arbitrary states. All four switches on draw about 65 mA, and S1 with S3 puts 3.6 V on VMID.
     - serious
     - A VIN-domain sense of VDD18 holds all four switches off while VDD18 is absent. EN must stay low until both supplies are valid, and EN low holds the controller in reset.
     - ``power_order`` (row ``power_order_current`` and ``power_order_vmid``), ``startup`` with a second enable
   * - R6
     - With a PMOS pass device, the input of a five-transistor amplifier on the mirror's diode side raises the output, so the loop as first drawn was positive and latched VOUT to VMID.
     - serious
     - The loop's sign is fixed by device: VOUT goes to the input whose rise lowers the transconductor's current.
     - ``ldo_loop``, ``load_steps``
   * - R7
     - If the upper trip point plus the worst offset reaches VIN/2 at 3.0 V, VMID can never reach it and the stage switches every clock with no load.
     - serious
     - Lower trip point 1.46 V, with the upper trip point plus 14.5 mV of offset below 1.5 V.
     - ``load_steps`` prints ``grant_duty_10u`` at every corner
   * - R8
     - Idle runs over three bursts and offset searches with slow ramps put CI at 14 to 34 minutes on 8 cores with no margin.
     - serious
     - ``idle`` runs one burst period from an initial condition at the trip point, offset trip points are found by bisection with alterparam and reset, and the whole-circuit benches start from an initial condition at regulation.
     - ``.ci/run`` prints its wall time
   * - R9
     - Divider capacitors in the ratio of the resistors give a high-frequency ratio of 0.17 against 0.83 at DC, so a grant reaches VFB over six clocks and the stage keeps pumping.
     - minor
     - Ctop times Rtop equals Cbot times Rbot, with Cbot of at least 1 pF.
     - ``divider_ratio`` (row ``divider_tracking``)

A second review of the architecture, again by reading alone, found the cases below. Each was checked with the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VIN and VDD18 vary independently, but the corners move them together. The architecture gave the VIN-domain sense of VDD18 no threshold, and a sense that trips at about half of VIN would read 1.62 V as absent at VIN 3.6 V and hold the stage off. The level shifters must also flip with 1.62 V gates against 3.6 V.
     - serious
     - The sense's pull-up PMOS has its gate on VDD18, so its trip point follows the NMOS threshold and lies between 0.73 and 0.98 V over process, temperature and VIN (``vdd18_sense``). The level shifters were sized for 1.62 V against 3.6 V at the slow and cold corner.
     - rows ``dead_time`` (VIN 3.0 and 3.6 V with VDD18 1.62 and 1.98 V at every corner), ``startup_high_vin_low_vdd18`` and ``startup_low_vin_high_vdd18``
   * - S2
     - With the error amplifier's mirror on VMID, its output follows VMID and the transconductor passes the ripple to the pass gate, which limits rejection at 10 kHz to about 31 dB against the 40 dB row.
     - serious
     - The error amplifier runs from VDD18, with a thick-oxide input pair for its 1.2 V inputs at 1.62 V. With the mirror and the lag diode moved back to VMID in a copy of the first cut, ``ldo_psrr`` at typical read 30.0 dB at 10 kHz, against 51.5 dB with them on VDD18.
     - row ``ldo_rejection`` at every corner

The second review also held that ngspice's reset draws new mismatch at every bisection step of the offset search. A run of ``comparator_offset`` that repeats its whole bisection within one sample gave the same trip points in every printed digit for two seeds, and the two seeds gave different offsets, so the search tests one comparator throughout.

Review of the first circuit
---------------------------

The first circuit was run whole from a clean clone, meeting every binding row on the schematics, and was then probed beyond its own benches: 40-sample offset runs, a load sweep of the LDO loop, and waveforms of the whole-circuit benches. The cases below came out of that.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The offset row was met by the luck of its seeds. Another draw of 20 read 12.9 mV at typical, and the trip-point centre had a sigma of 4.9 mV over 40 samples against the 3 mV budget. The latch NMOS pair (1/0.3 um) contributed about 4 mV at the input and the input pair 2.2 to 3 mV.
     - serious
     - The input pair is four devices of 6.5/0.7 um and the latch NMOS pair 4/0.4 um, sized so that the trip-point sigma is at most 3 mV on the schematic at every corner.
     - row ``offset`` (20 seeds at every corner, extracted layout) in ``signoff/kolra.toml`` and ``signoff/comparator.toml``; the 40-sample runs in the comparator's description
   * - V2
     - The LDO's phase margin was tested at 10 uA and 1 mA only. Between them, where the lag zero sat about 7 times below the crossover, it fell to 43.1 degrees at 300 uA (slow_cold).
     - serious
     - The fixed tail is 2.4 uA, the lag node's sink takes 1/6 of the copy current, and the pass device is 990 um wide. The lowest margin is 53.6 degrees (300 uA, typical and slow_cold).
     - row ``ldo_stability_sweep`` (at least 50 degrees at 10, 30, 100, 300 uA and 1 mA at every corner)
   * - V3
     - Regulation through the load steps read 41.7 mV at fast_hot and 45.5 mV with VDD18 at 1.62 V. The amplifier slewed from a 0.8 uA tail at light load, and after a falling load only the load and the bleed discharged the output.
     - serious
     - The fixed tail of 2.4 uA slews the amplifier three times faster at light load, and a 110 kohm gate pull-up closes the pass device after a falling load.
     - rows ``regulation_budget`` (at most 35 mV at every corner) and ``regulation_vdd18`` (VDD18 at 1.62 and 1.98 V)
   * - V4
     - The whole-circuit benches started with the LDO's lag node near VDD18. It took about 19 us to settle at 100 uA, and VOUT sat about 11 mV low inside some measuring windows.
     - moderate
     - The whole-circuit benches set the amplifier output and the lag node by initial condition at each corner, and the LDO keeps its loop state through the enable synchroniser's start (see L1).
     - rows ``settled_load_steps``, ``settled_steady`` and ``settled_idle`` (VOUT drift across the settle window at most 1 mV)
   * - V5
     - The comparator's 55 um MIM square on its reference input is larger than the 30 um unit that the PDK's generator draws.
     - moderate
     - The capacitor is 30 units of 10 x 10 um, the same units as the divider's, in the schematic and in the layout.
     - LVS of the drawn comparator in ``signoff/comparator.toml``
   * - V6
     - The project's netlist test read ngspice's ``$`` comments as words, so its multiplier check read a word of the comment as the cell name, and the missing-junction case checked only the parser.
     - moderate
     - The netlist reader ends a line at ``;`` and at a ``$`` after white space, and the cases check that a missing junction and a multiplier on an own subcircuit are rejected.
     - ``tests/test_netlists.py`` with the cases ``dollar_comment.sp``, ``missing_junction.sp`` and ``own_multiplier.sp``
   * - V7
     - The hysteresis came from two opposing MOS capacitors on the latch outputs, balanced against each other, and extraction moves that balance.
     - serious
     - A small pair beside the input pair, with its drains on the input pair's drains and its gates driven by the latched decision, sets the hysteresis.
     - row ``comparator_hysteresis`` (5 to 10 mV, 20 seeds at every corner, extracted layout), met at typical and missed at slow_cold (4.56 mV) and fast_hot (10.93 mV), so it is listed as open
   * - V8
     - With EN low the LDO's bleed had no bias, so VOUT floated and its state while disabled was not defined.
     - minor
     - A switch of about 20 kohm pulls VOUT to VSS while EN is low, and the output stays under 50 mV with VMID near 1.8 V at fast_hot.
     - row ``ldo_disabled_hold`` (``ldo_enable``), ``startup`` with its second enable

Review of the LDO's disabled state
----------------------------------

Defining the disabled output (V8) and keeping the loop's state through a short disable (V4) changed the LDO's architecture. The change was written down as a plan and reviewed by reading alone, with only the specification, the plan and the change, before it was built into the block. The review's cases and what was done with each are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the amplifier output merely released while EN is low, the lag diode keeps sourcing current into the amplifier output and the lag node, which then rise by 76 to over 200 mV within the 150 ns before the LDO is enabled. At 10 uA that lets the pass device deliver about 80 uA at enable.
     - moderate
     - The reference keeps running while EN is low, switches cut the amplifier's output from ``ea``, the transconductor's source is opened, and the lag node's sinks are removed. Switching the tail instead, as the review proposed, left the mirror unbiased and pulled ``ea`` down at enable, so it was not kept.
     - ``load_steps`` prints ``ea_shift_mv`` and ``vout_drift_mv`` (row ``settled_load_steps``)
   * - L2
     - A bench whose load draws 1 mA through the 150 ns start loses 150 mV of VOUT before the LDO is enabled.
     - moderate
     - None needed. ``load_steps`` and ``steady`` start at 10 uA and ``idle`` with no load, so about 9 mV is lost and recovered before the windows open.
     - rows ``settled_load_steps``, ``settled_steady``, ``settled_idle``
   * - L3
     - A pull-down alone does not discharge the output within a short disable at light load, and the amplifier output drifts meanwhile, so a re-enable meets a precharged output with the pass device driven on.
     - moderate
     - A slow reset moves the lag capacitor to a soft-start state during a long disable (the lag node's sinks removed, 35 nA drawn from ``ea``). Without it, start-up at 10 uA overshot by 217 to 230 mV in a trial copy.
     - rows ``ldo_enable_peak``, ``ldo_reenable_short`` and ``ldo_reenable_long`` (``ldo_enable``, at most 50 mV)
   * - L4
     - The planned tests of the disabled output could not fail, because VMID is still 0 V in the first EN-low interval of ``startup`` and a short EN-low phase prints its starting value.
     - moderate
     - The hold is an operating point of the LDO alone with EN low, no load and VMID near 1.8 V. At 55 kohm the pull-down gave 66 mV at fast_hot, so it was made about 20 kohm.
     - row ``ldo_disabled_hold``
   * - L5
     - The larger fixed tail and the smaller gate pull-up raise the no-load power towards the 20 uW budget, and the tail alone exceeds the plan's 2 uW share for the LDO's bias.
     - minor
     - The no-load power has its own row against the budget. With the drawn comparator it reads 26.6 uW at typical, so that row and the LDO's share are both missed and listed as open.
     - rows ``quiescent_budget`` and ``ldo_bias``
