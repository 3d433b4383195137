# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider.tcl

set root [pwd]
set out build/layout/divider
file delete -force $out
file mkdir $out
cd $out
load divider -force
drc off
snap internal

source $root/layout/draw.tcl

# capacitor arrays of 10 x 10 um units
# the generator puts the fixed box of one unit, not the array's corner, at
# the cursor, so the corner is found from the unit pitch
set pitchx 13.06
set pitchy 11.6
proc mim {name nx ny x0 y0} {
    global pitchx pitchy
    set x [expr {$x0 + ($nx - 1) * $pitchx}]
    set y [expr {$y0 + ($ny - 1) * $pitchy + 0.6}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 10 l 10 nx $nx ny $ny
}

# plate strips of column k
proc topstrip {k} {
    global capx pitchx
    return [expr {$capx + 5.93 + $pitchx * $k - 0.99}]
}
proc bottomstrip {k} {
    global capx pitchx
    return [expr {$capx + 5.93 + $pitchx * $k + 5.41}]
}
proc tab {x y1 y2} {
    rect metal4 $x $y1 [expr {$x + 0.52}] $y2
}

# resistor row in its guard ring
set rx 24.0
set ry 46.4
set pitch 0.83
set ringleft [expr {$rx - 21.905}]
set ringright [expr {$rx + 21.905}]
box ${ringleft}um [expr {$ry - 35.645}]um ${ringleft}um [expr {$ry - 35.645}]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr w 0.35 l 66 nx 52 viagl 100 viagr 100

# capacitor columns
# the last column holds the lower capacitor at the top, one empty place and
# two upper units at the foot, since a single row gets no plate strips
set columns 3
set capx [expr {$rx + 26.5}]
set last [expr {$capx + $columns * $pitchx}]
set height [expr {8 * $pitchy}]
mim xcta $columns 8 $capx 0.0
mim xctb 1 2 $last 0.0
mim xcb 1 5 $last [expr {3 * $pitchy}]

# interleave, dummies at generator index 0 and 51
proc unitx {p} {
    global rx pitch
    return [expr {$rx + ($p + 1 - 25.5) * $pitch}]
}
set upper {3 8 14 19 24 30 35 41 46}
set lower {}
for {set p 49} {$p >= 0} {incr p -1} {
    if {[lsearch $upper $p] < 0} { lappend lower $p }
}

# inner and outer parts of the contacts
proc level {side where} {
    global ry
    set s [expr {$side eq "n" ? 1 : -1}]
    set d [expr {$where eq "inner" ? 33.3 : 34.7}]
    return [expr {$ry + $s * $d}]
}
proc track {side} {
    global ry
    switch $side {
        n { return [expr {$ry + 37.0}] }
        s { return [expr {$ry - 37.0}] }
        vmid { return [expr {$ry - 38.2}] }
    }
}

# neighbours on metal 1, a link over an upper unit on metal 2
proc link {a b side} {
    set y [level $side inner]
    set xa [unitx $a]
    set xb [unitx $b]
    if {abs($a - $b) == 1} {
        rect metal1 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    } else {
        via1 $xa $y
        via1 $xb $y
        rect metal2 $xa [expr {$y - 0.1}] $xb [expr {$y + 0.1}]
    }
}

# unit end to a track
proc riser {p side {to ""}} {
    if {$to eq ""} { set to $side }
    set x [unitx $p]
    set yv [level $side outer]
    set yt [track $to]
    via1 $x $yv
    rect metal2 [expr {$x - 0.1}] $yv [expr {$x + 0.1}] $yt
    via2 $x $yt
    return $x
}

proc span {side x1 x2} {
    set y [track $side]
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# lower string from VFB at unit 49 down to VSS at unit 0
for {set j 0} {$j < 40} {incr j} {
    link [lindex $lower $j] [lindex $lower [expr {$j + 1}]] [expr {$j % 2 == 0 ? "s" : "n"}]
}

# upper string from VMID at unit 3 to VFB at unit 46
for {set k 0} {$k < 8} {incr k} {
    set side [expr {$k % 2 == 0 ? "n" : "s"}]
    span $side [riser [lindex $upper $k] $side] [riser [lindex $upper [expr {$k + 1}]] $side]
}

# VFB and VMID out to the risers
set xriser [expr {$rx + 24.0}]
span n [riser 46 n] $xriser
riser 49 n
span vmid [riser 3 s vmid] $xriser

# lower string end and dummies to the ring
set yi [level s inner]
rect metal1 $ringleft [expr {$yi - 0.15}] [unitx 0] [expr {$yi + 0.15}]
foreach side {n s} {
    set y [level $side inner]
    rect metal1 $ringleft [expr {$y - 0.15}] [unitx -1] [expr {$y + 0.15}]
    rect metal1 [unitx 50] [expr {$y - 0.15}] $ringright [expr {$y + 0.15}]
}

# top plates to VFB
set yvfb [expr {$height + 0.6}]
rect metal4 $xriser [expr {$yvfb - 0.2}] [expr {[topstrip $columns] + 0.52}] [expr {$yvfb + 0.2}]
for {set k 0} {$k <= $columns} {incr k} {
    tab [topstrip $k] [expr {$height - 0.1}] [expr {$yvfb + 0.2}]
}
tab [topstrip $columns] [expr {2 * $pitchy - 0.1}] [expr {3 * $pitchy + 0.1}]

# upper bottom plates to VMID
set yvmid -1.0
rect metal4 $xriser [expr {$yvmid - 0.2}] [expr {[bottomstrip $columns] + 0.52}] [expr {$yvmid + 0.2}]
for {set k 0} {$k <= $columns} {incr k} {
    tab [bottomstrip $k] [expr {$yvmid - 0.2}] 0.1
}

# lower bottom plates to VSS
set yvss [expr {$height + 1.6}]
set ydrop [expr {$ry + 34.6}]
rect metal4 $ringright [expr {$yvss - 0.2}] [expr {[bottomstrip $columns] + 0.52}] [expr {$yvss + 0.2}]
tab [bottomstrip $columns] [expr {$height - 0.1}] [expr {$yvss + 0.2}]
via3 $ringright $yvss
via2 $ringright $yvss
rect metal2 [expr {$ringright - 0.1}] $ydrop [expr {$ringright + 0.1}] $yvss
via1 $ringright $ydrop

# risers to the buses
rect metal3 [expr {$xriser - 0.15}] [track n] [expr {$xriser + 0.15}] $yvfb
via2 $xriser [track n]
via3 $xriser $yvfb
rect metal3 [expr {$xriser - 0.15}] $yvmid [expr {$xriser + 0.15}] [track vmid]
via2 $xriser [track vmid]
via3 $xriser $yvmid

# ports, inner nets unlabelled
proc pin {net layer x y index} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    select area label
    port make $index
    select clear
}
pin VMID metal3 $xriser [expr {$yvmid + 4.0}] 1
pin VFB metal3 $xriser [expr {$yvfb - 4.0}] 2
pin VSS metal2 $ringright [expr {$yvss - 4.0}] 3

select top cell
drc on
drc catchup
set errors [drc listall why]
puts "magic drc: [expr {[llength $errors] / 2}] rules"
foreach {rule boxes} $errors {
    puts "  $rule: [llength $boxes]"
    foreach b [lrange $boxes 0 2] {
        puts "      [lmap v $b {expr {$v * 0.005}}]"
    }
}
writeall force
gds write ../divider.gds
quit -noprompt
