Burst controller
================

The burst controller (``rtl/burst_ctrl.sv``) turns the comparator's requests into single
switching cycles of the power stage. It is SystemVerilog for sky130_fd_sc_hd cells, clocked
by the 15 MHz CLK. The request is ANDed with a registered soft-start mask and with the
sampling of the comparator, and drives the GATE input of the stage's clock gate
(sky130_fd_sc_hd__dlclkp_1). The gate's latch is transparent while CLK is low, so a request
decided at a falling edge reaches the stage at the next rising edge, and the stage runs
phase 1 while CLK is high and returns to phase 2 at the falling edge.

The comparator's clock passes through a second dlclkp_1, whose GATE is the controller's
sample output. While the rail needs charge every clock is sampled. When the comparator keeps
denying, the controller samples it less often, down to one clock in eight, and a request at
any sampled clock returns it to full rate from the next clock.

Ports
-----

=========  =========  ===============================================================
Port       Direction  Function
=========  =========  ===============================================================
clk        input      15 MHz clock
en         input      enable, active high, asynchronous; low holds the controller in reset
req        input      the comparator's decision, valid after a sampled falling edge and
                      held until the next one
gate_en    output     GATE of the stage's clock gate, req AND mask AND sampled
ldo_en     output     enable of the LDO, high two clocks after en
ready      output     high once soft start has ended
sample     output     GATE of the comparator's clock gate, which clocks the comparator in a
                      cycle only if sample was high at the rising edge that starts it
=========  =========  ===============================================================

Registers
---------

===========  ======  ======================  ================================================
Register     Width   Clock                   Function
===========  ======  ======================  ================================================
en_sync      2       soft-start clock        synchroniser of en, cleared at once while en is
                                             low; its last stage resets every other register
                                             and drives ldo_en
clocks       6       soft-start clock        clocks since reset, held at 32
mask         1       soft-start clock        soft-start mask for the coming cycle
ready        1       soft-start clock        set once clocks reaches 32
phase        3       clk, then ripple        phase count that picks the sampled clocks
rate_mask    3       count clock             sampling rate (see the table of rates)
denials      3       count clock             sampled denials in a row at the present rate
===========  ======  ======================  ================================================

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

Light-load mode
---------------

The sampling rate follows the load. It is held at full rate in reset, through soft start and
until ready rises. From then on every sampled decision is counted. A request clears the
denial count and returns the rate to full, and the eighth denial in a row halves the rate
and clears the count. At the slowest rate a denial changes nothing.

=========  =========  ====================================  ======================================
Rate       rate_mask  Sampled clocks                        Entered
=========  =========  ====================================  ======================================
full       000        every clock                           reset, or a request at a sampled clock
1/2        001        phase[0] = 1                          8 sampled denials at full rate
1/4        011        phase[1:0] = 11                       8 sampled denials at 1/2
1/8        111        phase = 111                           8 sampled denials at 1/4
=========  =========  ====================================  ======================================

A clock is sampled when the phase bits under the mask are all one. The phase count runs
freely from reset, so the first sampled clock at a new rate is the next one whose phase
matches, at most the new period away. The longest wait for a decision is 8 clocks (533 ns).
The rate moves from full to 1/8 after about 56 clocks of denials.

Within cycle n (from rising edge n to rising edge n + 1):

- sampled is high when cycle n is sampled. It equals the value of sample that the
  comparator's clock gate latched at edge n, so the comparator decides at the falling edge
  of cycle n and req is valid within 5 ns of it.
- gate_en is req AND mask AND sampled, so a held req is never granted in a cycle that was
  not sampled. The stage's gate latches it at edge n + 1.
- sample is high when cycle n + 1 will be sampled. It is decoded from the phase and from the
  rate that this cycle's decision leaves, so a request at a sampled clock raises sample at
  once and the next cycle is sampled. The comparator's gate latches it at edge n + 1.

Both outputs follow req through a few gates and settle well within the half cycle from the
comparator's decision to the rising edge.

Clock gates
-----------

The registers run on four clocks, so that only the phase count's first bit is clocked at
15 MHz in the slowest rate.

=============  ===================================  ===================  ==============================
Clock          Source                               Registers            Runs
=============  ===================================  ===================  ==============================
clk            the port                             phase[0]             always
ripple         fall of phase[0] and of phase[1]     phase[1], phase[2]   at 7.5 and 3.75 MHz
soft-start     dlclkp_1, GATE = NOT ready           en_sync, clocks,     until ready rises
                                                    mask, ready
count          dlclkp_1, GATE = sampled AND ready   rate_mask, denials   on counted decisions only
               AND (req OR rate below 1/8)
=============  ===================================  ===================  ==============================

The soft-start registers and the synchroniser change no more once ready is high, so their
clock stops. A low en clears them at once, which lowers ready and opens their clock again
from the next low phase, so a re-enable is never missed and soft start runs after every
enable. An en pulse low that ends shortly before a rising edge, within the delay of the
clear chain through ready to the gate's latch, leaves the synchroniser without that edge,
so soft start then begins one clock later. This is the same uncertainty of one clock that
the synchroniser has for en rising near an edge.

The phase count is a ripple counter. phase[1] toggles at each fall of phase[0] and phase[2]
at each fall of phase[1], so the count settles within a few ns of the rising edge, long
before the clock gates open at the falling edge. The ripple passes only through states with
phase[0] low, so sampled does not glitch, while sample can glitch in the high phase, when
the comparator's gate is closed.

The four decodes on the phase (upper_decode, sampled_decode, upper_coming_decode and
sample_decode) are placed as cells in the RTL, so that phase[0] reaches two gates beside the
ripple and its own inverter.

Power
-----

The controller's no-load budget (row ``controller_idle_power``) stands with its basis in the
datasheet, in the section Design budgets.

The power is taken by the flow from the routed netlist's switching activity in the idle
testbench, not from a vectorless default. It is reported apart from the analog blocks, and
the whole-circuit benches do not count it.

Timing constraints
------------------

The constraints (``flow/constraint.sdc``) place the block beside the comparator and the
two clock gates on the same chip. Every cell and net delay is derated by 5%, early and late.

==================  ==========================================  ================================
Port or pin         Constraint                                  Value
==================  ==========================================  ================================
clk                 period, uncertainty (setup, hold)           66.67 ns, 0.2 ns, 0.05 ns
phase[0], [1], [2]  generated clocks on the count's outputs     clk divided by 2, 4 and 8
req                 input delay after the falling edge          0.5 to 5.0 ns
gate_en, sample     output delay before the rising edge         1.0 ns setup, -0.2 ns hold
ldo_en, ready       output delay                                0 to 5.0 ns
en                  delay to the synchroniser, no hold check    at most 10 ns
inputs              driver                                      sky130_fd_sc_hd__buf_2
gate_en, sample     load                                        5 fF
ldo_en, ready       load                                        10 fF
==================  ==========================================  ================================

The paths from req to gate_en and sample have half a clock, from the comparator's decision
after the falling edge to the rising edge that closes the clock gates' latches. The output
budget covers the latch's setup and 0.2 ns of skew between its clock pin and the
controller's clk port, which is where the external budgets are referred to. en is
asynchronous to clk, and its bound keeps the reset of the synchroniser short against the
period.

Implementation
--------------

``make flow`` takes the controller through the stock OpenROAD flow for sky130hd into
``build/flow`` (``flow/run_flow.py`` with ``flow/config.mk``). The die is 60 x 60 um with a
core of 48.8 x 49.0 um. The flow repairs at two corners, ss_100C_1v60 and ff_n40C_1v95, with
0.1 ns of setup and hold margin. These libraries bound the controller's supply range (1.62
to 1.98 V) and temperature range (-40 to 85 C) on the slow and the fast side. Timing repair
after clock tree synthesis runs from ``flow/post_cts.tcl``, which reads the constraints
again with propagated clocks before it repairs, and the flow's own repair at that step is
skipped.

The configuration departs from the stock settings where the power at the slowest rate needs
it:

- Clock tree synthesis builds trees of clkbuf_1 on the two gated clocks only. clk reaches
  phase[0] and the two clock gates straight from the port, and no latency is balanced.
- Synthesis maps with the area script of abc at the 66.67 ns period, without half-adder
  cells, and logic cells of drive 2 and above are not used.

The script then opens one OpenROAD session for each of the slow and fast libraries, with that
library alone loaded, the routed database, the constraints and the flow's extraction. The
stock flow extracts once, with OpenRCX and the platform's rules file, which holds a single
process corner. It writes a single SPEF, so both timing corners read the same parasitics and
differ in their cell libraries only. A session with tt_025C_1v80 gives the vectorless power,
and two more with that library read the VCDs of the idle testbench.

=============================  =================================================================
Figure                         Meaning
=============================  =================================================================
route_violations               last count of violations in the detailed router's log
setup_slack_ns                 worst setup slack of paths launched by a clock (register to
                               register, input to register, register to output, recovery), over
                               ss_100C_1v60 and ff_n40C_1v95
hold_slack_ns                  worst hold slack of the same paths over both corners
setup_slack_slow_ns,           the same at ss_100C_1v60 and ff_n40C_1v95 each
setup_slack_fast_ns,
hold_slack_slow_ns,
hold_slack_fast_ns
en_max_delay_margin_ns         worst margin of the 10 ns bound on the paths from en, over both
                               corners, also printed for each corner
controller_power_uw            tt_025C_1v80, vectorless: req at activity 0.5, registers held
idle_power_uw                  tt_025C_1v80, activity of the idle window
soft_start_power_uw            tt_025C_1v80, activity of the soft-start window
=============================  =================================================================

``make all`` runs the flow's synthesis step alone into ``build/synth``, so the netlist that
the whole-circuit benches simulate is the one that the flow starts from.

Verification
------------

The testbench (``benches/burst_ctrl_tb.sv``) checks the controller against a reference model
of the soft-start table, the rates and the sampling. It runs 20,000 clocks from fixed seeds.
The comparator is modelled with the kit's dlclkp_1 on sample: req changes 0.5 to 5 ns after
each sampled falling edge and holds otherwise. The share of requesting decisions changes
every 64 to 512 clocks among 0, 2, 5, 25, 60 and 100%, so that long runs of denials reach
the slowest rate and dense requests hold full rate. In one spell in five req also changes
after unsampled edges, which the comparator never does, so that a grant on an unsampled
clock would be seen. en is held high for 0 to 34 clocks, which drops it during soft start, or
for 40 to 300 clocks, and low for 1 to 20 clocks. Some of its high and low spells carry a
pulse of the other level shorter than a clock, and some of those pulses span a clock edge. en
moves no closer than 3 ns to a clock edge, since the synchroniser's choice there is left to
chance in silicon and to event order in simulation. sample, gate_en, ldo_en and ready are
compared with the model 1 ns before every clock edge, and an unknown output is a failure.

The bench counts the completed soft starts, the drops of en during soft start, the pulses,
the grants in each phase of soft start, the drops of en at each of the four rates, the
requests seen at each rate and the requests held over unsampled clocks. Any of them at zero
is a failure too.

The reset test (``benches/burst_ctrl_reset_tb.sv``) starts with every register and en
unknown, drives en low after 1 ns, runs three clocks and then 48 with en high and random
requests. It counts the outputs, sample among them, that are unknown at any sample after
the first clock.

Both run on the RTL and on the synthesised netlist with the kit's functional cell models, in
which every flip-flop has 0.1 ns from clock to output so that no register races its
neighbour. The RTL view also takes the kit's models, for the clock gates and the decode
cells that the RTL places. en starts unknown in both benches because a variable that starts
at 0 gives the asynchronous reset no edge, and the RTL would stay unknown until the first
clock. ``benches/logic.py`` synthesises the RTL with the flow's synthesis step, runs the four
simulations and prints the sums (the bench ``logic``). The planted fault
``controller_mask_phase`` takes the soft-start mask's phase from bit 3 of the count, and the
row logic_bench must fail on it.

The idle testbench (``benches/burst_ctrl_idle_tb.sv``) runs the routed netlist in the flow.
Its idle window enables the controller with req low, waits for ready and 100 clocks more, and
dumps 800 clocks. It stops with an error unless sample was high at exactly one rising edge in
eight and gate_en at none. Its soft-start window holds req high, as a discharged rail asks,
and dumps the 36 clocks from the rise of en, within which ready must rise. Each dump opens a
quarter period before a rising edge and spans whole periods.

Simulation with the analog blocks
---------------------------------

The whole-circuit benches run the synthesised netlist on the kit's functional models in
ngspice through d_cosim and Icarus (``rtl/burst_ctrl_cosim.sp``, image ``build/burst_ctrl``).
The inputs cross through adc_bridge models with a single threshold at half of VDD18 and
the outputs through dac_bridge models followed by real sky130_fd_sc_hd__buf_1 cells on
the transistors, so the edges and drive that the clock gate and the LDO see are those of
an hd cell. The buffers run from the bench's own supply (VDDD) so that the controller's
power is kept apart from the analog blocks'.

Design failures
---------------

Double clock edges through the input bridge
  With in_low and in_high of the adc_bridge at 45% and 55% of VDD18, each clock edge passed
  through the unknown state, and Verilog takes both 0 to x and x to 1 as a rising edge.
  The controller counted two clocks for every one. Both thresholds are now at half of
  VDD18, and the grant pattern in the co-simulation then agreed with the RTL alone.

Stock flow under a caller's job server
  Run by ``make test``, which starts signoff under ``make -j``, the flow stopped at the
  floorplan with "No rule to make target 2_1_floorplan.sdc". The flow's make had inherited
  the caller's job server and ran its floorplan steps out of order. The flow script now
  starts the stock flow without the caller's make variables.

Clock trees at 15 MHz
  The stock clock tree synthesis put a root and two branch buffers of clkbuf_8 and clkbuf_16
  on clk and on each gated clock, and balanced their latencies with delay buffers, so the
  idle power was several times the budget. Trees of clkbuf_1 are now built on the gated
  clocks alone, and clk reaches its few sinks from the port.

Synchronous phase count over the budget
  With a synchronous 3-bit count the three flops, their next-state logic and the decodes
  that synthesis spread over phase[0] toggled at 15 MHz, and the idle power stayed above the
  budget after the clock trees were fixed. The count now ripples and the decodes on it are
  placed cells with phase[0] on one input each.

Inverters cloned on the ripple
  The clock tree step clones every inverter on a clock net for each of its loads, and the
  upper phase bits are generated clocks, so the inverters that synthesis put on them were
  tripled. The upper decodes are o22a cells, which take the bits in true form.

Grants on unsampled clocks never exercised
  A request returns the controller to full rate, so with a faithful comparator req is never
  high in an unsampled cycle, and the testbench passed with the sampled term removed from
  gate_en. Stray spells, in which req also moves after unsampled edges, now catch it.
