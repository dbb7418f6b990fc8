# HELPERS
# Coordinates are um. Every device is placed by its centre; the kit's MOS
# generator keeps that centre at the cell origin.

proc u {v} {return "[format %.3f $v]um"}

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc h {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]}
proc v {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2}

proc via {n x y} {
    set s [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $n]
    box [u [expr {$x - $s}]] [u [expr {$y - $s}]] [u [expr {$x + $s}]] [u [expr {$y + $s}]]
    sky130::via${n}_draw
}

# Via1 with its metal extensions along y, for columns on a 0.44 um pitch
proc via1_tall {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc stack {x y from to} {
    for {set n [expr {$from + 1}]} {$n <= $to} {incr n} {via [expr {$n - 1}] $x $y}
}

# The kit names a generated cell by a short hash of its parameters, and two
# different devices can share one name (then the second is drawn over the
# first). A salt parameter, ignored by the drawing, keeps every name unique.
proc place {name device x y args} {
    global drawn
    set salt 0
    while 1 {
        set params [dict merge [sky130::${device}_defaults] $args [list salt $salt]]
        set key [magic::get_gencell_hash $params]
        if {![info exists drawn($key)] || $drawn($key) eq $params} break
        incr salt
    }
    set drawn($key) $params
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args salt $salt
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {round($x * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200) - ($y1 + $y2) / 2}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [u [expr {abs($dx) / 200.0}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [u [expr {abs($dy) / 200.0}]]}
    select clear
}

# MOS with gate and diffusion straps
# Gate vias sit 0.3 um beyond the gate contact rows. With l = 0.15 and nf > 1 the
# kit alternates the gate contacts (odd fingers on top), so an m3 joiner ties the
# two rows. Diffusion columns: even ones are the source strap (low), odd ones the
# drain strap (high); "one" puts every column on a single strap at the centre.
proc mos {name device w l nf x y {mode split}} {
    global M
    place $name $device $x $y w $w l $l nf $nf guard 0
    set alt [expr {$nf > 1 && $l < 0.26}]
    set p [expr {$alt ? 0.48 : $l + 0.29}]
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    set first [expr {$x - ($nf - 1) / 2.0 * $p}]
    set last [expr {$x + ($nf - 1) / 2.0 * $p}]
    set top [expr {$y + $w / 2.0 + 0.275}]
    set bot [expr {$y - $w / 2.0 - 0.275}]

    # GATE
    if {$alt} {
        h m1 $top [expr {$first + $p - $half}] [expr {$last + $half}] 0.23
        h m1 $bot [expr {$first - $half}] [expr {max($last - $p, $first + $p) + $half}] 0.23
        set gx [expr {$first + $p}]
    } else {
        h m1 $top [expr {$first - $half - 0.06}] [expr {$last + $half + 0.06}] 0.23
        h m1 $bot [expr {$first - $half - 0.06}] [expr {$last + $half + 0.06}] 0.23
        set gx $first
    }
    v m1 $gx $top [expr {$top + 0.3}] 0.36
    stack $gx [expr {$top + 0.3}] 1 3
    if {$alt} {
        v m1 $gx $bot [expr {$bot - 0.3}] 0.36
        stack $gx [expr {$bot - 0.3}] 1 3
        v m3 $gx [expr {$bot - 0.3}] [expr {$top + 0.3}]
    }
    set M($name,gx) $gx
    set M($name,gt) [expr {$top + 0.3}]
    set M($name,gb) [expr {$bot - 0.3}]

    # DIFFUSION
    set c0 [expr {$x - $nf / 2.0 * $p}]
    set M($name,x1) [expr {$c0 - 0.13}]
    set M($name,x2) [expr {$c0 + $nf * $p + 0.13}]
    set M($name,xd) [expr {$c0 + ($nf % 2 ? $nf : $nf - 1) * $p}]
    set M($name,c0) $c0
    set M($name,cn) [expr {$c0 + $nf * $p}]
    set M($name,alt) $alt
    set dy [expr {$w / 2.0 - 0.25}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$c0 + $k * $p}]
        switch $mode {
            split {via 1 $cx [expr {$k % 2 ? $y + $dy : $y - $dy}]}
            one - small {via1_tall $cx $y}
        }
        set M($name,c$k) $cx
    }
    switch $mode {
        split {
            h m2 [expr {$y - $dy}] $c0 [expr {$c0 + $nf * $p}] 0.36
            if {$nf > 1} {h m2 [expr {$y + $dy}] [expr {$c0 + $p}] [expr {$c0 + ($nf - 1) * $p}] 0.36}
            set M($name,s) [expr {$y - $dy}]
            set M($name,d) [expr {$y + $dy}]
        }
        one {
            h m2 $y $c0 [expr {$c0 + $nf * $p}] 0.36
            set M($name,s) $y
            set M($name,d) $y
        }
        small {
            set M($name,s) $y
            set M($name,d) $y
        }
    }
}

# TAPS
# Tap strips carry their own m1. Magic replaces an mcon under a via1 painted in
# the same cell, so the mcon row breaks around each via1 given in vias.
proc tap {kind x1 x2 y {vias {}}} {
    if {$kind eq "p"} {
        box [u $x1] [u [expr {$y - 0.085}]] [u $x2] [u [expr {$y + 0.085}]]
        sky130::subconn_draw
    } else {
        rect nsc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
        rect nsd [expr {$x1 - 0.125}] [expr {$y - 0.125}] [expr {$x2 + 0.125}] [expr {$y + 0.125}]
    }
    h m1 $y [expr {$x1 + 0.04}] [expr {$x2 - 0.04}] 0.23
    set start [expr {$x1 + 0.1}]
    foreach x [lsort -real $vias] {
        if {$x - 0.35 - $start >= 0.17} {rect mcon $start [expr {$y - 0.085}] [expr {$x - 0.35}] [expr {$y + 0.085}]}
        set start [expr {$x + 0.35}]
        via 1 $x $y
    }
    if {$x2 - 0.1 - $start >= 0.17} {rect mcon $start [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]}
}

# MIM by the centre of its plate, square unless a height is given. The kit puts
# the bottom plate's via3 strip on the east side; west mirrors the cell.
proc mim {name size x y {strip east} {height ""}} {
    if {$height eq ""} {set height $size}
    if {$strip eq "east"} {
        place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] $y w $size l $height
    } else {
        place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - 0.73}] $y w $size l $height
        select cell $name
        sideways
        select clear
    }
}

proc label_on {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# CHANNEL
# Rows of devices above and below a channel of m2 tracks. The caller sets yn and
# yp (the rows' centre lines), Y (each net's track) and span before the first cell.
proc drop {net x y} {
    global Y span
    v m3 $x $y $Y($net)
    via 2 $x $Y($net)
    lappend span($net) $x
}

# Place one device from slot k onwards, wire its source, gate and drain to the
# channel, and return the next free slot
proc cell {k row name device w l nf snet gnet dnet} {
    global M yn yp
    set up [expr {$row eq "p"}]
    set x0 [expr {$up ? 0.7 : 0.0}]
    set y [expr {$up ? $yp : $yn}]
    set mode [expr {$w < 1 ? "small" : "split"}]
    set alt [expr {$nf > 1 && $l < 0.26}]
    set p [expr {$alt ? 0.48 : $l + 0.29}]
    set width [expr {$nf * $p + 0.26}]
    set xs [expr {$x0 + 1.4 * $k}]
    mos $name $device [expr {$w / double($nf)}] $l $nf [expr {$xs + 0.3 + $width / 2}] $y $mode
    set x2 $M($name,x2)

    set kg [expr {$k + ($alt ? 2 : 1)}]
    if {abs($x0 + 1.4 * $kg - $M($name,gx)) < 0.6} {incr kg}
    set xg [expr {$x0 + 1.4 * $kg}]
    set kd [expr {max($kg + 1, int(ceil(($x2 + 0.3 - $x0) / 1.4 - 1e-6)))}]
    set xd [expr {$x0 + 1.4 * $kd}]

    h m2 $M($name,s) $M($name,c0) $xs [expr {$mode eq "small" ? 0.26 : 0.36}]
    via 2 $xs $M($name,s)
    drop $snet $xs $M($name,s)
    set dstart [expr {$mode eq "small" ? $M($name,c1) : $M($name,xd)}]
    h m2 $M($name,d) $dstart $xd [expr {$mode eq "small" ? 0.26 : 0.36}]
    via 2 $xd $M($name,d)
    drop $dnet $xd $M($name,d)
    set yg [expr {$alt && !$up ? $M($name,gb) : $M($name,gt)}]
    h m3 $yg $M($name,gx) $xg 0.38
    via 2 $xg $yg
    drop $gnet $xg $yg
    return [expr {$kd + 1}]
}
