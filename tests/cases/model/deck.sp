title line of a test deck
.include ../../../blocks/kolra.sp
.model burst_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst_ctrl"]
vin vin 0 {vdd}
.end
