# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

set out build/layout/comparator
file delete -force $out
file mkdir $out
cd $out
load comparator -force
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    lappend ::pads $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# the layout is mirrored about x = 0, with dp, op, opb, x and INP on the
# left and their partners on the right, so both sides see the same wiring
array set partner {
    dp dn dn dp op on on op opb onb onb opb x y y x
    INP reference reference INP
}
proc mirror {net} {
    global partner
    if {[info exists partner($net)]} { return $partner($net) }
    return $net
}

# channels from the bottom up, one m2 track per entry; a track named by a
# left-side net carries its partner on the right, a name with a suffix is a
# second track of the same net, and X tracks carry a net across the axis
# between supply tracks that land no stubs, so that both crossings see the
# same neighbours
set pitch 0.5
set pads {}
set taps {}
set channels {
    c0 {VSS VSS.t Xdn Xdp VSS.s dn tail}
    c1 {reference VSS XINP Xreference VSS.s tail dp}
    c2 {INP VSS tail dp op}
    c3 {ckl on y VDD18 VDD18.t Xop Xon VDD18.s op dp}
    c4 {on ckl opb VSS y}
    c5 {op opb.g x VDD18 VDD18.t Xy Xx VDD18.s opb y}
    c6 {op x ckl VSS OUT}
    c7 {CLK x.g VDD18 ckl OUT}
    c8 {CLK x}
}
set self {VSS VDD18 tail ckl}
set single {CLK OUT x.g}

proc net {track} {
    return [lindex [split $track .] 0]
}

# rows from the bottom up: kind, then pairs from the axis outward
# (left name, right name, w, l, inner, outer, gate); an inner "-" makes both
# devices dummies, a right name "-" a dummy opposite an unpaired device
set rows {
    r1 nfet {
        xm2b xm1b 6.5 1 tail dn reference
        dl1 dr1 6.5 1 - - -
    }
    r2 nfet {
        xm1a xm2a 6.5 1 tail dp INP
        dl2 dr2 6.5 1 - - -
    }
    r3 nfet {
        xmta xmtb 1.5 0.15 tail VSS ckl
        xm3 xm4 4 0.4 dp op on
        dl3 dr3 4 0.4 - - -
        xmh1 xmh2 0.42 2.95 dp tail y
        dl4 dr4 0.42 2.95 - - -
    }
    r4 pfet {
        xm5 xm6 1 0.3 op VDD18 on
        xmr1 xmr2 0.5 0.15 op VDD18 ckl
        xmr3 xmr4 0.5 0.15 dp VDD18 ckl
        dl5 dr5 0.5 0.15 - - -
    }
    r5 nfet {
        xmip xmin 0.64 0.15 opb VSS op
        xmy1n xmx1n 0.84 0.15 y VSS opb.g
        xmy2n xmx2n 0.42 0.15 y VSS x
        dl6 dr6 0.42 0.15 - - -
    }
    r6 pfet {
        xmipp xminp 2 0.15 opb VDD18 op
        xmxp xmyp 2.52 0.15 x VDD18 op
        xmy2p xmx2p 0.42 0.15 y VDD18 x
        dl7 dr7 0.42 0.15 - - -
    }
    r7 nfet {
        xmbna xmbnb 0.5 0.15 ckl VSS CLK
        xmon - 0.84 0.15 OUT VSS x.g
    }
    r8 pfet {
        xmbpa xmbpb 3 0.15 ckl VDD18 CLK
        xmop - 1.68 0.15 OUT VDD18 x
    }
}

proc height {type w} {
    return [expr {$w / 2.0 + ($type eq "nfet" ? 0.63 : 0.655)}]
}

# one transistor from the kit generator, centred on (cx, cy)
proc device {name type w l cx cy} {
    global dev
    set hw [expr {$l / 2.0 + 0.715}]
    set hh [height $type $w]
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set pad [expr {$type eq "nfet" ? 0.005 : 0.025}]
    box [expr {$cx - $hw}]um [expr {$cy - $hh}]um [expr {$cx - $hw}]um [expr {$cy - $hh}]um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 \
        botc 0 viagl 100 viagr 100
    set dev($name,left) [expr {$cx - $l / 2.0 - 0.145}]
    set dev($name,right) [expr {$cx + $l / 2.0 + 0.145}]
    set dev($name,bottom) [expr {$cy - $w / 2.0 - $shift}]
    set dev($name,top) [expr {$cy + $w / 2.0 - $shift}]
    set dev($name,gate) [expr {$cy + $w / 2.0 + $pad + 0.115}]
    set dev($name,cx) $cx
    set dev($name,cy) $cy
    set dev($name,l) $l
    set dev($name,w) $w
    set dev($name,hh) $hh
    set dev($name,edge) $hw
}

proc reach {track x} {
    global span
    lappend span($track) $x
}

# drain or source down to its track, gate up to its track
proc down {name side track} {
    global dev y
    set x $dev($name,$side)
    rect metal1 [expr {$x - 0.115}] [expr {$y($track) - 0.16}] [expr {$x + 0.115}] $dev($name,bottom)
    via1 $x $y($track)
    reach $track $x
}

proc up {name track} {
    global dev y
    set x $dev($name,cx)
    rect metal1 [expr {$x - 0.115}] $dev($name,gate) [expr {$x + 0.115}] [expr {$y($track) + 0.16}]
    via1 $x $y($track)
    reach $track $x
}

# dummy, every terminal on its own ring
proc tie {name} {
    global dev
    set cx $dev($name,cx)
    set l $dev($name,l)
    set inner [expr {$l / 2.0 + 0.6}]
    set edge [expr {$l / 2.0 + 0.26}]
    set mid [expr {($dev($name,top) + $dev($name,bottom)) / 2.0}]
    rect metal1 [expr {$cx - $inner - 0.05}] [expr {$mid - 0.2}] [expr {$cx - $edge + 0.05}] [expr {$mid + 0.2}]
    rect metal1 [expr {$cx + $edge - 0.05}] [expr {$mid - 0.2}] [expr {$cx + $inner + 0.05}] [expr {$mid + 0.2}]
    set g $dev($name,gate)
    rect metal1 [expr {$cx - $inner - 0.05}] [expr {$g - 0.115}] [expr {$cx + $inner + 0.05}] [expr {$g + 0.115}]
}

# ring strip down to a supply track
proc strap {name side track} {
    global dev y
    set x [expr {$dev($name,cx) + ($side eq "left" ? -1 : 1) * $dev($name,edge)}]
    strip $x $dev($name,cy) $dev($name,w) $track
}

# ring strip joined to the supply terminal's stub just under the diffusion
proc jog {name side} {
    global dev
    set ring [expr {$dev($name,cx) + ($side eq "left" ? -1 : 1) * $dev($name,edge)}]
    set stub $dev($name,$side)
    set y1 [expr {$dev($name,bottom) - 0.4}]
    rect metal1 [expr {$ring - 0.115}] $y1 [expr {$stub + ($side eq "left" ? 0.115 : -0.115)}] [expr {$y1 + 0.23}]
}

# bar from one ring to the next one out, across the gap at the row's centre
proc link {inside outside cy} {
    global dev
    set sign [expr {$dev($outside,cx) < 0 ? -1 : 1}]
    set from [expr {$dev($inside,cx) + $sign * $dev($inside,edge)}]
    set to [expr {$dev($outside,cx) - $sign * $dev($outside,edge)}]
    rect metal1 $from [expr {$cy - 0.115}] $to [expr {$cy + 0.115}]
}

# ring strip on the side clear of the via2 pads near its track, checked once the risers are drawn
proc clear {x track} {
    global y pads
    foreach {px py} $pads {
        if {abs($px - $x) < 0.56 && abs($py - $y($track)) < 0.56} { return 0 }
    }
    return 1
}

proc tap {left right side track} {
    lappend ::taps $left $right $side $track
}

proc strip {x cy w track} {
    global y
    rect metal1 [expr {$x - 0.115}] [expr {$y($track) - 0.16}] [expr {$x + 0.115}] [expr {$cy - $w / 2.0}]
    via1 $x $y($track)
    reach $track $x
}

# vertical placement: each channel, then the row above it
set gap 0.6
set cursor 0.0
set index 0
foreach {channel tracks} $channels {
    set i 0
    foreach track $tracks {
        set y($channel.$track) [expr {$cursor + 0.5 + $pitch * $i}]
        incr i
    }
    set top($channel) [expr {$cursor + 0.5 + $pitch * ($i - 1)}]
    set bottom($channel) [expr {$cursor + 0.5}]
    set cursor [expr {$cursor + 0.5 + $pitch * $i + 0.6}]
    incr index
    set rowname r$index
    set tallest 0.0
    if {[lsearch $rows $rowname] >= 0} {
        set kind [lindex $rows [expr {[lsearch $rows $rowname] + 1}]]
        foreach {left right w l inner outer gate} [lindex $rows [expr {[lsearch $rows $rowname] + 2}]] {
            set tallest [expr {max($tallest, [height $kind $w])}]
        }
    }
    set rowy($rowname) [expr {$cursor + $tallest}]
    set cursor [expr {$cursor + 2 * $tallest + 0.6}]
}

# mirrored rows; the tap rings of each half row are chained by bars across the gaps,
# and a ring is joined to its device's supply terminal where it has one, so that no
# strap runs along a latch net; a row with no supply terminal is strapped down from
# its outermost rings
set halfwidth 0.0
set number 0
foreach {rowname kind pairs} $rows {
    incr number
    set below c[expr {$number - 1}]
    set above c$number
    set cy $rowy($rowname)
    set supply [expr {$kind eq "nfet" ? "VSS" : "VDD18"}]
    set x [expr {$gap / 2.0}]
    set tallest 0.0
    set previous {}
    set anchored 0
    foreach {left right w l inner outer gate} $pairs {
        set cx [expr {$x + $l / 2.0 + 0.715}]
        if {$right eq "-"} { set right d$left }
        device $left $kind $w $l [expr {-$cx}] $cy
        device $right $kind $w $l $cx $cy
        set x [expr {$cx + $l / 2.0 + 0.715 + $gap}]
        set tallest [expr {max($tallest, [height $kind $w])}]
        if {[llength $previous]} {
            link [lindex $previous 0] $left $cy
            link [lindex $previous 1] $right $cy
        }
        set previous [list $left $right]
        if {$inner eq "-"} {
            tie $left
            tie $right
            continue
        }
        if {$outer eq $supply} {
            jog $left left
            jog $right right
            set anchored 1
        }
        down $left right $below.$inner
        down $left left $below.$outer
        up $left $above.$gate
        if {$right eq "d$left"} {
            tie $right
            continue
        }
        down $right left $below.$inner
        down $right right $below.$outer
        up $right $above.$gate
    }
    if {!$anchored} {
        tap {*}$previous left $below.$supply
    }
    set halfwidth [expr {max($halfwidth, $x)}]
    if {$kind eq "pfet"} {
        set half [expr {$tallest + 0.3}]
        rect nwell [expr {-$x - 0.3}] [expr {$cy - $half}] [expr {$x + 0.3}] [expr {$cy + $half}]
    }
}

# risers on m3 in a zone outside the devices, each mirrored on the right
proc zone {i} {
    global halfwidth
    return [expr {-($halfwidth + 1.0 + 0.9 * $i)}]
}

proc riser {x tracks} {
    global y
    set ys {}
    foreach track $tracks {
        lappend ys $y($track)
        via2 $x $y($track)
        reach $track $x
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}


proc pair {x tracks} {
    riser [expr {-$x}] $tracks
    riser $x $tracks
}

# risers between the devices, clear of the stubs on neighbouring tracks
riser 0.0 {c0.tail c1.tail c2.tail}
pair 2.3 {c2.op c3.op c5.op c6.op}
pair 4.61 {c1.dp c2.dp c3.dp}
pair 7.0 {c3.on c4.on}
pair 7.6 {c4.opb c5.opb.g c5.opb}
pair 8.5 {c3.y c4.y c5.y}
pair 9.4 {c5.x c6.x}

# crossings: the net's left piece on one track, its right piece on the
# partner's track, joined across the axis on its own X track
proc cross {net from to channel xa xb} {
    global y
    foreach {name sign} [list $net 1 [mirror $net] -1] {
        set start [expr {$sign * $xa}]
        set end [expr {$sign * $xb}]
        set ycross $y($channel.X$name)
        via2 $start $ycross
        via2 $end $ycross
        rect metal2 $start [expr {$ycross - 0.1}] $end [expr {$ycross + 0.1}]
        via2 $start $y($from)
        rect metal3 [expr {$start - 0.15}] $y($from) [expr {$start + 0.15}] $ycross
        via2 $end $y($to)
        rect metal3 [expr {$end - 0.15}] $y($to) [expr {$end + 0.15}] $ycross
        reach $from $start
        reach $to $end
    }
}

# dp and dn cross in the gaps beside the input quad to keep their wiring short
set quad [expr {1.0 + 1.43}]
set inside [expr {$gap / 2.0 + $quad + $gap / 2.0}]
set outside [expr {$gap / 2.0 + $quad + $gap + $quad + $gap + 0.2}]
cross dp c1.dp c0.dn c0 [expr {-$inside}] $outside
cross INP c2.INP c1.reference c1 [zone 0] [expr {-[zone 1]}]
cross op c3.op c3.on c3 -2.3 7.0
cross y c5.y c5.x c5 -8.5 9.4

# latch clock on the axis
riser 0.0 {c3.ckl c4.ckl c6.ckl c7.ckl}

# output driver gate, clock and output
riser -9.4 {c6.x c7.x.g c8.x}
pair 2.3 {c7.CLK c8.CLK}
riser -4.7 {c6.OUT c7.OUT}

# supply spines
pair [expr {-[zone 3]}] {c0.VSS c0.VSS.t c0.VSS.s c1.VSS c1.VSS.s c2.VSS c4.VSS c6.VSS}
pair [expr {-[zone 4]}] {c3.VDD18 c3.VDD18.t c3.VDD18.s c5.VDD18 c5.VDD18.t c5.VDD18.s c7.VDD18}

# kickback capacitor below the channels, 6 x 5 units of 10 x 10 um, with the
# top plate tab of its second column under the reference riser
set yarray [expr {-6.0}]
set xref [zone 2]
set shift [expr {$xref + 20.32}]
box [expr {26.72 + $shift}]um [expr {$yarray - 11.0}]um [expr {26.72 + $shift}]um [expr {$yarray - 11.0}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcb w 10 l 10 nx 6 ny 5

# top plates joined along the top edge, bottom plates along the bottom edge
set ybottom [expr {$yarray - 58.0}]
for {set k 0} {$k < 6} {incr k} {
    set plate [expr {-33.64 + 13.06 * $k + $shift}]
    set tab [expr {-27.24 + 13.06 * $k + $shift}]
    rect metal4 $plate [expr {$yarray - 0.1}] [expr {$plate + 0.52}] [expr {$yarray + 0.8}]
    rect metal4 $tab [expr {$ybottom + 0.1}] [expr {$tab + 0.52}] [expr {$ybottom - 0.8}]
}
rect metal4 [expr {-33.64 + $shift}] [expr {$yarray + 0.4}] [expr {-33.64 + 13.06 * 5 + 0.52 + $shift}] [expr {$yarray + 0.8}]
rect metal4 [expr {-39.5 + $shift}] [expr {$ybottom - 1.2}] [expr {-27.24 + 13.06 * 5 + 0.52 + $shift}] [expr {$ybottom - 0.8}]

set ylink [expr {$yarray + 3.0}]
rect metal4 [expr {$xref - 0.26}] [expr {$yarray + 0.4}] [expr {$xref + 0.26}] $ylink
via3 $xref $ylink
riser $xref [list c1.reference]
rect metal3 [expr {$xref - 0.15}] $ylink [expr {$xref + 0.15}] $y(c1.reference)
via2 $xref $ylink

set xvss [zone 3]
set xedge [expr {-39.5 + $shift}]
rect metal4 $xedge [expr {$ybottom - 1.2}] [expr {$xedge + 0.6}] $ylink
via3 [expr {$xedge + 0.3}] $ylink
rect metal3 [expr {$xedge + 0.3}] [expr {$ylink - 0.15}] [expr {$xvss + 0.15}] [expr {$ylink + 0.15}]
rect metal3 [expr {$xvss - 0.15}] $ylink [expr {$xvss + 0.15}] $y(c0.VSS)

# inn resistors in series, beside the capacitor
set rx [expr {38.58 + $shift + 2.5}]
set ry [expr {$yarray - 0.8 - 35.645}]
foreach name {xri1 xri2 xri3 xri4} {
    box [expr {$rx - 0.74}]um [expr {$ry - 35.645}]um [expr {$rx - 0.74}]um [expr {$ry - 35.645}]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 66
    set res($name) $rx
    set rx [expr {$rx + 1.48}]
}
set rtop [expr {$ry + 34.0}]
set rbottom [expr {$ry - 34.0}]
rect metal1 $res(xri1) [expr {$rbottom - 0.15}] $res(xri2) [expr {$rbottom + 0.15}]
rect metal1 $res(xri2) [expr {$rtop - 0.15}] $res(xri3) [expr {$rtop + 0.15}]
rect metal1 $res(xri3) [expr {$rbottom - 0.15}] $res(xri4) [expr {$rbottom + 0.15}]
via1 $res(xri1) $rtop
via1 $res(xri4) $rtop
rect metal2 [expr {$res(xri4) - 0.1}] $rtop [expr {$res(xri4) + 0.1}] $ylink
rect metal2 $xref [expr {$ylink - 0.1}] [expr {$res(xri4) + 0.1}] [expr {$ylink + 0.1}]

# tap straps, both of a pair on their other sides where a riser stands close to either
foreach {left right side track} $taps {
    set other [expr {$side eq "left" ? "right" : "left"}]
    foreach trial [list $side $other] {
        set mirrored [expr {$trial eq "left" ? "right" : "left"}]
        set ok 1
        foreach {name edge} [list $left $trial $right $mirrored] {
            set x [expr {$dev($name,cx) + ($edge eq "left" ? -1 : 1) * $dev($name,edge)}]
            if {![clear $x $track]} { set ok 0 }
        }
        if {$ok} { break }
    }
    if {!$ok} { error "no clear side for the tap straps of $left and $right" }
    strap $left $trial $track
    strap $right $mirrored $track
}

# tracks
foreach {channel tracks} $channels {
    foreach track $tracks {
        set key $channel.$track
        if {[string match X* $track] || ![info exists span($key)]} { continue }
        set xs [lsort -real $span($key)]
        set yt $y($key)
        if {[lsearch $self [net $track]] >= 0 || [lsearch $single $track] >= 0} {
            rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$yt - 0.1}] [expr {[lindex $xs end] + 0.16}] [expr {$yt + 0.1}]
            continue
        }
        foreach side {-1 1} {
            set piece {}
            foreach x $xs {
                if {$x * $side > 0} { lappend piece $x }
            }
            if {[llength $piece] == 0} { continue }
            set piece [lsort -real $piece]
            rect metal2 [expr {[lindex $piece 0] - 0.16}] [expr {$yt - 0.1}] [expr {[lindex $piece end] + 0.16}] [expr {$yt + 0.1}]
        }
    }
}

# substrate guard ring around the block, strapped to VSS on both sides
select top cell
lassign [lmap v [box values] {magic::i2u $v}] west south east north
set margin 1.5
set ring [list [expr {$west - $margin}] [expr {$south - $margin}] [expr {$east + $margin}] [expr {$north + $margin}]]
lassign $ring west south east north
box ${west}um ${south}um ${east}um ${north}um
sky130::subconn_guard_draw
foreach {x1 y1 x2 y2} [list $west $south $east $south $west $north $east $north \
        $west $south $west $north $east $south $east $north] {
    rect metal1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
}
rect mcon [expr {$west + 0.3}] [expr {$south - 0.085}] [expr {$east - 0.3}] [expr {$south + 0.085}]
rect mcon [expr {$west + 0.3}] [expr {$north - 0.085}] [expr {$east - 0.3}] [expr {$north + 0.085}]
rect mcon [expr {$west - 0.085}] [expr {$south + 0.3}] [expr {$west + 0.085}] [expr {$north - 0.3}]
rect mcon [expr {$east - 0.085}] [expr {$south + 0.3}] [expr {$east + 0.085}] [expr {$north - 0.3}]
foreach track {c0.VSS c6.VSS} {
    rect metal2 $west [expr {$y($track) - 0.1}] $east [expr {$y($track) + 0.1}]
    via1 $west $y($track)
    via1 $east $y($track)
}

# the six ports; x and y stay plain labels, inner nets that the testbenches force
proc pin {net x yp} {
    box [expr {$x - 0.1}]um [expr {$yp - 0.1}]um [expr {$x + 0.1}]um [expr {$yp + 0.1}]um
    label $net c metal2
}
pin x -9.4 $y(c5.x)
pin y 9.4 $y(c5.x)
set index 0
foreach {port x yp} [list CLK 0.0 $y(c8.CLK) INP [zone 0] $y(c2.INP) INN $res(xri1) $rtop \
        OUT -4.7 $y(c7.OUT) VDD18 [zone 4] $y(c7.VDD18) VSS [zone 3] $y(c6.VSS)] {
    incr index
    pin $port $x $yp
    port make $index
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
gds write ../comparator.gds
quit -noprompt
