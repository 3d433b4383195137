* power path
xstage VIN VMID VSS G1 G2 G3 G4 power_stage
xclock VIN VDD18 VSS GCLK G1 G2 G3 G4 clock_gen
xldo VMID VREF VDD18 LDO_EN VOUT VSS ldo

* regulation of vmid
xdivider VMID VFB VSS divider
xcomparator CCLK VFB VREF REQ VDD18 VSS comparator
xcontrol CLK EN REQ GATE_EN LDO_EN READY SAMPLE VDDD VSS burst_ctrl_cosim

* clock gates, the stage's and the comparator's
xgate CLK GATE_EN VSS VSS VDD18 VDD18 GCLK sky130_fd_sc_hd__dlclkp_1
xsample CLK SAMPLE VSS VSS VDD18 VDD18 CCLK sky130_fd_sc_hd__dlclkp_1

* estimated wire loads between the blocks
* the blocks are not placed together yet, so each route is taken at about 0.1 fF/um of metal 2
cw_clk CLK VSS 20f $ 200 um, both gates and the controller
cw_vfb VFB VSS 5f $ 50 um, divider beside comparator
cw_req REQ VSS 5f $ 50 um, comparator to controller
cw_gate_en GATE_EN VSS 5f $ 50 um, controller to gate
cw_sample SAMPLE VSS 5f $ 50 um, controller to gate
cw_gclk GCLK VSS 10f $ 100 um, gate to clock_gen
cw_cclk CCLK VSS 10f $ 100 um, gate to comparator
cw_ldo_en LDO_EN VSS 10f $ 100 um, controller to ldo
cw_ready READY VSS 5f $ 50 um, controller to pin
