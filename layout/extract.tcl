# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl NAME
# the simulation netlist of a drawn block, with parallel fingers merged into one device each

set name [lindex $argv end]
set out build/layout/$name.extract
file delete -force $out
file mkdir $out
cd $out
crashbackups stop
drc off
gds read ../$name.gds
load $name
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o merged.spice
quit -noprompt
