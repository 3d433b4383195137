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
     - ``ldo_loop`` at 10 uA, 100 uA and 1 mA at every corner (rows ``ldo_stability`` and ``ldo_stability_sweep``), ``load_steps``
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
     - The sense's pull-up PMOS has its gate on VDD18, so its trip point follows the NMOS threshold and stays far below 1.62 V over process, temperature and VIN (``vdd18_sense``). The level shifters were sized for 1.62 V against 3.6 V at the slow and cold corner.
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
     - The input pair is drawn as four devices in a cross-quad with a longer channel, and the latch NMOS pair was enlarged from 1/0.3 um, so that the trip-point sigma is at most 3 mV at every corner.
     - row ``offset`` (20 seeds at every corner, extracted layout) in ``signoff/kolra.toml`` and ``signoff/comparator.toml``; the 40-sample runs in the comparator's description
   * - V2
     - The LDO's phase margin was tested at 10 uA and 1 mA only. Between them, where the lag zero sat about 7 times below the crossover, it fell to 43.1 degrees at 300 uA (slow_cold).
     - serious
     - The fixed tail was raised, and the lag node's sink takes a share of the copy current, so that the lag zero follows the load and the margin holds at every load between the ends.
     - row ``ldo_stability_sweep`` (at least 50 degrees at 10, 30, 100, 300 uA and 1 mA at every corner)
   * - V3
     - Regulation through the load steps read 41.7 mV at fast_hot and 45.5 mV with VDD18 at 1.62 V. The amplifier slewed from a 0.8 uA tail at light load, and after a falling load only the load and the bleed discharged the output.
     - serious
     - A larger fixed tail slews the amplifier faster at light load, and a resistive gate pull-up closes the pass device after a falling load.
     - rows ``regulation_budget`` (at most 35 mV at every corner) and ``regulation_vdd18`` (VDD18 at 1.62 and 1.98 V)
   * - V4
     - The whole-circuit benches started with the LDO's lag node near VDD18. It took about 19 us to settle at 100 uA, and VOUT sat about 11 mV low inside some measuring windows.
     - moderate
     - The whole-circuit benches set the amplifier output and the lag node by initial condition at each corner, and the LDO keeps its loop state through the enable synchroniser's start (see E1).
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
     - row ``comparator_hysteresis`` (5 to 10 mV, 20 seeds at every corner, extracted layout); see also W12
   * - V8
     - With EN low the LDO's bleed had no bias, so VOUT floated and its state while disabled was not defined.
     - minor
     - A switch of about 20 kohm pulls VOUT to VSS while EN is low, and the output stays under 50 mV with VMID near 1.8 V at fast_hot.
     - row ``ldo_disabled_hold`` (``ldo_enable``), ``startup`` with its second enable

Review of the LDO's disabled state
----------------------------------

Defining the disabled output (V8) and keeping the loop's state through a short disable (V4) changed the LDO's architecture. The change was written down and reviewed by reading alone, with only the specification, the architecture and the change, before it was built into the block. The review's cases (E1 to E5) and what was done with each are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the amplifier output merely released while EN is low, the lag diode keeps sourcing current into the amplifier output and the lag node, which then rise by 76 to over 200 mV within the 150 ns before the LDO is enabled. At 10 uA that lets the pass device deliver about 80 uA at enable.
     - moderate
     - The reference keeps running while EN is low, switches cut the amplifier's output from ``ea``, the transconductor's source is opened, and the lag node's sinks are removed. Switching the tail instead, as the review proposed, left the mirror unbiased and pulled ``ea`` down at enable, so it was not kept.
     - ``load_steps`` prints ``ea_shift_mv`` and ``vout_drift_mv`` (row ``settled_load_steps``)
   * - E2
     - A bench whose load draws 1 mA through the 150 ns start loses 150 mV of VOUT before the LDO is enabled.
     - moderate
     - None needed. ``load_steps`` and ``steady`` start at 10 uA and ``idle`` with no load, so about 9 mV is lost and recovered before the windows open.
     - rows ``settled_load_steps``, ``settled_steady``, ``settled_idle``
   * - E3
     - A pull-down alone does not discharge the output within a short disable at light load, and the amplifier output drifts meanwhile, so a re-enable meets a precharged output with the pass device driven on.
     - moderate
     - A slow reset moves the lag capacitor to a soft-start state during a long disable (the lag node's sinks removed, 35 nA drawn from ``ea``). Without it, start-up at 10 uA overshot by 217 to 230 mV in a trial copy.
     - rows ``ldo_enable_peak``, ``ldo_reenable_short`` and ``ldo_reenable_long`` (``ldo_enable``, at most 50 mV)
   * - E4
     - The planned tests of the disabled output could not fail, because VMID is still 0 V in the first EN-low interval of ``startup`` and a short EN-low phase prints its starting value.
     - moderate
     - The hold is an operating point of the LDO alone with EN low, no load and VMID near 1.8 V. At 55 kohm the pull-down gave 66 mV at fast_hot, so it was made about 20 kohm.
     - row ``ldo_disabled_hold``
   * - E5
     - The larger fixed tail and the smaller gate pull-up raise the no-load power towards the 20 uW budget, and the tail alone exceeds the 2 uW share for the LDO's bias.
     - minor
     - The no-load power has its own rows against the budget, and the LDO's bias has a row of its own against its share, listed as open while it is missed.
     - rows ``quiescent_budget`` and ``ldo_bias``

Review of the signed-off circuit
--------------------------------

The circuit that completed the specification was run whole from a clean clone and probed beyond its own benches: fresh-seed offset runs on the extracted comparator, an independent DRC, LVS and reading of its layout, the model against transistor runs at other loads, the controller's flow reports, a 20-seed run of the LDO alone, whole-circuit runs at light load, and a reading of every document against the netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The model agreed at 1 mA through two errors in one direction. Its grant rate read 4.25 MHz against 3.76 MHz on transistors, and its energy per grant was about 4.65 pJ high, because the grant deck's window ended 257 ns after the last grant and left 11.3 pC on Cmid and Cfly uncounted.
     - serious
     - The grant deck's window ends where VMID has settled, and the model's energy per grant and grant rate are held against the transistors.
     - rows ``model_grant_energy_agreement`` (within 1 pJ of ``clock_gen`` at every corner), ``model_grant_rate`` (within 5% at 1 mA) and ``model_agreement``; the model bench stops if VMID has not settled in the grant deck's window
   * - W2
     - The planted S1 width fault moved the model the wrong way and was caught only by a schematic row. Its patch kept the old junction areas and dropped the sizing comment.
     - serious
     - The fault is a slip of the finger width with consistent junction areas, caught by a row on a model figure.
     - fault ``power_stage_s1_width`` on row ``model_grant_energy`` (the model's energy per grant against 35 pJ, ``model_grant``)
   * - W3
     - The model's ripple bound summed harmonic magnitudes of an unwindowed, non-periodic record, and read 12.7 to 30.0 mV for 16 to 1200 clocks against 5.5 mV on transistors.
     - moderate
     - The spectrum comes from a whole number of burst periods of the model's VMID through the LDO's measured rejection, beside the transistors' ripple.
     - ``make model`` (the ripple plot, outside CI), with the transistors' ripple from the same model run beside it
   * - W4
     - The headroom plot was flat by construction at 3.0 V, where every clock is granted.
     - moderate
     - The plot is drawn at 3.3 and 3.6 V out to the offset limit referred to VMID, and at 3.0 V gives the no-load margin between the upper trip point plus offset and VIN/2.
     - ``make model`` (the headroom plot, outside CI)
   * - W5
     - The extracted comparator has a systematic offset of about -2 mV, because its clock inverter sits off the axis and couples unequally to op and on.
     - moderate
     - The clock inverter is drawn as mirrored halves about the axis, so every ``ckl`` track is symmetric and couples equally to ``op`` and ``on``.
     - row ``systematic_offset`` (at most 0.5 mV with mismatch off, every corner, extracted layout) in ``signoff/comparator.toml``
   * - W6
     - In the comparator's extraction every label is a port, the PMOS latch row has no dummies, the hysteresis pair sits outside its row's dummies, inner tap rings are not strapped, and there is no guard ring.
     - moderate
     - Only the six pins are ports, and ``x`` and ``y`` are plain labels that the testbenches reach as inner nets. Every matched row ends in dummies at both ends, the hysteresis pair sits inside its row's, every tap ring is tied to its supply in metal 1, and a substrate guard ring surrounds the block. The divider and the LDO are drawn the same way.
     - LVS (six ports) and DRC in ``signoff/comparator.toml``, ``signoff/divider.toml`` and ``signoff/ldo.toml``
   * - W7
     - The documents contradicted the netlists and runs they cited, read as notebooks of attempts, gave results in three places and cited budgets to a document outside the project.
     - serious
     - Every block document describes the design and copies no result. Design failures are short notes of cause and fix. The budgets that are rows stand once, with their basis, in the datasheet, which gives every figure with its corners, and the README's results table is generated from the datasheet's run.
     - ``make datasheet`` (``datasheet/render.py``, ``tests/test_datasheet.py``)
   * - W8
     - The datasheet placed the controller's slack at the typical corner (it was ff_n40C_1v95), credited routing violations to OpenSTA, and gave the margin of the 10 ns bound on EN as the setup slack.
     - moderate
     - The flow bench prints the worst setup slack over clocked paths, the margin of the bound on EN apart, each library's slack as a figure of its own, and routing violations from the detailed router's log, and the datasheet names the library of each. The platform's extraction rules hold one process corner, so both libraries read the flow's one extraction, as the controller's document says.
     - rows ``logic_routing``, ``logic_setup_slack`` and ``logic_hold_slack``; ``tests/test_flow.py`` and ``tests/test_datasheet.py``
   * - W9
     - The pending row ``tool_sim_row_corner`` was not a fault of the tool, since ``signoff sim --corner`` runs every row at the corners given, as its help says.
     - moderate
     - The row was removed.
     - ``signoff/pending``
   * - W10
     - No row covers the LDO's output under mismatch. VOUT at 1 mA over 20 seeds at typical had a sigma of 2.4 mV on the schematic.
     - moderate
     - The LDO is drawn with its input pair and mirror in common-centroid patterns with dummies, and its output at 1 mA has a row over 20 seeds at every corner on the extracted LDO.
     - row ``ldo_output_mismatch`` (within 8 mV of 1.2 V) in ``signoff/ldo.toml``
   * - W11
     - At light load the supply was below a lone LDO, 28.6% at 10 uA and 44.4% at 30 uA (typical, 3.3 V), because the analog blocks and the controller ran at the clock rate whatever the load.
     - serious
     - The light-load mode: the comparator's clock is gated and sampled at a rate that follows the load, the controller's soft-start registers and synchroniser are clock-gated after READY, the divider is lengthened and the LDO's bias is cut.
     - rows ``efficiency_10u``, ``efficiency_100u``, ``quiescent_light`` and ``controller_idle_power``; ``idle`` prints each block's power from each rail
   * - W12
     - The comparator's hysteresis follows its wiring capacitance, 21.6 to 22.3 mV on the schematic against 7.7 to 8.4 mV extracted.
     - moderate
     - Not reached. Three attempts set the hysteresis with a switched input device a side. A current ratio acts through the input pair's current over its transconductance, which doubles from slow_cold to fast_hot, so none fitted 5 to 10 mV at every corner (Comparator, section Design failures). The capacitance-set pair stays, and its row is judged on the extracted layout.
     - row ``comparator_hysteresis`` (extracted layout); listed in ``signoff/pending``
   * - W13
     - The hysteresis row uses a 1 ns clock edge; through the faster sampling clock gate, as in Kolra, it misses its window.
     - moderate
     - None: no specification row sets the hysteresis. The datasheet names the row's clock.
     - ``review_w12_hysteresis`` in ``signoff/pending``

Review of the light-load mode and the later modes
-------------------------------------------------

The light-load mode, the drawn LDO and divider and the interleaved stages were reviewed by reading alone, with the specification and the architecture, before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Enabling a second stage after eight grants in a row follows input headroom, not load. At 3.6 V the slice never joins at 3 mA, and at 3.0 V and the slow corner it would switch inside the specification's range.
     - fatal
     - A current comparator on the LDO's load copy enables the second slice above about 1.2 mA and sheds it below 0.9 mA.
     - not covered yet; the interleaved stages are not built
   * - L2
     - At 3 mA the headroom fails with three pass slices (1.224 V at typical and fast).
     - serious
     - The pass device is sized for at most 80 mV of dropout at 3 mA, about six unit slices.
     - not covered yet; the interleaved stages are not built
   * - L3
     - Pass slices that join at a fixed gate voltage triple the pass current at once, about 40 mV at VOUT.
     - moderate
     - The diode and load copies are switched in the same ratio as the pass slices.
     - not covered yet; the interleaved stages are not built
   * - L4
     - A 2 uW controller cannot hold a 3-bit phase count at 15 MHz and a clock gate, and a synchroniser stopped without a clear would miss a re-enable.
     - moderate
     - The controller's budget is 4 uW. The synchroniser is clock-gated with the soft-start registers, and EN low clears them at once and opens their clock again. The denial count runs on sampled clocks only.
     - ``logic`` (EN dropping in every rate, against the reference model) and row ``controller_idle_power``
   * - L5
     - The load-step bench starts at full rate, so it never shows the exit latency from the slowest rate.
     - moderate
     - A case of its own: 6 us at 10 uA, then the 10 uA to 1 mA step started just after a sampled denial at one clock in eight with VMID just above its trip point.
     - rows ``exit_regulation`` (every corner) and ``exit_regulation_vdd18`` (VDD18 at 1.62 and 1.98 V), bench ``exit``
