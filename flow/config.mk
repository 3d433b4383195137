FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = burst_ctrl
export DESIGN_NICKNAME = burst_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/burst_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
# area mapping and no half-adder cells: the block's power is set by what toggles at 15 MHz,
# and the speed script's wide cells and the half adders on the phase count added to it
export ABC_AREA = 1
export ADDER_MAP_FILE =
# abc sizes for the clock period (the stock flow finds none in this constraint file) instead of
# for the least delay
export ABC_CLOCK_PERIOD_IN_PS = 66670

# logic of the smallest drive only. every path has tens of ns of slack at 15 MHz, and abc still
# chose drive-2 and drive-4 gates on the nets that toggle in the slowest rate
export DONT_USE_CELLS += $(shell sed -n 's/^ *cell ("\(sky130_fd_sc_hd__[a-z0-9_]*\)").*/\1/p' \
	$(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib \
	| grep -E '__(a|o|nand|nor|and|or|inv|xor|xnor|mux|maj|ha|fa|clkinv)[0-9a-z]*_(2|4|6|8|12|16)$$')
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export KOLRA_SDC = $(SDC_FILE)

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# repair at the slow and the fast end of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# trees of the smallest buffer on the gated clocks alone. clk reaches its five sinks (the phase
# count and two clock gates) from the port, because a buffer toggling at 15 MHz costs about
# as much as a flop, and the stock trees of clkbuf_8 drew most of the block's power
export CTS_ARGS = -clk_nets {soft_clock count_clock} \
	-buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 \
	-dont_use_dummy_load -delay_buffer_derate 0

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export OR_SEED = 1
