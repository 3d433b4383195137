* burst controller in co-simulation
.subckt burst_ctrl_cosim CLK EN REQ GATE_EN LDO_EN READY SAMPLE VDDL VSS

* input pin loads, hd gate plus a short wire
cclk CLK VSS 4f
cen EN VSS 4f
creq REQ VSS 4f

aadc [CLK EN REQ] [clk_d en_d req_d] ctrl_adc
actrl [clk_d en_d req_d] [gate_en_d ldo_en_d ready_d sample_d] burst_ctrl_model
adac [gate_en_d ldo_en_d ready_d sample_d] [gate_en_i ldo_en_i ready_i sample_i] ctrl_dac

* output stages are real hd buffers, so edges and drive are an hd cell's
xbuf_gate gate_en_i VSS VSS VDDL VDDL GATE_EN sky130_fd_sc_hd__buf_1
xbuf_ldo ldo_en_i VSS VSS VDDL VDDL LDO_EN sky130_fd_sc_hd__buf_1
xbuf_ready ready_i VSS VSS VDDL VDDL READY sky130_fd_sc_hd__buf_1
xbuf_sample sample_i VSS VSS VDDL VDDL SAMPLE sky130_fd_sc_hd__buf_1

.model ctrl_adc adc_bridge in_low={0.5*vdd18} in_high={0.5*vdd18} rise_delay=80p fall_delay=80p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd18} t_rise=60p t_fall=60p input_load=1f
.ends burst_ctrl_cosim
