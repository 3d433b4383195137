Burst controller
================

The burst controller (``rtl/burst_ctrl.sv``) turns the comparator's requests into single
switching cycles of the power stage. It is a synchronous SystemVerilog module for
sky130_fd_sc_hd cells, clocked by the 15 MHz CLK. The request from the comparator is
ANDed with a registered soft-start mask and drives the GATE input of the clock gate
(sky130_fd_sc_hd__dlclkp_1). The gate's latch is transparent while CLK is low, so a request
decided at a falling edge reaches the stage at the next rising edge, and the stage runs
phase 1 while CLK is high and returns to phase 2 at the falling edge.

Ports
-----

=========  =========  ===============================================================
Port       Direction  Function
=========  =========  ===============================================================
clk        input      15 MHz clock
en         input      enable, active high, asynchronous; low holds the controller in reset
req        input      request from the comparator, changes after each falling edge of clk
gate_en    output     GATE of the clock gate, req AND the soft-start mask
ldo_en     output     enable of the LDO, high two clocks after en
ready      output     high once soft start has ended
=========  =========  ===============================================================

Registers
---------

===========  ======  ======================================================================
Register     Width   Function
===========  ======  ======================================================================
en_sync      2       synchroniser of en, cleared at once while en is low; its last stage is
                     the reset of every other register and drives ldo_en
clocks       6       clocks since reset, held at 32
mask         1       soft-start mask for the coming cycle
ready        1       set once clocks reaches 32
===========  ======  ======================================================================

Soft start
----------

The synchroniser releases the other registers at the second rising edge after en rises,
and ldo_en rises with it. The cycles after that edge are counted from 0, and the mask
that is set for cycle k is the one that the clock gate latches at the end of that cycle.

===============  ==================================  =====
Cycle k          Mask                                ready
===============  ==================================  =====
0                0, the register's reset value       0
1 to 15          1 where k is a multiple of 4        0
16 to 31         1 where k is even                   0
32 and later     1                                   1
===============  ==================================  =====

Soft start thus grants at most one cycle in four for 16 clocks and one in two for the next
16, and ends 34 clocks (2.3 us) after en rises. A low en clears every register at once, so
the next rise of en starts soft start again from the synchroniser.

Timing constraints
------------------

The constraints (``flow/constraint.sdc``) place the block beside the comparator and the
clock gate on the same chip. Every cell and net delay is derated by 5%, early and late.

=============  ==========================================  ================================
Port           Constraint                                  Value
=============  ==========================================  ================================
clk            period, uncertainty (setup, hold)           66.67 ns, 0.2 ns, 0.05 ns
req            input delay after the falling edge          0.5 to 5.0 ns
gate_en        output delay before the rising edge         1.0 ns setup, -0.2 ns hold
ldo_en, ready  output delay                                0 to 5.0 ns
en             delay to the synchroniser, no hold check    at most 10 ns
inputs         driver                                      sky130_fd_sc_hd__buf_2
gate_en        load                                        5 fF
ldo_en, ready  load                                        10 fF
=============  ==========================================  ================================

The path from req to gate_en has half a clock, from the comparator's decision after the
falling edge to the rising edge that closes the clock gate's latch. The gate_en budget
covers the latch's setup and 0.2 ns of skew between its clock pin and the controller's
clk port, which is where the external budgets are referred to. en is asynchronous to clk,
and its bound keeps the reset of the synchroniser short against the period.

Implementation
--------------

``make flow`` takes the controller through the stock OpenROAD flow for sky130hd into
``build/flow`` (``flow/run_flow.py`` with ``flow/config.mk``). The die is 60 x 60 um with
a core of 48.8 x 49.0 um. The flow repairs at two corners, ss_100C_1v60 and ff_n40C_1v95,
with 0.1 ns of setup and hold margin. These libraries bound the controller's supply range
(1.62 to 1.98 V) and temperature range (-40 to 85 C) on the slow and the fast side. Timing
repair after clock tree synthesis runs from ``flow/post_cts.tcl``, which reads the
constraints again with propagated clocks before it repairs, and the flow's own repair at
that step is skipped.

The script then opens one OpenROAD session for each of the slow and fast libraries, with
that library alone loaded, the routed database, the constraints and the flow's extracted
parasitics (the platform's OpenRCX rules), and prints the worst setup and hold slack of
the two. A third session with tt_025C_1v80 prints the power. The router's count of
violations is the last one in the detailed routing log. The run takes about 70 s on two
cores.

``make all`` runs the flow's synthesis step alone into ``build/synth``, so the netlist
that the whole-circuit benches simulate is the one that the flow starts from.

========================================  ===========  ================
Item                                      Figure       Limit
========================================  ===========  ================
routing violations                        0            0
worst setup slack, ss_100C_1v60           10.02 ns     at least 0
worst setup slack, ff_n40C_1v95           9.98 ns      at least 0
worst hold slack, ss_100C_1v60            0.603 ns     at least 0
worst hold slack, ff_n40C_1v95            0.147 ns     at least 0
controller power, tt_025C_1v80            11.97 uW
========================================  ===========  ================

The figures are from ``signoff sim signoff/kolra.toml flow --corner typical`` on commit
46abb77. The worst setup slack is the bound on en. The paths from req to gate_en have
26.1 ns of slack at the slow corner (the same run's log), and the paths between registers
62.4 ns (report_checks on that run's routed database with ss_100C_1v60 loaded). The
worst hold slack is the synchroniser's second stage at the fast corner. The flow placed
one delay cell on the synchroniser's output, which resets the other registers, to meet the
hold margin of their removal checks.

The power is taken with soft start ended: clk runs at 15 MHz, req changes on every other
clock on average (activity 0.5), en is static and the register outputs hold. About half of
it is the clock tree and the other half the flip-flops' clock pins. It is reported apart
from the analog blocks, and the whole-circuit benches do not count it. Their VDDD supply
feeds only the output buffers of the co-simulation wrapper.

Verification
------------

The testbench (``benches/burst_ctrl_tb.sv``) checks the controller against a reference
model that follows the soft-start table above. It runs 20,000 clocks from fixed seeds.
req changes 0.5 to 5 ns after each falling edge, with the share of requesting cycles
changed every 64 to 512 clocks among 0, 25, 60 and 100%. en is held high for 0 to 34
clocks, which drops it during soft start, or for 40 to 300 clocks, and low for 1 to 20
clocks. Some of its high and low spells carry a pulse of the other level shorter than a
clock, and some of those pulses span a clock edge. en moves no closer than 3 ns to a clock
edge, since the synchroniser's choice there is left to chance in silicon and to event order
in simulation. gate_en, ldo_en and ready are compared with the model 1 ns before every
clock edge, and an unknown output is a failure. The bench also counts the completed soft
starts, the drops of en during soft start, the pulses and the grants in each phase, and
any of them at zero is a failure too.

The reset test (``benches/burst_ctrl_reset_tb.sv``) starts with every register and en
unknown, drives en low after 1 ns, runs three clocks and then 48 with en high and random
requests. It counts the outputs that are unknown at any sample after the first clock.

Both run on the RTL and on the synthesised netlist with the kit's functional cell models,
in which every flip-flop has 0.1 ns from clock to output so that no register races its
neighbour. en starts unknown in both benches because a variable that starts at 0 gives
the asynchronous reset no edge, and the RTL would stay unknown until the first clock.
``benches/logic.py`` synthesises the RTL with the flow's synthesis step, runs the four
simulations and prints the sums (the bench ``logic``).

=======================  ==========  ==========
Figure                   RTL         netlist
=======================  ==========  ==========
failures                 0           0
checks                   119,997     119,997
reset_unknowns           0           0
=======================  ==========  ==========

The figures are from ``signoff sim signoff/kolra.toml logic --corner typical`` on commit
46abb77. The planted fault ``controller_mask_phase`` takes the mask's phase from bit 3 of
the count. signoff's faults check caught it through the row logic_bench with 1,196
failures.

Simulation with the analog blocks
---------------------------------

The whole-circuit benches run the synthesised netlist on the kit's functional models in
ngspice through d_cosim and Icarus (``rtl/burst_ctrl_cosim.sp``, image ``build/burst_ctrl``).
The inputs cross through adc_bridge models with a single threshold at half of VDD18 and
the outputs through dac_bridge models followed by real sky130_fd_sc_hd__buf_1 cells on
the transistors, so the edges and drive that the clock gate and the LDO see are those of
an hd cell. The buffers run from the bench's own supply (VDDD) so that the controller's
power is kept apart from the analog blocks'.

The netlist gave the RTL's start-up figures within the 0.1 ns of its flip-flops' delay
(``signoff sim signoff/kolra.toml startup --corner typical -j 1``, with the RTL image of
commit c36a4be and the netlist image of commit 46abb77).

===================  ==========  ==========
Figure at typical    RTL         netlist
===================  ==========  ==========
settle_us            1.30348     1.30288
settle_1pct_us       1.7092      1.7092
settle_again_us      1.55344     1.55376
vout_disabled_mv     0.0177      0.0177
inrush_peak_ma       37.342      37.356
inrush_charge_nc     4.008       4.008
ready_us             2.25523     2.25533
===================  ==========  ==========

Design failures
---------------

Double clock edges through the input bridge
  With in_low and in_high of the adc_bridge at 45% and 55% of VDD18, each clock edge passed
  through the unknown state, and Verilog takes both 0 to x and x to 1 as a rising edge.
  The controller counted two clocks for every one, so soft start ended after 16 clocks
  and the mask granted every other cycle. Both thresholds are now at half of VDD18, and
  the grant pattern in the cosimulation then agreed with an Icarus run of the RTL alone
  (one grant in four, then one in two, and ready 34 clocks after en).

Stock flow under a caller's job server
  Run by ``make test``, which starts signoff under ``make -j``, the flow testbench stopped
  at the floorplan with "No rule to make target 2_1_floorplan.sdc", while it passed when
  signoff was started by hand. The flow's make had inherited the caller's MAKEFLAGS and job
  server and ran its floorplan steps out of order. The flow script now starts the stock
  flow without the caller's make variables, and the same script under ``make -j 2`` then
  routed with no violation and printed the same slack and power.
