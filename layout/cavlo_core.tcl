drc off
load cavlo_core
select top cell
box 0um 0um 0um 0um

source [file join [file dirname [info script]] draw_lib.tcl]

set T 33.0 ;# tank trunks at -T (TN) and +T (TP)

# PAIR
# ABBA quad: xm1a and xm1b (TP side) at the ends, xm2a and xm2b in the middle
mos dummy_pl sky130_fd_pr__nfet_01v8 5 0.15 2 -22.3 0 one
mos xm1a sky130_fd_pr__nfet_01v8 5 0.15 20 -15.75 0
mos xm2a sky130_fd_pr__nfet_01v8 5 0.15 20 -5.25 0
mos xm2b sky130_fd_pr__nfet_01v8 5 0.15 20 5.25 0
mos xm1b sky130_fd_pr__nfet_01v8 5 0.15 20 15.75 0
mos dummy_pr sky130_fd_pr__nfet_01v8 5 0.15 2 22.3 0 one
tap p -23.0 23.0 -4.0 {-22.06 22.54}
h m1 -4.0 -59.0 59.0 0.4

foreach dummy {dummy_pl dummy_pr} {
    set gx $M($dummy,gx)
    via 2 $gx 0
    v m3 $gx -4.0 $M($dummy,gb)
    via 2 $gx -4.0
}

# tail strap and its feed to the mirror below
h m2 $M(xm1a,s) $M(xm1a,x1) $M(xm1b,x2) 0.36
via 2 0 $M(xm1a,s)

# drains up to the m4 tank buses, gates to the m2 gate buses
set busGP 4.0
set busGN 4.8
set busTP 4.3
set busTN 5.5
foreach {dev gbus dbus} {xm1a GP TP xm2a GN TN xm2b GN TN xm1b GP TP} {
    set x0 [expr {($M($dev,x1) + $M($dev,x2)) / 2}]
    v m3 $M($dev,gx) $M($dev,gt) [set bus$gbus]
    via 2 $M($dev,gx) [set bus$gbus]
    foreach offset {-1.0 2.0} {
        set xr [expr {$x0 + $offset}]
        via 2 $xr $M($dev,d)
        v m3 $xr $M($dev,d) [set bus$dbus]
        via 3 $xr [set bus$dbus]
    }
}
h m2 $busGP -42.2 $M(xm1b,gx)
h m2 $busGN $M(xm2a,gx) 42.2
h m4 $busTP -16.75 [expr {$T - 8.4}] 0.6
h m4 $busTN [expr {-$T + 8.4}] 7.25 0.6

# DIVIDERS AND GATE RESISTORS
# Mirrored about the tank axis: the GP side on the left under the TN trunk
mim xc1p 17.2 [expr {-$T}] 5.4 west
mim xc1n 17.2 $T 5.4 east
mim xc2p 7 -50.0 5.4 west
mim xc2n 7 50.0 5.4 east
via 2 -42.2 $busGP
via 2 42.2 $busGN
h m4 5.4 -43.2 -46.7 1.0
h m4 5.4 43.2 46.7 1.0
foreach side {-1 1} {
    via 2 [expr {$side * 54.1}] 5.4
    v m2 [expr {$side * 54.1}] 5.4 -4.0
    via 1 [expr {$side * 54.1}] -4.0
}

place xrbp sky130_fd_pr__res_high_po_0p35 -49.0 -17.5 l 19
place xrbn sky130_fd_pr__res_high_po_0p35 49.0 -17.5 l 19
via 1 -49.0 -6.6
v m2 -49.0 -6.6 $busGP
h m2 $busGP -49.0 -42.2
via 1 49.0 -6.6
v m2 49.0 -6.6 $busGN
h m2 $busGN 42.2 49.0

# VARACTORS
mos xvn sky130_fd_pr__nfet_01v8 4 0.5 12 [expr {-$T}] 20.0 one
mos xvp sky130_fd_pr__nfet_01v8 4 0.5 12 $T 20.0 one
h m2 20.0 -80.8 80.8 0.36
tap p -39.0 39.0 17.0
h m1 17.0 -59.0 59.0 0.4
foreach dev {xvn xvp} {
    set xc [expr {($M($dev,x1) + $M($dev,x2)) / 2}]
    foreach finger {0 4 7 11} {
        set gx [expr {$M($dev,gx) + $finger * 0.79}]
        v m1 $gx [expr {$M($dev,gt) - 0.3}] $M($dev,gt) 0.46
        stack $gx $M($dev,gt) 1 4
    }
    h m3 $M($dev,gt) $M($dev,gx) [expr {$M($dev,gx) + 11 * 0.79}] 0.38
    h m4 $M($dev,gt) $M($dev,gx) [expr {$M($dev,gx) + 11 * 0.79}] 0.6
    rect m4 [expr {$xc - 0.7}] [expr {$M($dev,gt) - 0.3}] [expr {$xc + 0.7}] [expr {$M($dev,gt) + 1.1}]
    via 4 $xc [expr {$M($dev,gt) + 0.4}]
}

# BANK
# One row per bit: plates under the trunks, switch on the axis, and below it the
# pull-downs beside the axis over a tap strip. Each side has its own off-state bias:
# the sink and the inverter beside the pull-down, and above the gate line the clamp switch and
# the clamp follower, whose row sits clear of the switch's source line to the left plate.
foreach {bit nf size yk} {2 16 11.63 34.1 1 8 8.18 47.72 0 4 5.74 59.61} {
    mim xcb${bit}n $size [expr {-$T}] $yk east
    mim xcb${bit}p $size $T $yk west
    mos xs$bit sky130_fd_pr__nfet_01v8 5.5 0.15 $nf 0 $yk
    set xm [expr {$T - $size / 2 - 0.6}]
    via 2 [expr {-$xm}] $M(xs$bit,s)
    via 2 $xm $M(xs$bit,d)
    h m2 $M(xs$bit,s) [expr {-$xm}] $M(xs$bit,x1) 0.36
    h m2 $M(xs$bit,d) $M(xs$bit,xd) $xm 0.36

    set yh [expr {$yk - 5.35}]
    set yb [expr {$yk - 3.95}]
    set yc [expr {$yh + 4.5}]
    set yr [expr {$yh - 2.3}]
    mos xd${bit}b sky130_fd_pr__nfet_01v8 0.42 0.15 1 -3.0 $yh small
    mos xd${bit}a sky130_fd_pr__nfet_01v8 0.42 0.15 1 3.0 $yh small

    # gate line
    h m2 $yb -10.5 10.5
    foreach dev [list xs$bit xd${bit}b xd${bit}a] {
        set gy [expr {$dev eq "xs$bit" ? $M($dev,gb) : $M($dev,gt)}]
        v m3 $M($dev,gx) $gy $yb 0.38
        via 2 $M($dev,gx) $yb
    }

    foreach side {-1 1} tag {b a} {
        set node [expr {$side < 0 ? $M(xs$bit,s) : $M(xs$bit,d)}]
        mos xl$bit$tag sky130_fd_pr__nfet_01v8 0.42 2 1 [expr {$side * 7.5}] $yh small
        mos xi$bit${tag}n sky130_fd_pr__nfet_01v8 0.42 0.15 1 [expr {$side * 10.0}] $yh small
        mos xi$bit${tag}p sky130_fd_pr__pfet_01v8 0.42 0.15 1 [expr {$side * 13.0}] $yh small
        mos xw$bit$tag sky130_fd_pr__nfet_01v8 1 0.15 1 [expr {$side * 5.95}] $yc small
        mos xk$bit$tag sky130_fd_pr__nfet_01v8 1 0.15 4 [expr {$side * 8.0}] $yc

        # switch node: sink and pull-down drains, riser to the switch strap and the clamp switch
        h m2 $yh [expr {$side * 6.355}] [expr {$side * 3.22}]
        via 2 [expr {$side * 4.8}] $yh
        v m3 [expr {$side * 4.8}] $yh [expr {max($node, $yc + 0.2)}]
        via 2 [expr {$side * 4.8}] $node
        via 2 [expr {$side * 4.8}] $yc
        h m2 $yc [expr {$side * 4.8}] [expr {$side * 5.73}]

        # pull-down source to the tap below
        h m2 $yh [expr {$side * 2.78}] [expr {$side * 2.2}]
        v m2 [expr {$side * 2.2}] $yh [expr {$yh - 1.0}]

        # sink and inverter sources down to the VSS line, inverter gates up to the gate line
        foreach x {8.645 9.78} {v m2 [expr {$side * $x}] $yh [expr {$yh - 1.6}]}
        foreach dev [list xi$bit${tag}n xi$bit${tag}p] {
            v m2 $M($dev,gx) $M($dev,gt) $yb
            rect m3 [expr {$M($dev,gx) - 0.25}] [expr {$M($dev,gt) - 0.25}] [expr {$M($dev,gx) + 0.25}] [expr {$M($dev,gt) + 0.25}]
        }

        # sink gate down to the REFGATE line
        v m3 $M(xl$bit$tag,gx) $M(xl$bit$tag,gt) $yr
        via 2 $M(xl$bit$tag,gx) $yr
        h m2 $yr $M(xl$bit$tag,gx) [expr {$side * 59.25}]
        via 2 [expr {$side * 59.25}] $yr

        # inverter output, and its riser over to the clamp switch gate
        h m2 $yh [expr {$side * 10.22}] [expr {$side * 12.78}]
        set yn [expr {$M(xw$bit$tag,gt) + 0.7}]
        via 2 [expr {$side * 11.5}] $yh
        v m3 [expr {$side * 11.5}] $yh [expr {$yn + 0.15}]
        h m3 $yn [expr {$side * 11.65}] [expr {$M(xw$bit$tag,gx) - $side * 0.15}]
        v m3 $M(xw$bit$tag,gx) $M(xw$bit$tag,gt) [expr {$yn + 0.15}]

        # inverter well, its tap and source out to the VDD spine
        rect nwell [expr {$side * 11.5}] [expr {$yh - 1.35}] [expr {$side * 14.7}] [expr {$yh + 0.6}]
        tap n [expr {min($side * 12.0, $side * 14.3)}] [expr {max($side * 12.0, $side * 14.3)}] [expr {$yh - 1.0}] [expr {$side * 14.0}]
        v m2 [expr {$side * 14.0}] [expr {$yh - 1.0}] $yh
        h m2 $yh [expr {$side * 13.22}] [expr {$side * 60.0}]
        via 2 [expr {$side * 60.0}] $yh

        # clamp: switch to the follower source, follower drain to VDD, gate to the VCLAMP line
        h m2 $M(xk$bit$tag,s) [expr {$side * 6.17}] [expr {$side * 7.04}] 0.36
        h m2 $M(xk$bit$tag,d) [expr {$side * 8.48}] [expr {$side * 14.0}] 0.36
        via 2 [expr {$side * 14.0}] $M(xk$bit$tag,d)
        v m3 [expr {$side * 14.0}] $yh $M(xk$bit$tag,d)
        via 2 [expr {$side * 14.0}] $yh
        h m2 $M(xk$bit$tag,gt) $M(xk$bit$tag,gx) [expr {$side * 60.8}]
        via 2 [expr {$side * 60.8}] $M(xk$bit$tag,gt)
    }
    # the last row drawn is the top one, where the risers end
    set clamp_top $M(xk${bit}a,gt)
    set refgate_top $yr
    tap p -11.2 11.2 [expr {$yh - 1.0}] {-9.78 -8.645 -2.2 0 2.2 8.645 9.78}
    v m2 0 [expr {$yh - 1.0}] [expr {$yh - 1.6}]
    h m2 [expr {$yh - 1.6}] -58.5 58.5
    via 2 -58.5 [expr {$yh - 1.6}]
    via 2 58.5 [expr {$yh - 1.6}]
}

# FIXED CAPACITORS
# Anti-parallel: each top plate sits under its own trunk, and each bottom plate
# crosses to the other trunk on an m5 jumper
set yf 69.4
set cf 6.6 ;# the fixed plates' side, as in the bank's schematic
mim xcfb $cf [expr {-$T}] $yf east
mim xcfa $cf $T $yf west
foreach side {-1 1} {
    set xs [expr {$side * ($T - $cf / 2 - 2.35)}]
    set yj [expr {$yf + 2.0 * $side}]
    rect m4 [expr {$xs + 0.75 * $side}] [expr {$yj - 0.75}] [expr {$xs - 0.75 * $side}] [expr {$yj + 0.75}]
    via 4 $xs $yj
    h m5 $yj [expr {$xs + 0.8 * $side}] [expr {-$side * $T}] 1.6
}

# RF GROUND
# VTUNE's plates stand in a column outside each supply spine, with their strips
# facing the core, and the bits' plates in the column between the tank plates and
# the VSS spine, with their strips facing out. Each top plate is reached from a
# via stack on the far side of its column, 1.2 um clear of every bottom plate.
proc feed {x y} {
    stack $x $y 2 4
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.4}] [expr {$x + 0.16}] [expr {$y + 0.4}]
}

foreach side {-1 1} {
    set inner [expr {$side > 0 ? "east" : "west"}]
    set outer [expr {$side > 0 ? "west" : "east"}]
    set tag [expr {$side > 0 ? "p" : "n"}]

    # bits: plates of 13.8 um, each spanning its own gate line
    foreach {bit y1 y2} {2 15.6 38.0 1 39.6 52.0 0 53.6 74.0} {
        set yc [expr {($y1 + $y2) / 2}]
        set yb [dict get {2 30.15 1 43.77 0 55.66} $bit]
        mim xcd$bit$tag 13.8 [expr {$side * 48.9}] $yc $inner [expr {$y2 - $y1}]
        rect m3 [expr {$side * 57.2}] [expr {$yc - 1.0}] [expr {$side * 58.65}] [expr {$yc + 1.0}]
        h m2 $yb [expr {$side * 10.5}] [expr {$side * 40.4}]
        feed [expr {$side * 40.4}] $yb
        rect m4 [expr {$side * 40.24}] [expr {$yb - 0.3}] [expr {$side * 42.6}] [expr {$yb + 0.3}]
    }

    # VTUNE: three plates of 16 x 30 um
    foreach yc {-30.5 1.1 32.7} n {1 2 3} {
        mim xct$n$tag 16 [expr {$side * 71.2}] $yc $outer 30
        h m4 $yc [expr {$side * 58.35}] [expr {$side * 62.5}] 1.0
        via 3 [expr {$side * 58.5}] $yc
        rect m4 [expr {$side * 78.4}] [expr {$yc - 2.0}] [expr {$side * 81.1}] [expr {$yc + 2.0}]
    }
    feed [expr {$side * 80.8}] 20.0
    v m4 [expr {$side * 80.8}] -32.5 34.7 0.6
}

# TRUNKS
# Magic keeps via4 off the MIM contact, so each top plate reaches its trunk
# through an m4 tab beyond the plate's north edge.
set ytop 76.0
foreach side {-1 1} {
    set x [expr {$side * $T}]
    v m5 $x -2.0 $ytop 3.0
    foreach {y size} [list 5.4 17.2 34.1 11.63 47.72 8.18 59.61 5.74 $yf $cf] {
        set edge [expr {$y + $size / 2}]
        rect m4 [expr {$x - 0.75}] [expr {$edge - 0.2}] [expr {$x + 0.75}] [expr {$edge + 1.6}]
        via 4 $x [expr {$edge + 0.95}]
    }
}

# TAIL CASCODE
# Two rows of 100 fingers under the pair; the TAIL straps drop from the pair's
# source strap and tail_mid drops on to the mirror drains
mos xtailc_a sky130_fd_pr__nfet_01v8 2 0.15 100 0 -8.5
mos xtailc_b sky130_fd_pr__nfet_01v8 2 0.15 100 0 -13.0
v m3 $M(xtailc_a,gx) $M(xtailc_b,gt) $M(xtailc_a,gb)
tap p -24.0 24.0 -10.75
h m1 -10.75 -59.0 59.0 0.4
foreach x {-13.0 0.0 13.5} {
    v m3 $x $M(xm1a,s) $M(xtailc_b,d)
    foreach y [list $M(xm1a,s) $M(xtailc_a,d) $M(xtailc_b,d)] {via 2 $x $y}
}

# TAIL MIRROR
# Unit fingers of 5 um x 0.5 um: xtaila, the reference xref in the middle,
# xtailb, and a dummy at each end
set ym -19.5
mos dummy_ml sky130_fd_pr__nfet_01v8 5 0.5 2 -43.58 $ym one
mos xtaila sky130_fd_pr__nfet_01v8 5 0.5 50 -21.78 $ym
mos xref sky130_fd_pr__nfet_01v8 5 0.5 2 0 $ym
mos xtailb sky130_fd_pr__nfet_01v8 5 0.5 50 21.78 $ym
mos dummy_mr sky130_fd_pr__nfet_01v8 5 0.5 2 43.58 $ym one
tap p -45.0 45.0 -23.0 {-43.975 -30.0 -10.0 10.0 30.0 43.185}
h m1 -23.0 -59.0 59.0 0.4
h m2 $M(xtaila,gt) $M(xtaila,gx) $M(xtailb,gx)
foreach dev {xtaila xref xtailb} {v m3 $M($dev,gx) $M($dev,gt) [expr {$M($dev,gt) + 0.5}] 0.38}
h m2 $M(xtaila,s) $M(xtaila,c0) $M(xtailb,cn) 0.36
foreach x {-30.0 -10.0 10.0 30.0} {v m2 $x $M(xtaila,s) -23.0}
foreach dummy {dummy_ml dummy_mr} {
    set gx $M($dummy,gx)
    via 2 $gx $ym
    v m3 $gx -23.0 $M($dummy,gt)
    via 2 $gx -23.0
}
foreach x {-20.0 -8.0 8.0 20.0} {
    v m3 $x $M(xtailc_a,s) $M(xtaila,d)
    foreach y [list $M(xtailc_a,s) $M(xtailc_b,s) $M(xtaila,d)] {via 2 $x $y}
}

# bias feeds from the cascode gates and the reference
h m2 -10.75 -54.6 1.4
via 2 $M(xtailc_a,gx) -10.75

# BIAS CIRCUITS
# One row of devices above a channel of m2 tracks and one row below it.
# Devices above drop to their tracks in m3 on even multiples of 0.7 um, those
# below rise on odd ones, so the two never meet.
set yn -30.0
set yp -50.5
set tracks {VSS VDD EN enb IREF ref_top REFGATE ref_mid NB VGB pbias drive sense ota_tail ota_mir rep rep_src sinkp_mid VCLAMP}
set index 0
foreach net $tracks {
    set Y($net) [expr {-34.2 - 0.7 * $index}]
    set span($net) {}
    incr index
}

set k -33
foreach {name device w l nf snet gnet dnet} {
    xinvn nfet_01v8 1 0.15 1 VSS EN enb
    xoffa nfet_01v8 1 0.15 1 VSS enb ref_top
    xoffr nfet_01v8 1 0.15 1 VSS enb REFGATE
    xoffb nfet_01v8 1 0.15 1 VSS enb NB
    xoffg nfet_01v8 2 0.15 1 VSS enb VGB
    xsenseoff nfet_01v8 0.42 0.15 1 VSS enb sense
    xpassn nfet_01v8 4 0.15 2 ref_top EN IREF
    xrefc nfet_01v8 8 0.15 4 ref_mid ref_top REFGATE
    xsense nfet_01v8 5 0.5 1 VSS REFGATE sense
    xcharge nfet_01v8 2 0.15 1 REFGATE sense VDD
    xsinkpc nfet_01v8 4 0.15 2 sinkp_mid ref_top pbias
    xsinkp nfet_01v8 5 0.5 1 VSS REFGATE sinkp_mid
    xnb nfet_01v8 2 0.5 2 VSS NB NB
    xrep nfet_01v8 5 0.15 1 rep_src rep rep
    xota nfet_01v8 5 0.5 1 VSS REFGATE ota_tail
    xinp nfet_01v8 4 0.15 2 ota_tail rep drive
    xinn nfet_01v8 4 0.15 2 ota_tail VGB ota_mir
    xbleed nfet_01v8 2 0.5 1 VSS REFGATE VGB
} {
    set slots [expr {$nf > 1 && $l < 0.26 ? 4 : 3}]
    if {$k < 2 && $k + $slots > -2} {set k 2}
    set k [cell $k n $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}
set nlast $k

set k -26
set pfirst [expr {0.7 + 1.4 * $k}]
foreach {name device w l nf snet gnet dnet} {
    xinvp pfet_01v8 2 0.15 1 VDD EN enb
    xclamp pfet_01v8 1 0.15 1 VDD EN IREF
    xpassp pfet_01v8 4 0.15 2 ref_top enb IREF
    xoffp pfet_01v8 1 0.15 1 VDD EN pbias
    xoffd pfet_01v8 1 0.15 1 VDD EN drive
    xsenseup pfet_01v8 0.42 4 1 VDD enb sense
    xpref pfet_01v8 8 1 2 VDD pbias pbias
    xptop pfet_01v8 10 1 2 VDD pbias rep
    xpnb pfet_01v8 8 1 2 VDD pbias NB
    xloadd pfet_01v8 2 0.35 1 VDD ota_mir ota_mir
    xload pfet_01v8 2 0.35 1 VDD ota_mir drive
    xpass pfet_01v8 3 0.15 1 VDD drive VGB
    xclampp pfet_01v8 2.5 1 1 VDD pbias VCLAMP
} {
    set k [cell $k p $name sky130_fd_pr__$device $w $l $nf $snet $gnet $dnet]
}
set plast [expr {0.7 + 1.4 * $k}]

# The bank clamp's diode is an nfet, so it stands beyond the p row's well, where the
# n row has no slot left clear of the replica resistor's riser
set k [cell [expr {$k + 1}] p xclampd sky130_fd_pr__nfet_01v8 4 0.15 4 VGB VCLAMP VCLAMP]
tap p [expr {$M(xclampd,c0) - 0.3}] [expr {$M(xclampd,c4) + 0.3}] [expr {$yp - 2.2}]

# taps and well of the two rows
tap p -47.0 47.0 -33.7
h m1 -33.7 -59.0 59.0 0.4
rect nwell [expr {$pfirst - 1.0}] -54.7 $plast [expr {$yp + 2.9}]
tap n $pfirst [expr {$plast - 1.5}] -54.3
h m1 -54.3 -60.5 60.5 0.4

# mirror feeds through reserved slots
via 2 -1.4 $M(xtaila,gt)
drop REFGATE -1.4 $M(xtaila,gt)
via 2 0.0 $M(xref,d)
drop ref_mid 0.0 $M(xref,d)
via 2 1.4 -10.75
drop ref_top 1.4 -10.75

# gate resistor ends
foreach side {-1 1} {
    stack [expr {$side * 49.0}] -28.4 1 3
    drop VGB [expr {$side * 49.0}] -28.4
}

# reference resistor: ref_top on the cascode gate line, REFGATE down to its track
place xrc sky130_fd_pr__res_high_po_0p35 -54.6 -14.0 l 8
via 1 -54.6 -9.0
v m2 -54.6 -9.0 -10.75
via 1 -54.6 -19.0
h m2 -19.0 -54.6 -53.2
via 2 -53.2 -19.0
drop REFGATE -53.2 -19.0

# replica source resistor
place xrsrc sky130_fd_pr__res_high_po_0p35 54.6 -17.5 l 18
stack 54.6 -7.5 1 3
drop rep_src 54.6 -7.5
via 1 54.6 -27.5
h m2 -27.5 54.6 58.5
via 2 58.5 -27.5

# Miller capacitor: bottom plate rises straight from its m3, top plate from a tab
set xc -41.3
set yc -50.5
mim xcc 7 $xc $yc west
rect m4 [expr {$xc - 0.4}] [expr {$yc + 3.3}] [expr {$xc + 0.4}] [expr {$yc + 5.7}]
stack $xc [expr {$yc + 5.5}] 2 4
drop drive $xc [expr {$yc + 5.5}]
drop VGB [expr {$xc - 5.2}] $yc

# BANK BIAS RISERS
# VCLAMP and REFGATE rise beside the supply spines to the bank rows
foreach side {-1 1} {
    lappend span(VCLAMP) [expr {$side * 60.8}]
    via 2 [expr {$side * 60.8}] $Y(VCLAMP)
    v m3 [expr {$side * 60.8}] $Y(VCLAMP) $clamp_top
    lappend span(REFGATE) [expr {$side * 59.25}]
    via 2 [expr {$side * 59.25}] $Y(REFGATE)
    v m3 [expr {$side * 59.25}] $Y(REFGATE) $refgate_top
}

# TRACKS
foreach net $tracks {
    set xs [lsort -real $span($net)]
    h m2 $Y($net) [lindex $xs 0] [lindex $xs end]
}
h m2 $Y(VSS) -58.5 58.5
h m2 $Y(VDD) -60.0 60.0
foreach side {-1 1} {
    via 2 [expr {$side * 58.5}] $Y(VSS)
    via 2 [expr {$side * 60.0}] $Y(VDD)
}

# SUPPLY SPINES
foreach side {-1 1} {
    v m3 [expr {$side * 58.5}] -46.0 74.0
    v m3 [expr {$side * 60.0}] -54.4 64.3
    foreach y {-23.0 -10.75 -4.0 17.0} {stack [expr {$side * 58.5}] $y 1 3}
    via 1 [expr {$side * 58.5}] -33.7
    v m2 [expr {$side * 58.5}] -33.7 $Y(VSS)
    stack [expr {$side * 60.0}] -54.3 1 3
}

h m2 64.3 -60.0 60.0
foreach side {-1 1} {via 2 [expr {$side * 60.0}] 64.3}

# LABELS
label_on TP m5 $T [expr {$ytop - 1.0}]
label_on TN m5 [expr {-$T}] [expr {$ytop - 1.0}]
label_on GP m2 -25.0 $busGP
label_on GN m2 25.0 $busGN
label_on TAIL m2 0 $M(xm1a,s)
label_on VTUNE m2 0 20.0
label_on SP2 m2 20.0 $M(xs2,d)
label_on VSS m3 -58.5 10.0
label_on VDD m3 60.0 40.0
foreach bit {2 1 0} y {34.1 47.72 59.61} {label_on B$bit m2 0 [expr {$y - 3.95}]}
foreach net {EN IREF NB REFGATE VGB} {label_on $net m2 [lindex [lsort -real $span($net)] 0] $Y($net)}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/cavlo_core.gds
quit -noprompt
