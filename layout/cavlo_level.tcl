drc off
load cavlo_level
select top cell
box 0um 0um 0um 0um

source [file join [file dirname [info script]] draw_lib.tcl]

# LEVEL HELPERS
# A second gate stack on the last finger, so that a mirrored device reaches its
# gate from the same side as its partner
proc gate_end {name} {
    global M
    set x [expr {$M($name,cn) - ($M($name,c1) - $M($name,c0)) / 2}]
    v m1 $x [expr {$M($name,gt) - 0.3}] $M($name,gt) 0.36
    stack $x $M($name,gt) 1 3
    return $x
}

# Shorted dummy, gate and strap tied down to the tap strip at its inner finger
proc dummy {name x y ytap side} {
    global M
    mos $name sky130_fd_pr__nfet_01v8 2 0.5 2 $x $y one
    set last [gate_end $name]
    h m3 $M($name,gt) $M($name,gx) $last
    set inner [expr {$side < 0 ? $last : $M($name,gx)}]
    via 2 $inner $y
    v m3 $inner $M($name,gt) $ytap
    via 2 $inner $ytap
    return $inner
}

# A cell turned a quarter about its own centre, or turned over with "upsidedown"
proc turn {name {how {clockwise 90}}} {
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    {*}$how
    lassign [select bbox] u1 v1 u2 v2
    set dx [expr {($x1 + $x2 - $u1 - $u2) / 2}]
    set dy [expr {($y1 + $y2 - $v1 - $v2) / 2}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [u [expr {abs($dx) / 200.0}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [u [expr {abs($dy) / 200.0}]]}
    select clear
}

# A device placed by the middle of its diffusion. An nfet with gate contacts on
# one side only is a cell 0.33 um longer on that side.
proc part {name device w l nf x y {sides {up down}}} {
    set up [expr {"up" in $sides}]
    set down [expr {"down" in $sides}]
    place $name $device $x [expr {$y + 0.165 * ($up - $down)}] w $w l $l nf $nf guard 0 topc $up botc $down
}

# Gate via 0.3 um beyond a contact row at y, on the side s
proc gate_via {x y s {to 3}} {
    set yvia [expr {$y + 0.3 * $s}]
    v m1 $x $y $yvia 0.36
    stack $x $yvia 1 $to
}

# CHANNELS
# Each entry of a channel is one track, which several nets may share end to end.
# The channel's tracks, ends and sharing are kept under a name, Y1 or Y2, once its
# rows are placed. Returns the last track's height.
proc channel {top entries} {
    global Y span shared
    array unset Y
    array unset span
    set shared {}
    set index 0
    foreach entry $entries {
        foreach net $entry {
            set Y($net) [expr {$top - 0.7 * $index}]
            set span($net) {}
        }
        if {[llength $entry] > 1} {lappend shared $entry}
        incr index
    }
    return [expr {$top - 0.7 * ($index - 1)}]
}

proc keep {channel} {
    global Y span shared
    upvar #0 Y$channel saved_y span$channel saved_span shared$channel saved_shared
    array set saved_y [array get Y]
    array set saved_span [array get span]
    set saved_shared $shared
}

# Nets on a shared track must stay 0.7 um apart, or the script stops here
proc tracks {channel} {
    upvar #0 Y$channel track span$channel ends shared$channel shared
    foreach entry $shared {
        set runs {}
        foreach net $entry {
            set xs [lsort -real $ends($net)]
            lappend runs [list [lindex $xs 0] [lindex $xs end] $net]
        }
        set runs [lsort -real -index 0 $runs]
        for {set n 1} {$n < [llength $runs]} {incr n} {
            lassign [lindex $runs [expr {$n - 1}]] a1 a2 left
            lassign [lindex $runs $n] b1 b2 right
            if {$b1 - $a2 < 0.699} {error "channel $channel: $left and $right overlap on one track"}
        }
    }
    foreach net [array names track] {
        set xs [lsort -real $ends($net)]
        if {[llength $xs] > 1} {h m2 $track($net) [lindex $xs 0] [lindex $xs end]}
    }
}

# A net's tracks in the two channels joined by an m3 riser
proc link {net x} {
    global Y1 Y2 span1 span2
    v m3 $x $Y1($net) $Y2($net)
    via 2 $x $Y1($net)
    via 2 $x $Y2($net)
    lappend span1($net) $x
    lappend span2($net) $x
}

# An m3 riser from x y to the net's track in a kept channel
proc reach {channel net x y} {
    upvar #0 Y$channel track span$channel ends
    v m3 $x $y $track($net)
    via 2 $x $track($net)
    lappend ends($net) $x
}

# Resistor end on the track of its channel, through a stack and an m3 riser
proc res_end {net x y channel} {
    stack $x $y 1 3
    reach $channel $net $x $y
}

# PEAK DETECTOR
# xdp and xdn mirrored about x = 0 with the replica between them, gates out to TP
# on the left and TN on the right, dummies outside. Row pitches below follow the
# widest finger of each row.
set top 5.6
set yn 0.0
set tap1 -3.2
set bottom [channel -3.7 {TARGET {HOLD vbs EN srm} VSS {PBIAS REFTOP} REFGATE {REPL TG} {vb arm} VDD {vbm slow} fast timer}]

# stm, between the target sink's two devices, and tdn, the foot of the target
# string, have lines of their own through the top row
set Y(stm) -1.8
set Y(tdn) 0.0
set span(stm) {}
set span(tdn) {}

mos xrep sky130_fd_pr__nfet_01v8 4 0.5 4 0 $yn
gate_end xrep
via 2 0 $M(xrep,s)
drop REPL 0 $M(xrep,s)
h m2 $M(xrep,d) -1.4 1.4 0.36
foreach side {-1 1} {
    set x [expr {$side * 1.4}]
    via 2 $x $M(xrep,d)
    drop VDD $x $M(xrep,gt)
    rect m3 [expr {$side * 1.0}] [expr {$M(xrep,gt) - 0.2}] [expr {$side * 1.55}] [expr {$M(xrep,gt) + 0.2}]
}

foreach name {xdp xdn} side {-1 1} {
    set x [expr {$side * 4.2}]
    mos $name sky130_fd_pr__nfet_01v8 2 0.5 2 $x $yn
    h m3 $M($name,gt) $M($name,gx) [gate_end $name]
    via 2 $x $M($name,d)
    drop VDD $x $M($name,d)
    h m2 $M($name,s) [expr {$side * 2.8}] $x 0.36
    via 2 [expr {$side * 2.8}] $M($name,s)
    drop HOLD [expr {$side * 2.8}] $M($name,s)
}
v m3 -4.595 $M(xdp,gt) $top
v m3 4.595 $M(xdn,gt) $top

set ties {}
foreach name {dummy_l dummy_r} side {-1 1} {
    lappend ties [dummy $name [expr {$side * 6.35}] $yn $tap1 $side]
}

# REPLICA AND TARGET SINKS, INTEGRATOR FLOOR
set k [cell -21 n xb2 sky130_fd_pr__nfet_01v8 4 0.5 1 vbm vb vb]
set xfloor [expr {1.4 * $k}] ;# xb1's source riser
foreach {name device w l nf snet gnet dnet} {
    xb1 nfet_01v8 6 0.5 2 vbs vbm vbm
    xsr nfet_01v8 1.25 0.5 1 VSS REFGATE srm
    xsrc nfet_01v8 1 0.15 1 srm REFTOP REPL
} {
    set k [cell $k n $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}
set k 6
foreach {name device w l nf snet gnet dnet} {
    xstc nfet_01v8 2 0.15 1 stm REFTOP tdn
    xst nfet_01v8 2.5 0.5 1 VSS REFGATE stm
} {
    set k [cell $k n $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}

# ARMING, TIMER AND FLOOR SOURCE
# The p devices stand on the left over the well's tap, the n devices on the right
set yp [expr {$bottom - 1.7}]
set tap2 [expr {$yp - 1.7}]
set k -20
foreach {name device w l nf snet gnet dnet} {
    xbp pfet_01v8 0.8 1 1 VDD PBIAS vb
    xapre pfet_01v8 0.42 0.15 1 VDD EN arm
    xtpre pfet_01v8 0.42 0.15 1 VDD EN timer
    xi1p pfet_01v8 0.42 1 1 VDD timer slow
    xi2p pfet_01v8 0.84 0.15 1 VDD slow fast
} {
    set k [cell $k p $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}
set well2 [expr {1.4 * $k}]
incr k
foreach {name device w l nf snet gnet dnet} {
    xasink nfet_01v8 1 0.5 1 VSS REFGATE arm
    xatg nfet_01v8 1 0.5 1 TG arm REFGATE
    xtsink nfet_01v8 0.42 1 1 VSS REFGATE timer
    xi1n nfet_01v8 0.42 1 1 VSS timer slow
    xi2n nfet_01v8 0.42 0.15 1 VSS slow fast
} {
    set k [cell $k p $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}
rect nwell -28.3 [expr {$tap2 - 0.4}] $well2 [expr {$yp + 1.2}]
keep 1

# INTEGRATING AND LARGE-ERROR AMPLIFIERS
# Input pairs mirrored about their shared tails: xia and xib about itail, and xqb
# split in two halves about xqa. The loads sit under xia and xib, below the channel.
set yn [expr {$tap2 - 3.7}]
set tap3 [expr {$yn - 3.7}]
set bottom [channel [expr {$tap3 - 0.5}] {vc VSS {pds slow} {vb TG} {PBIAS itail ip2 qts ENB} {REFGATE qtail} TARGET REPL vz VDD {its ip1 in} tgd fast}]

set k -21
foreach {name device w l nf snet gnet dnet} {
    xit nfet_01v8 1.2 0.5 1 its REFGATE itail
    xits nfet_01v8 1 0.15 1 VSS fast its
} {
    set k [cell $k n $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}

set xc [expr {1.4 * ($k + 2)}]
foreach name {xia xib} side {-1 1} gate {TARGET REPL} outer {ip1 ip2} {
    set x [expr {$xc + $side * 1.4}]
    mos $name sky130_fd_pr__nfet_01v8 4 1 1 $x $yn bare
    foreach column {c0 c1} {via 1 $M($name,$column) $yn}
    set xo [expr {$xc + $side * 2.8}]
    h m2 $yn $xo [expr {$x + $side * 0.645}]
    via 2 $xo $yn
    drop $outer $xo $yn
    via 2 $x $M($name,gt)
    drop $gate $x $M($name,gt)
}
h m2 $yn [expr {$xc - 0.755}] [expr {$xc + 0.755}]
via 2 $xc $yn
drop itail $xc $yn
set k [expr {$k + 5}]

foreach {name device w l nf snet gnet dnet} {
    xqt nfet_01v8 5 0.5 1 qts REFGATE qtail
    xqts nfet_01v8 2 0.15 1 VSS fast qts
} {
    set k [cell $k n $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}

# xqa between the halves of xqb, all three alike. qtail joins xqa's left column
# and the inner columns of xqb on the middle line; tgd takes the line above, and
# VDD the outer columns on the line below.
set xq [expr {1.4 * ($k + 2)}]
foreach name {xqb_a xqa xqb_b} offset {-1.4 0 1.4} {
    mos $name sky130_fd_pr__nfet_01v8 2 0.5 1 [expr {$xq + $offset}] $yn bare
}
set yt [expr {$yn + 0.6}]
set yq $yn
set yv [expr {$yn - 0.6}]
foreach {name column y} [list xqb_a c0 $yv xqb_a c1 $yq xqa c0 $yq xqa c1 $yt xqb_b c0 $yq xqb_b c1 $yv] {
    via 1 $M($name,$column) $y
}
h m2 $yq $M(xqb_a,c1) $M(xqb_b,c0) 0.38
h m2 $yv $M(xqb_a,c0) $M(xqb_b,c1) 0.38
h m2 $yt [expr {$xq - 1.4}] $M(xqa,c1) 0.38
via 2 $xq $yq
drop qtail $xq $yq
via 2 [expr {$xq + 1.4}] $yv
drop VDD [expr {$xq + 1.4}] $yv
via 2 [expr {$xq - 1.4}] $yt
drop tgd [expr {$xq - 1.4}] $yt

# xqa's gate drops between it and xqb_a; the halves of xqb join 0.7 um higher
h m3 $M(xqa,gt) [expr {$xq - 0.85}] $xq
drop TARGET [expr {$xq - 0.7}] $M(xqa,gt)
set yr [expr {$M(xqb_a,gt) + 0.7}]
foreach name {xqb_a xqb_b} {v m3 $M($name,gx) $M($name,gt) $yr}
h m3 $yr [expr {$M(xqb_a,gx) - 0.15}] [expr {$M(xqb_b,gx) + 0.15}]
drop REPL [expr {$xq + 0.7}] $yr
set k [expr {$k + 5}]

foreach {name device w l nf snet gnet dnet} {
    xcl nfet_01v8 4 0.5 1 vc vb VDD
    xvcoff nfet_01v8 0.42 0.15 1 VSS ENB vc
    xpd nfet_01v8 2 0.5 1 pds vc tgd
} {
    set k [cell $k n $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}

# LOADS AND TAIL GATE REFERENCE
set yp [expr {$bottom - 5.2}]
set tap4 [expr {$yp - 5.2}]
set k [expr {int(round(($xc - 0.7) / 1.4)) - 9}]
set k [cell $k p xtgp sky130_fd_pr__pfet_01v8 16 1 2 VDD PBIAS tgd]

# Each mirror's two devices share a VDD rise between them, and their gates an m2
# line at the gate vias, which the rises cross in m3
foreach side {-1 1} inner {xil1 xil2} outer {xiu xio} diode {ip1 ip2} out {vc in} {
    set xi [expr {$xc + $side * 1.845}]
    set xo [expr {$xc + $side * 4.695}]
    mos $inner sky130_fd_pr__pfet_01v8 4 2 1 $xi $yp bare
    mos $outer sky130_fd_pr__pfet_01v8 4 2 1 $xo $yp bare
    foreach name [list $inner $outer] {
        foreach column {c0 c1} {via 1 $M($name,$column) $yp}
        # the gate stack's unused m3 is padded to the minimum area
        rect m3 [expr {$M($name,gx) - 0.25}] [expr {$M($name,gt) - 0.25}] [expr {$M($name,gx) + 0.25}] [expr {$M($name,gt) + 0.25}]
    }
    set xdiode [expr {$xc + $side * 0.7}]
    via 2 $xdiode $yp
    drop $diode $xdiode $yp
    h m2 $M($inner,gt) $xdiode $xo
    via 2 $xdiode $M($inner,gt)
    set xsupply [expr {$xc + $side * 3.5}]
    h m2 $yp [expr {$xc + $side * 3.55}] [expr {$xc + $side * 2.99}]
    via 2 $xsupply $yp
    drop VDD $xsupply $yp
    set xout [expr {$xc + $side * 6.3}]
    h m2 $yp $xout [expr {$xc + $side * 5.84}]
    via 2 $xout $yp
    drop $out $xout $yp
}
set well4 [expr {$xc + 6.8}]

set k [expr {int(round(($xc + 7.0) / 1.4))}]
foreach {name device w l nf snet gnet dnet} {
    xin1 nfet_01v8 2 4 1 VSS in in
    xin2 nfet_01v8 2 4 1 VSS in vc
    xtgd nfet_01v8 10 0.5 2 VSS tgd tgd
    xsg nfet_01v8 1 0.15 1 TG fast tgd
    xsgd nfet_01v8 0.5 0.15 1 TG slow TG
} {
    set k [cell $k p $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}
rect nwell -31.1 [expr {$tap4 - 0.4}] $well4 [expr {$yp + 4.6}]
keep 2

# TAPS
set xv -31.0 ;# VDD spine
set xs 42.15 ;# VSS spine, beyond the MIM strips
tap p -29.6 27.6 $tap1 $ties
h m1 $tap1 -29.6 $xs 0.4
tap n -27.6 [expr {$well2 - 0.5}] $tap2
h m1 $tap2 $xv [expr {$well2 - 0.5}] 0.4
tap p [expr {$well2 + 2.4}] 23.4 $tap2
h m1 $tap2 [expr {$well2 + 2.4}] $xs 0.4
tap p -29.6 18.5 $tap3
h m1 $tap3 -29.6 $xs 0.4
tap n -30.4 [expr {$well4 - 0.5}] $tap4
h m1 $tap4 $xv [expr {$well4 - 0.5}] 0.4
tap p [expr {$well4 + 1.2}] 17.8 $tap4
h m1 $tap4 [expr {$well4 + 1.2}] $xs 0.4

# TARGET STRING
# xrta and xrtb in a row across the top and xrtc under xrtb, without guard rings so
# that both rows fit under the top edge. tup and tdn come out one over the other
# between xstc and xst, and xstc's drain rises to tdn; TARGET drops at the right
# end and HOLD on xdp's source. A stripe of length l has its end contacts l/2 + 0.05
# to l/2 + 2.15 um from its middle.
set ystring 4.63
set ystring_low 3.36
foreach {name x y l} [list xrta 2.94 $ystring 10 xrtb 14.0 $ystring 3 xrtc 14.0 $ystring_low 3] {
    place $name sky130_fd_pr__res_high_po_0p35 $x $y l $l guard 0
    turn $name
}
res_end HOLD -2.8 $ystring 1
h m1 $ystring 9.8 10.7 0.25
v m1 16.9 $ystring_low $ystring 0.25
res_end TARGET 16.1 $ystring_low 1
stack 11.2 $ystring_low 1 3
v m3 11.2 $M(xstc,d) $ystring_low

# REPL crosses to the dead band along the top edge, from the replica's source
v m3 0 $M(xrep,s) 5.4
via 2 0 5.4
h m2 5.4 0 18.0
via 2 18.0 5.4

# DEAD BAND
# Two comparators mirrored about the supply line between their p rows, xca below it
# and xcb above. Each has its n devices on the outer row (pair, inverter, tail) and
# its p devices on the inner row, the mirror over the pair and the inverter and
# pull-up over the inverter. The pair is one device of two fingers with their gates
# apart on a shared tail diffusion; the mirror, and the p inverter with the pull-up,
# share their supply column the same way. Gate contact rows lie w/2 + 0.275 um from
# a row's middle.
set xpair 19.945 ;# pair and mirror: columns at xpair - 1.29, xpair, xpair + 1.29
set xinv 22.05   ;# n inverter: columns at xinv -+ 0.22
set xpull 22.75  ;# p inverter and pull-up: columns at xpull - 0.48, xpull, xpull + 0.48
set xtail 25.0   ;# tail: columns at xtail -+ 2.145
set ytap 0.975   ;# supply line between the two p rows
set xtimer 28.1  ;# timer riser, past the MIM feeds

# One comparator; s is 1 for the lower one, whose inner side is up. The pair's
# cell has the contact rows given, and its fingers take their gate vias on the
# sides given, 1 inner or -1 outer, each with the metal it stacks up to.
proc comparator {tag s pair_rows finger_vias} {
    global xpair xinv xpull xtail ytap xtimer
    set yn [expr {$ytap - 2.875 * $s}]
    set yp [expr {$ytap - 0.875 * $s}]
    set inner [expr {$s > 0 ? "up" : "down"}]
    part xc${tag}_pair sky130_fd_pr__nfet_01v8 1 1 2 $xpair $yn $pair_rows
    part xc${tag}in sky130_fd_pr__nfet_01v8 0.42 0.15 1 $xinv $yn $inner
    part xc${tag}t sky130_fd_pr__nfet_01v8 0.42 4 1 $xtail $yn $inner
    part xc${tag}_mirror sky130_fd_pr__pfet_01v8 0.42 1 2 $xpair $yp
    part xc${tag}_pull sky130_fd_pr__pfet_01v8 0.42 0.15 2 $xpull $yp
    if {$s < 0} {turn xc${tag}_pull upsidedown}

    # pair gates
    foreach x [list [expr {$xpair - 0.645}] [expr {$xpair + 0.645}]] {side to} $finger_vias {
        gate_via $x [expr {$yn + 0.775 * $s * $side}] [expr {$s * $side}] $to
    }

    # pair drains up to the mirror's, whose gates tie to its left drain
    set ydrain [expr {$yn + 0.25 * $s}]
    foreach x [list [expr {$xpair - 1.29}] [expr {$xpair + 1.29}]] {
        via 1 $x $ydrain
        via1_tall $x $yp
        v m2 $x $ydrain $yp
    }
    set ytie [expr {$yp - 0.485 * $s}]
    h m1 $ytie [expr {$xpair - 1.405}] [expr {$xpair + 1.125}] 0.23
    v m1 [expr {$xpair - 1.29}] $yp $ytie 0.23

    # tail node: the pair's middle column along the outer lane to the tail's drain
    set ylane [expr {$yn - 0.55 * $s}]
    via 1 $xpair [expr {$yn - 0.25 * $s}]
    v m2 $xpair [expr {$yn - 0.25 * $s}] $ylane
    h m2 $ylane $xpair [expr {$xtail - 2.145}]
    v m2 [expr {$xtail - 2.145}] $ylane $yn
    via1_tall [expr {$xtail - 2.145}] $yn

    # output: the right drain to the inverter's gates
    set ybranch [expr {$yn + 1.0 * $s}]
    gate_via $xinv [expr {$yn + 0.485 * $s}] $s 2
    gate_via [expr {$xpull - 0.24}] [expr {$yp - 0.485 * $s}] [expr {-$s}] 2
    h m2 $ybranch [expr {$xpair + 1.29}] [expr {$xpull - 0.24}]
    v m2 $xinv [expr {$yn + 0.785 * $s}] $ybranch
    v m2 [expr {$xpull - 0.24}] [expr {$yp - 0.785 * $s}] $ybranch

    # inverter output, in m3 across the branch, and on to the pull-up's gate
    set x [expr {$xinv + 0.22}]
    foreach y [list $yn $yp] {
        via1_tall $x $y
        via 2 $x $y
    }
    v m3 $x $yn $yp
    set yjog [expr {$yp + 0.485 * $s}]
    v m1 $x $yp $yjog 0.23
    h m1 $yjog [expr {$x - 0.115}] [expr {$xpull + 0.24}] 0.23

    # supply columns to the tap, pull-up drain to the timer riser
    foreach x [list $xpair $xpull] {
        via1_tall $x $yp
        v m2 $x $yp $ytap
    }
    via1_tall [expr {$xpull + 0.48}] $yp
    h m2 $yp [expr {$xpull + 0.48}] $xtimer
    via 2 $xtimer $yp

    # tail gate
    gate_via $xtail [expr {$yn + 0.485 * $s}] $s
    return $yn
}

set ylower [comparator a 1 up {1 3 1 3}]
set yupper [comparator b -1 {up down} {1 3 -1 2}]

# n tap beyond the pull-ups, on the supply line between the two p rows. The risers
# from channel 1 stand where the drops of its lower row leave room.
rect nwell 18.2 [expr {$ytap - 1.675}] 25.05 [expr {$ytap + 1.675}]
tap n 23.55 24.65 $ytap 24.4
h m2 $ytap $xpair 24.4 0.38
via 2 23.1 $ytap
reach 1 VDD 23.1 $ytap
reach 1 timer $xtimer [expr {$ytap + 0.875}]

# tails' gates on one riser from REFGATE
set ytail_gate [expr {$ylower + 0.785}]
reach 1 REFGATE $xtail $ytail_gate
v m3 $xtail $ytail_gate [expr {$yupper - 0.785}]

# VSS: the lower comparator's sources straight down to the tap strip, the upper
# one's along its outer side to its tail's source, which has a tap strip of its own
# and a riser down to the lower tail's
set xsource [expr {$xtail + 2.145}]
foreach x [list [expr {$xinv - 0.22}] $xsource] {
    v m1 $x $ylower [expr {$tap1 - 0.1}] 0.23
    v m1 $x $yupper [expr {$yupper + 0.6}] 0.23
}
h m1 [expr {$yupper + 0.6}] [expr {$xinv - 0.335}] [expr {$xsource + 0.115}] 0.23
tap p 21.5 27.4 [expr {$yupper + 1.4}]
v m1 $xsource [expr {$yupper + 0.6}] [expr {$yupper + 1.4}] 0.23
foreach y [list $ylower $yupper] {
    via1_tall $xsource $y
    via 2 $xsource $y
}
v m3 $xsource $ylower $yupper

# tdn along its line to the lower pair's left gate, REPL down the left of the dead
# band to the other two pair gates, tup from the string's middle to the upper pair
set ypair_gates [expr {$ylower + 1.075}]
reach 1 tdn 17.45 $ypair_gates
h m3 $ypair_gates 17.3 [expr {$xpair - 0.645}]
v m3 18.0 5.4 [expr {$ytap - 0.15}]
h m3 $ytap 17.85 [expr {$xpair + 0.795}]
v m3 [expr {$xpair + 0.645}] $ytap $ypair_gates
h m3 [expr {$yupper - 1.075}] 18.0 [expr {$xpair - 0.645}]
set ytup [expr {$yupper + 1.05}]
via 1 10.25 $ystring
v m2 10.25 $ystring $ytup
h m2 $ytup 10.1 [expr {$xpair + 0.645}]

# FLOOR RESISTOR
# Along the top edge beside the target string, its vbs end on xb1's source riser
# and its VSS end dropping past the left of the top row
set xb [expr {$xfloor - 5.95}]
place xrb sky130_fd_pr__res_high_po_0p35 $xb 4.2 l 9.7
turn xrb
stack $xfloor 4.2 1 3
v m3 $xfloor $M(xb1,s) 4.2
res_end VSS [expr {$xb - 5.95}] 4.2 1

# INTEGRATING PATH RESISTORS
# xrz is two stripes of 26 um in series, which fits the cell's height and brings
# both its ends to the bottom
set xg -39.25
set yg [expr {($top + $tap4) / 2}]
place xrpd sky130_fd_pr__res_high_po_0p35 $xg $yg l 29
res_end VSS $xg [expr {$yg + 14.5 + 1.1}] 1
res_end pds $xg [expr {$yg - 14.5 - 1.1}] 2

set xz -36.5
set yz [expr {$yg - 2.0}]
place xrz sky130_fd_pr__res_high_po_0p35 $xz $yz l 26 nx 2
h m1 [expr {$yz + 13 + 1.8}] [expr {$xz - 0.415}] [expr {$xz + 0.415}]
res_end vz [expr {$xz - 0.415}] [expr {$yz - 13 - 1.1}] 2
res_end vc [expr {$xz + 0.415}] [expr {$yz - 13 - 1.1}] 2

# LINKS BETWEEN THE CHANNELS
foreach net {REPL TARGET REFGATE PBIAS vb} x {-31.7 -32.4 -33.1 -33.8 -34.5} {link $net $x}
foreach net {TG slow fast} x {24.0 24.7 25.4} {link $net $x}

# MIM CAPACITORS
# Each bottom plate joins the VSS spine at the outer edge of the kit's strip, since
# Magic keeps other metal3 1.34 um from a plate. Each top plate reaches its own
# track with an m4 tab, at the track's height where the plate spans it, and a feed
# 1.2 um clear of the bottom plates.
set xf 26.2
set xe 42.0 ;# east edge of the strips
set yc [expr {$top - 0.6}]
foreach {name size channel net} {xch 10 1 HOLD xcarm 5 1 arm xctm 12 1 timer xcc 10 2 vz} {
    upvar #0 Y$channel track span$channel ends
    set yc [expr {$yc - $size / 2.0}]
    set xm [expr {$xe - 1.66 - $size / 2.0}]
    mim $name $size $xm $yc
    set reach [expr {$size / 2.0 - 0.35}]
    set ytab [expr {max($yc - $reach, min($yc + $reach, $track($net)))}]
    h m4 $ytab [expr {$xf - 0.2}] [expr {$xm - $size / 2.0 + 1.0}] 0.3
    if {$ytab != $track($net)} {v m4 $xf $ytab $track($net)}
    stack $xf $track($net) 2 4
    rect m3 [expr {$xf - 0.16}] [expr {$track($net) - 0.4}] [expr {$xf + 0.16}] [expr {$track($net) + 0.4}]
    lappend ends($net) $xf
    set yc [expr {$yc - $size / 2.0 - 1.7}]
}

# SUPPLY SPINES
v m3 $xv $tap4 $Y1(VDD)
foreach y [list $tap2 $tap4] {stack $xv $y 1 3}
v m3 $xs $tap4 [expr {$top - 0.4}]
foreach y [list $tap1 $tap2 $tap3 $tap4] {stack $xs $y 1 3}
foreach channel {1 2} {
    upvar #0 Y$channel track span$channel ends
    via 2 $xv $track(VDD)
    lappend ends(VDD) $xv
    via 2 $xs $track(VSS)
    lappend ends(VSS) $xs
}

# TRACKS
tracks 1
tracks 2

# LABELS
label_on TP m3 -4.595 [expr {$top - 0.2}]
label_on TN m3 4.595 [expr {$top - 0.2}]
label_on VDD m3 $xv [expr {$tap2 - 1.0}]
label_on VSS m3 $xs [expr {$tap4 + 1.0}]
foreach net {HOLD TARGET REPL REFTOP REFGATE EN TG PBIAS} {
    label_on $net m2 [lindex [lsort -real $span1($net)] 0] $Y1($net)
}
label_on ENB m2 [lindex $span2(ENB) 0] $Y2(ENB)

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/cavlo_level.gds
quit -noprompt
