* kolra top level
.subckt kolra VIN VDD18 VSS CLK EN VREF VOUT READY VDDD

* power path
xstage VIN VMID VSS G1 G2 G3 G4 power_stage
xclock VIN VDD18 VSS GCLK G1 G2 G3 G4 clock_gen
xldo VMID VREF VDD18 LDO_EN VOUT VSS ldo

* regulation of vmid
xdivider VMID VFB VSS divider
xcomparator CLK VFB VREF REQ VDD18 VSS comparator
xcontrol CLK EN REQ GATE_EN LDO_EN READY VDDD VSS burst_ctrl_cosim
xgate CLK GATE_EN VSS VSS VDD18 VDD18 GCLK sky130_fd_sc_hd__dlclkp_1

* estimated wire loads
cw_clk CLK VSS 20f
cw_vfb VFB VSS 5f
cw_req REQ VSS 5f
cw_gate_en GATE_EN VSS 5f
cw_gclk GCLK VSS 10f
cw_ldo_en LDO_EN VSS 10f
cw_ready READY VSS 5f
.ends kolra
