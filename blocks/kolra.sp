* kolra top level
.subckt kolra VIN VDD18 VSS CLK EN VREF VOUT READY VDDD
* the blocks sit in a file of their own, so that the no-load testbench can place them at its
* top level and probe each block's supply pins
.include kolra_core.sp
.ends kolra
