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

During the first 16 clocks after reset, one cycle in four may be granted, during the next
16 one cycle in two, and from then on every cycle that the comparator asks for. Soft start
ends 34 clocks (2.3 us) after en rises.

Simulation with the analog blocks
---------------------------------

The whole-circuit benches run the RTL in ngspice through d_cosim and Icarus
(``rtl/burst_ctrl_cosim.sp``). The inputs cross through adc_bridge models with a single
threshold at half of VDD18 and the outputs through dac_bridge models followed by real
sky130_fd_sc_hd__buf_1 cells on the transistors, so the edges and drive that the clock
gate and the LDO see are those of an hd cell. The buffers run from the bench's own
supply (VDDD) so that the controller's power is kept apart from the analog blocks'.

Design failures
---------------

Double clock edges through the input bridge
  With in_low and in_high of the adc_bridge at 45% and 55% of VDD18, each clock edge passed
  through the unknown state, and Verilog takes both 0 to x and x to 1 as a rising edge.
  The controller counted two clocks for every one, so soft start ended after 16 clocks
  and the mask granted every other cycle. Both thresholds are now at half of VDD18, and
  the grant pattern in the cosimulation then agreed with an Icarus run of the RTL alone
  (one grant in four, then one in two, and ready 34 clocks after en).
