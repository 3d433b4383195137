# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo.tcl

set root [pwd]
set out build/layout/ldo
file delete -force $out
file mkdir $out
cd $out
load ldo -force
drc off
snap internal

source $root/layout/draw.tcl

# rows from the bottom up, each item after its gap to the left
#   res: name, unit length, units (even), first end, last end
#   mos: name, device, finger width, l, fingers, strip nets, gate nets
#   mim: name, w, l, columns, rows, top plate, bottom plate
# drains, sources, plates and resistor ends go down to the channel below
# the row, gates and resistor tap rings up to the channel above
set rows {
    r0 res VSS {
        0 xrbias 125 40 VDD18 nref
        3 xbleed 125 26 VOUT nout
        3 xrf 135 4 VREF vrf
        3 xpu 54.5 4 VMID pg
        3 xrs 1 2 VOUT fb
    }
    r1 mos VSS {
        0.6 xdm1 nfet_01v8 2 2 1 {VSS VSS} {VSS}
        0.6 xtail0 nfet_01v8 2.1 2 2 {tail VSS tail} {nref nref}
        0.6 xref nfet_01v8 2 2 1 {VSS nref} {nref}
        0.6 xadapt nfet_01v8 2.5 2 1 {nb VSS} {nb}
        0.6 xtail1 nfet_01v8 1.6 2 1 {VSS tail} {nb}
        0.6 xoutd nfet_01v8 2 2 1 {nout VSS} {nout}
        0.6 xtail2 nfet_01v8 2 2 6 {VSS tail VSS tail VSS tail VSS} {nout nout nout nout nout nout}
        0.6 xdm2 nfet_01v8 2 2 1 {VSS VSS} {VSS}
        0.6 xleakd nfet_01v8 1 2 1 {leak VSS} {leak}
        0.6 xleakout nfet_01v8 11 2 6 {VOUT VSS VOUT VSS VOUT VSS VOUT} {leak leak leak leak leak leak}
        0.6 xoutoff nfet_01v8 0.5 2.5 1 {VOUT VSS} {enb}
    }
    r2 mos VSS {
        0.6 xz0 nfet_01v8 0.42 3.7 1 {z VSS} {nref}
        0.6 xzsen nfet_01v8 1 0.15 1 {z zk} {EN}
        0.6 xz1 nfet_01v8 1.2 6 1 {zk VSS} {nb}
        0.6 xaon nfet_01v8 1 0.15 1 {ao ea} {EN}
        0.6 xeaoff nfet_01v8 1 0.15 1 {ea eak} {enb}
        0.6 xeasink nfet_01v8 0.5 4 1 {eak VSS} {nref}
        0.6 xenb_n nfet_01v8 0.5 0.15 1 {enb VSS} {EN}
        0.6 xgmen nfet_01v8 8 0.15 1 {ts tc} {EN}
        0.6 xclamp nfet_01v8 15 1 48 {} {}
    }
    r3 mos VSS {
        0.6 xgm nfet_g5v0d10v5 4 1 3 {pg ts pg ts} {ea ea ea}
        0.6 xpair nfet_g5v0d10v5 2 4 10 {tail tail d1 tail ao tail ao tail d1 tail tail} {tail vrf vrf fb fb fb fb vrf vrf tail}
    }
    r4 mos VDD18 {
        0.6 xz pfet_01v8 1 2 1 {z VDD18} {z}
        0.6 xaop pfet_01v8 1 0.15 1 {ao ea} {enb}
        0.6 xenb_p pfet_01v8 1 0.15 1 {enb VDD18} {EN}
        1.5 xload pfet_01v8_lvt 2 4 10 {VDD18 VDD18 d1 VDD18 ao VDD18 ao VDD18 d1 VDD18 VDD18} {VDD18 d1 d1 d1 d1 d1 d1 d1 d1 VDD18}
    }
    r5 mim VSS {
        0.6 xcz 27 16.4 1 2 ea z
    }
    r6 mos VMID {
        0.6 xpass1 pfet_01v8_lvt 2.5 0.75 56 pass {}
    }
    r7 mos VMID {
        0.6 xpass2 pfet_01v8_lvt 2.5 0.75 56 {pass pg} {}
    }
    r8 mos VMID {
        0.6 xpass3 pfet_01v8_lvt 2.5 0.75 56 {pass nb} {}
    }
    r9 mos VMID {
        0.6 xpass4 pfet_01v8_lvt 2.5 0.75 56 {pass pg} {}
    }
    r10 mos VMID {
        0.6 xpass5 pfet_01v8_lvt 2.5 0.75 56 pass {}
    }
    r11 mos VMID {
        0.6 xleak pfet_01v8_lvt 2.5 0.75 10 {VMID VMID leak VMID leak VMID leak VMID leak VMID VMID} {VMID VMID VMID VMID VMID VMID VMID VMID VMID VMID}
        1.5 xoff pfet_01v8 1 0.5 1 {pg VMID} {EN}
    }
    r12 mim VSS {
        0.6 xcf 28.6 28.6 3 2 vrf VSS
    }
}

# the clamp alternates its drain and VSS
set strips {}
for {set k 0} {$k <= 48} {incr k} { lappend strips [expr {$k % 2 ? "tc" : "VSS"}] }
set gates [lrepeat 48 nref]

# pass rows: a dummy finger at each end, then fingers sharing drains in
# pairs; the middle drain of three rows is the diode or the load copy, so
# both copies sit on the centroid of the pass device
proc passrow {centre} {
    set nets [list VMID]
    for {set k 1} {$k <= 55} {incr k} {
        if {$k % 2} {
            lappend nets VMID
        } elseif {$k == 28 && $centre ne ""} {
            lappend nets $centre
        } else {
            lappend nets VOUT
        }
    }
    lappend nets VMID
    return $nets
}
set passgates [concat VMID [lrepeat 54 pg] VMID]

set expanded {}
foreach {row kind bulk items} $rows {
    if {$row eq "r2"} {
        set items [lreplace $items end-1 end $strips $gates]
    }
    if {$kind eq "mos" && [string match xpass* [lindex $items 1]]} {
        set spec [lindex $items 6]
        set centre [expr {[llength $spec] > 1 ? [lindex $spec 1] : ""}]
        set items [lreplace $items 6 7 [passrow $centre] $passgates]
    }
    lappend expanded $row $kind $bulk $items
}
set rows $expanded

# generator geometry: edge, half height, diffusion shift, gate pad
proc family {type} {
    switch -glob $type {
        nfet_g5* { return {0.67 0.81 0.155 0.12} }
        nfet* { return {0.57 0.63 0.155 0.12} }
        pfet* { return {0.57 0.655 0.18 0.14} }
    }
}

# connections to the channels
set links {}
proc link {channel group net x yrel row metal} {
    global links nets
    lappend links [list $channel $group $net $x $yrel $row $metal]
    dict set nets($channel) $group $net 1
}

# horizontal placement
for {set c 0} {$c <= [llength $rows] / 4} {incr c} {
    set nets($c) [dict create up {} down {}]
}

set number 0
set width 0.0
foreach {row kind bulk items} $rows {
    set below $number
    set above [expr {$number + 1}]
    set x 0.0
    set low 0.0
    set high 0.0
    switch $kind {
        res {
            foreach {gap name length units first last} $items {
                set x [expr {$x + $gap}]
                for {set i 1} {$i <= $units} {incr i} {
                    set ux [expr {$x + 0.74}]
                    set unit($name,$i) $ux
                    set x [expr {$x + 1.48}]
                }
                set chain($name) [list $length $units $first $last $row]
                link $below down $first $unit($name,1) [list res $name bottom] $row m1
                link $below down $last $unit($name,$units) [list res $name bottom] $row m1
                link $above up $bulk $unit($name,1) [list res $name ring] $row m1
                set high [expr {max($high, $length + 5.29)}]
                lappend placed($row) [list res $name]
            }
        }
        mos {
            foreach {gap name type w l nf strips gates} $items {
                lassign [family $type] edge add shift pad
                set pitch [expr {$l + 0.29}]
                set hw [expr {$nf * $pitch / 2.0 + $edge}]
                set hh [expr {$w / 2.0 + $add}]
                set cx [expr {$x + $gap + $hw}]
                set x [expr {$cx + $hw}]
                set dev($name) [list $type $w $l $nf $cx $hw $hh $shift $pad]
                for {set k 0} {$k <= $nf} {incr k} {
                    set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
                    link $below down [lindex $strips $k] $sx [list strip $name] $row m1
                }
                set start 0
                for {set k 1} {$k <= $nf} {incr k} {
                    if {$k == $nf || [lindex $gates $k] ne [lindex $gates $start]} {
                        set first [expr {$cx + ($start + 0.5 - $nf / 2.0) * $pitch}]
                        set last [expr {$cx + ($k - 0.5 - $nf / 2.0) * $pitch}]
                        lappend bars($name) [list $first $last]
                        link $above up [lindex $gates $start] [expr {($first + $last) / 2.0}] [list gate $name] $row m1
                        set start $k
                    }
                }
                link $below down $bulk [expr {$cx - $hw}] [list ring $name] $row m1
                set high [expr {max($high, $hh)}]
                lappend placed($row) [list mos $name]
            }
            set low [expr {-$high}]
        }
        mim {
            foreach {gap name w l nx ny top bottom} $items {
                set x [expr {$x + $gap}]
                set pw [expr {$w + 3.06}]
                set mim($name) [list $x $w $l $nx $ny]
                link $below down $top [expr {$x + 0.2 + $w / 2.0}] [list tab $name] $row m4
                link $below down $bottom [expr {$x + 0.2 + $w + 1.4 + ($nx - 1) * $pw}] [list plate $name] $row m4
                set x [expr {$x + $nx * $pw - 1.2}]
                set high [expr {max($high, $ny * ($l + 1.6) + 2.5)}]
                set low -2.5
                lappend placed($row) [list mim $name]
            }
        }
    }
    set extent($row) [list $low $high]
    set width [expr {max($width, $x)}]
    incr number
}
set channels $number

# tracks: the up group at the bottom of each channel, the down group above,
# so stubs from the two rows never overlap; quiet nets keep more room
set quiet {ea z ao d1 pg}
proc trackwidth {net} {
    switch $net {
        VOUT - VMID { return 0.8 }
        VSS - VDD18 { return 0.4 }
        default { return 0.2 }
    }
}

set cursor 0.0
set number 0
set order {}
foreach {row kind bulk items} $rows { lappend order $row }
for {set c 0} {$c <= $channels} {incr c} {
    set y [expr {$cursor + 1.2}]
    set previous ""
    foreach group {up down} {
        foreach net [lsort [dict keys [dict get $nets($c) $group]]] {
            set tw [trackwidth $net]
            if {$previous ne ""} {
                set clear [expr {[lsearch $quiet $net] >= 0 || [lsearch $quiet $previous] >= 0 ? 1.0 : 0.3}]
                set y [expr {$y + max(0.5, [trackwidth $previous] / 2.0 + $clear + $tw / 2.0)}]
            }
            set track($c,$group,$net) $y
            lappend tracks $c $group $net
            set previous $net
        }
    }
    set cursor [expr {max($cursor + 3.0, $y + 1.2)}]
    if {$c < $channels} {
        set row [lindex $order $c]
        lassign $extent($row) low high
        set base($row) [expr {$cursor - $low}]
        set cursor [expr {$base($row) + $high}]
    }
}
set core_top $cursor

# transistors
foreach {row kind bulk items} $rows {
    if {$kind ne "mos"} { continue }
    set left 1e9
    set right -1e9
    set tallest 0.0
    foreach item $placed($row) {
        set name [lindex $item 1]
        lassign $dev($name) type w l nf cx hw hh shift pad
        set cy $base($row)
        box [expr {$cx - $hw}]um [expr {$cy - $hh}]um [expr {$cx - $hw}]um [expr {$cy - $hh}]um
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf botc 0 viagl 100 viagr 100
        set padhalf [expr {max($l / 2.0 - 0.02, 0.14)}]
        set ypad [expr {$cy + $w / 2.0 + $pad}]
        foreach bar $bars($name) {
            lassign $bar first last
            rect metal1 [expr {$first - $padhalf}] [expr {$ypad - 0.115}] [expr {$last + $padhalf}] [expr {$ypad + 0.115}]
        }
        set left [expr {min($left, $cx - $hw)}]
        set right [expr {max($right, $cx + $hw)}]
        set tallest [expr {max($tallest, $hh)}]
    }
    if {$bulk ne "VSS"} {
        set well($row) [list $left $right $tallest]
    }
}

# one well over each run of PMOS rows on the same supply
set run {}
foreach {row kind bulk items} $rows {
    if {[info exists well($row)]} {
        lassign $well($row) left right tallest
        set y1 [expr {$base($row) - $tallest - 0.265}]
        set y2 [expr {$base($row) + $tallest + 0.265}]
        if {[llength $run] && [lindex $run 0] eq $bulk} {
            lassign $run net x1 b1 x2 b2
            set run [list $bulk [expr {min($x1, $left - 0.265)}] $b1 [expr {max($x2, $right + 0.265)}] $y2]
        } else {
            if {[llength $run]} { rect nwell {*}[lrange $run 1 end] }
            set run [list $bulk [expr {$left - 0.265}] $y1 [expr {$right + 0.265}] $y2]
        }
    } else {
        if {[llength $run]} { rect nwell {*}[lrange $run 1 end] }
        set run {}
    }
}
if {[llength $run]} { rect nwell {*}[lrange $run 1 end] }

# resistor chains; only the first unit's ring is contacted, since the
# contacts of neighbouring rings would sit too close
foreach name [array names chain] {
    lassign $chain($name) length units first last row
    set ybase $base($row)
    set uy [expr {$ybase + $length / 2.0 + 2.645}]
    for {set i 1} {$i <= $units} {incr i} {
        box [expr {$unit($name,$i) - 0.74}]um ${ybase}um [expr {$unit($name,$i) - 0.74}]um ${ybase}um
        set strap [expr {$i == 1 ? 100 : 0}]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name$i w 0.35 l $length viagt $strap
    }
    set top [expr {$uy + $length / 2.0 + 1.0}]
    set bottom [expr {$uy - $length / 2.0 - 1.0}]
    for {set i 1} {$i < $units} {incr i} {
        set y [expr {$i % 2 ? $top : $bottom}]
        rect metal1 $unit($name,$i) [expr {$y - 0.15}] $unit($name,[expr {$i + 1}]) [expr {$y + 0.15}]
    }
}

# capacitors: top plates joined below the array, bottom plates above it
proc platebars {name x1 y1 y2 w nx} {
    set pw [expr {$w + 3.06}]
    set first [expr {$x1 + 0.2 + $w / 2.0}]
    set last [expr {$first + ($nx - 1) * $pw}]
    for {set i 0} {$i < $nx} {incr i} {
        set tab [expr {$first + $i * $pw}]
        set strip [expr {$tab + $w / 2.0 + 1.4}]
        rect metal4 [expr {$tab - 0.26}] [expr {$y1 - 1.5}] [expr {$tab + 0.26}] [expr {$y1 + 0.2}]
        rect metal4 [expr {$strip - 0.26}] [expr {$y2 - 0.2}] [expr {$strip + 0.26}] [expr {$y2 + 1.5}]
    }
    rect metal4 [expr {$first - 0.26}] [expr {$y1 - 2.5}] [expr {$last + 0.26}] [expr {$y1 - 1.5}]
    rect metal4 [expr {$first + $w / 2.0 + 1.4 - 0.26}] [expr {$y2 + 1.5}] [expr {$last + $w / 2.0 + 1.4 + 0.26}] [expr {$y2 + 2.5}]
}

proc placemim {name x y w l nx ny} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx $nx ny $ny
    select cell $name
    lassign [select bbox] bx1 by1 bx2 by2
    set dx [expr {$x - $bx1 * 0.005}]
    set dy [expr {$y - $by1 * 0.005}]
    move e ${dx}um
    move n ${dy}um
    select clear
    platebars $name $x $y [expr {$y + $ny * ($l + 1.6)}] $w $nx
}

foreach {row kind bulk items} $rows {
    if {$kind ne "mim"} { continue }
    foreach item $placed($row) {
        set name [lindex $item 1]
        lassign $mim($name) x w l nx ny
        placemim $name $x $base($row) $w $l $nx $ny
    }
}

# stubs
proc stubend {row where} {
    global base dev chain
    lassign $where what name
    set y0 $base($row)
    switch $what {
        strip {
            lassign $dev($name) type w l nf cx hw hh shift pad
            return [expr {$y0 - $w / 2.0 - $shift + 0.3}]
        }
        gate {
            lassign $dev($name) type w l nf cx hw hh shift pad
            return [expr {$y0 + $w / 2.0 + $pad}]
        }
        ring {
            lassign $dev($name) type w l nf cx hw hh shift pad
            return [expr {$y0 - $w / 2.0}]
        }
        res {
            set length [lindex $chain($name) 0]
            set uy [expr {$y0 + $length / 2.0 + 2.645}]
            if {[lindex $where 2] eq "bottom"} {
                return [expr {$uy - $length / 2.0 - 1.0}]
            }
            return [expr {$uy + $length / 2.0 + 2.645}]
        }
        tab { return [expr {$y0 - 2.0}] }
        plate { return [expr {$y0 + 0.5}] }
    }
}

foreach item $links {
    lassign $item c group net x where row metal
    set ty $track($c,$group,$net)
    set y [stubend $row $where]
    if {$metal eq "m4"} {
        rect metal4 [expr {$x - 0.26}] [expr {$ty - 0.3}] [expr {$x + 0.26}] $y
        via3 $x $ty
        via2 $x $ty
    } elseif {$group eq "down"} {
        rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] $y
        via1 $x $ty
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$ty + 0.16}]
        via1 $x $ty
    }
    lappend span($c,$group,$net) $x
}

# risers left of the rows; the amplifier, lag and gate nets come first
# and keep their distance, since their wiring capacitance costs phase margin
array set count {}
foreach {c group net} $tracks { incr count($net) }
proc riserwidth {net} {
    switch $net {
        VOUT - VMID { return 3.0 }
        VSS - VDD18 { return 2.0 }
        default { return 0.3 }
    }
}
set xr -3.0
set previous ""
foreach net [lsort -unique -command {apply {{a b} {
        global quiet
        set ia [lsearch $quiet $a]
        set ib [lsearch $quiet $b]
        if {$ia < 0} { set ia 99 }
        if {$ib < 0} { set ib 99 }
        if {$ia != $ib} { return [expr {$ia - $ib}] }
        return [string compare $a $b]
    }}} [array names count]] {
    if {$count($net) < 2 && [lsearch {VMID VREF VDD18 EN VOUT VSS} $net] < 0} { continue }
    set rw [riserwidth $net]
    if {$previous ne ""} {
        set clear [expr {[lsearch $quiet $net] >= 0 || [lsearch $quiet $previous] >= 0 ? 2.0 : 0.6}]
        set xr [expr {$xr - max(0.9, [riserwidth $previous] / 2.0 + $clear + $rw / 2.0)}]
    }
    set riser($net) $xr
    set previous $net
}
set zone [expr {$xr - 3.0}]

foreach net [array names riser] {
    set x $riser($net)
    set rw [riserwidth $net]
    set ys {}
    foreach {c group n} $tracks {
        if {$n ne $net} { continue }
        set ty $track($c,$group,$n)
        lappend ys $ty
        via2 $x $ty
        if {$rw > 1} {
            via2 [expr {$x - $rw / 2.0 + 0.35}] $ty
            via2 [expr {$x + $rw / 2.0 - 0.35}] $ty
        }
        lappend span($c,$group,$n) $x
    }
    set ys [lsort -real $ys]
    set riserspan($net) [list [lindex $ys 0] [lindex $ys end]]
    rect metal3 [expr {$x - $rw / 2.0}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + $rw / 2.0}] [expr {[lindex $ys end] + 0.25}]
}

foreach {c group net} $tracks {
    set xs [lsort -real $span($c,$group,$net)]
    set ty $track($c,$group,$net)
    set tw [expr {[trackwidth $net] / 2.0}]
    set pad [expr {[info exists riser($net)] ? 0.25 : 0.16}]
    rect metal2 [expr {[lindex $xs 0] - $pad}] [expr {$ty - $tw}] [expr {[lindex $xs end] + $pad}] [expr {$ty + $tw}]
}

# output capacitor, 22 x 25 units of 30 um, joined to its risers on metal 4
set cw 30.0
set cnx 22
set cny 25
set arraywidth [expr {$cnx * ($cw + 3.06) - 1.2}]
set arrayheight [expr {$cny * ($cw + 1.6)}]
set ax [expr {$zone - 6.0 - $arraywidth}]
set ay [expr {$core_top / 2.0 - $arrayheight / 2.0}]
placemim xcout $ax $ay $cw $cw $cnx $cny

set first [expr {$ax + 0.2 + $cw / 2.0}]
set last [expr {$first + ($cnx - 1) * ($cw + 3.06)}]
set xvout $riser(VOUT)
set xvss $riser(VSS)
set ybar [expr {$ay - 2.5}]
rect metal4 [expr {$last + 0.26}] $ybar [expr {$xvout + 1.5}] [expr {$ybar + 1.0}]
lassign $riserspan(VOUT) r1 r2
rect metal4 [expr {$xvout - 1.5}] $ybar [expr {$xvout + 1.5}] [expr {$r2 + 0.25}]
for {set y [expr {$r1 + 1.0}]} {$y < $r2} {set y [expr {$y + 10.0}]} {
    via3 [expr {$xvout - 0.8}] $y
    via3 [expr {$xvout + 0.8}] $y
}
set ytop [expr {$ay + $arrayheight + 1.5}]
rect metal4 [expr {$last + $cw / 2.0 + 1.4 + 0.26}] $ytop $xvss [expr {$ytop + 1.0}]
lassign $riserspan(VSS) r1 r2
rect metal4 [expr {$xvss - 1.0}] [expr {$r1 - 0.25}] [expr {$xvss + 1.0}] [expr {$ytop + 1.0}]
for {set y [expr {$r1 + 1.0}]} {$y < $r2} {set y [expr {$y + 10.0}]} {
    via3 $xvss $y
}

# guard ring round the block, tied to VSS above the array
set gx1 [expr {$ax - 4.0}]
set gx2 [expr {$width + 4.0}]
set gy1 [expr {min($ay - 4.0, -2.0)}]
set gy2 [expr {max($ay + $arrayheight + 6.0, $core_top + 2.0)}]
foreach {x1 y1 x2 y2} [list $gx1 $gy1 $gx2 $gy1 $gx1 $gy2 $gx2 $gy2 $gx1 $gy1 $gx1 $gy2 $gx2 $gy1 $gx2 $gy2] {
    set horizontal [expr {$y1 == $y2}]
    set dx [expr {$horizontal ? 0.0 : 0.085}]
    set dy [expr {$horizontal ? 0.085 : 0.0}]
    set ex [expr {$horizontal ? 0.5 : 0.0}]
    set ey [expr {$horizontal ? 0.0 : 0.5}]
    rect psubdiff [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect psubdiffcont [expr {$x1 - $dx + $ex}] [expr {$y1 - $dy + $ey}] [expr {$x2 + $dx - $ex}] [expr {$y2 + $dy - $ey}]
    rect viali [expr {$x1 - $dx + $ex}] [expr {$y1 - $dy + $ey}] [expr {$x2 + $dx - $ex}] [expr {$y2 + $dy - $ey}]
    rect locali [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}
set yring $gy2
rect metal4 [expr {$xvss - 1.0}] [expr {$ytop + 1.0}] [expr {$xvss + 1.0}] [expr {$yring + 0.3}]
via3 $xvss $yring
via2 $xvss $yring
via1 $xvss $yring

# ports, and labels on the inner nets that testbenches probe
set index 0
foreach port {VMID VREF VDD18 EN VOUT VSS} {
    incr index
    if {[info exists riser($port)]} {
        set x $riser($port)
        set y [lindex $riserspan($port) 0]
        box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        label $port c metal3
    } else {
        foreach {c group net} $tracks {
            if {$net eq $port} { break }
        }
        set x [lindex [lsort -real $span($c,$group,$net)] 0]
        set y $track($c,$group,$net)
        box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        label $port c metal2
    }
    port make $index
}
set inner {}
foreach {c group net} $tracks {
    if {[lsearch {VMID VREF VDD18 EN VOUT VSS} $net] >= 0 || [lsearch $inner $net] >= 0} { continue }
    lappend inner $net
    set x [lindex [lsort -real $span($c,$group,$net)] end]
    set y $track($c,$group,$net)
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c metal2
}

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
gds write ../ldo.gds
quit -noprompt
