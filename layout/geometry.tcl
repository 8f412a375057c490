# =============================================================================
# geometry.tcl  drawing helpers shared by the layout scripts
# =============================================================================

# --- Shapes and contacts -------------------------------------------------------

proc grid {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Magic's contact area already holds the minimum enclosure, so the metal pads
# are drawn larger to meet the directional enclosure rules as well.
array set cut {
    via1 {metal1 metal2 0.26 0.34}
    via2 {metal2 metal3 0.28 0.40}
    via3 {metal3 metal4 0.32 0.44}
}

proc via {layer x y} {
    global cut
    lassign $cut($layer) lower upper size pad
    square $lower $x $y $pad
    square $upper $x $y $pad
    square $layer $x $y $size
}

# Narrow contacts for rows of short devices and kit cells: the pads stretch along the stub or
# the track for the directional enclosure rules and stay narrow across it, so that stubs fit a
# 0.44 um stripe pitch. A script that calls this replaces the contacts above.
proc narrow_contacts {} {
    array set ::cut {
        via1 {metal1 0.26 0.32 metal2 0.26 0.32 0.26}
        via2 {metal2 0.28 0.37 metal3 0.33 0.33 0.28}
        via3 {metal3 0.38 0.32 metal4 0.33 0.33 0.32}
    }
    proc ::via {layer x y} {
        global cut
        lassign $cut($layer) lower lw lh upper uw uh size
        rect $lower [expr {$x - $lw / 2}] [expr {$y - $lh / 2}] [expr {$x + $lw / 2}] [expr {$y + $lh / 2}]
        rect $upper [expr {$x - $uw / 2}] [expr {$y - $uh / 2}] [expr {$x + $uw / 2}] [expr {$y + $uh / 2}]
        square $layer $x $y $size
    }
}

# Moves the instance just made so that its centre lies at (x, y). The kit's
# cells are drawn symmetric about their own origin.
proc centre {name x y {mirror 0}} {
    select cell $name
    if {$mirror} { sideways }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200) - ($y1 + $y2) / 2}]
    if {$dx != 0} { move e ${dx}i }
    if {$dy != 0} { move n ${dy}i }
    select clear
}

# --- Latch-up taps -------------------------------------------------------------

# A row of substrate or well taps at most 10 um apart from x1 to x2, each contacted up to
# a metal1 strip along the row. The strip runs on to (tx, ty), a tap or pad already joined
# to the row's net, and climbs there in metal1, so no tap of the row is left on its own li.
proc taprow {kind x1 x2 y tx ty} {
    set count [expr {max(1, int(ceil(($x2 - $x1) / 10.0 - 1e-9)))}]
    set step [expr {($x2 - $x1) / double($count)}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x1 + $i * $step}]
        square ${kind}diff $x $y 0.6
        square ${kind}diffcont $x $y 0.17
        square locali $x $y 0.4
        square viali $x $y 0.17
    }
    rect metal1 [expr {min($x1, $tx) - 0.17}] [expr {$y - 0.17}] [expr {max($x2, $tx) + 0.17}] [expr {$y + 0.17}]
    rect metal1 [expr {$tx - 0.17}] [expr {min($y, $ty) - 0.17}] [expr {$tx + 0.17}] [expr {max($y, $ty) + 0.17}]
}

# --- Channels ------------------------------------------------------------------
# A script sets pitch, channel, capacity, tracks and extent before it draws.

proc track {chan net} {
    global channel capacity tracks pitch
    if {![info exists tracks($chan)]} { set tracks($chan) {} }
    set k [lsearch -exact $tracks($chan) $net]
    if {$k < 0} {
        lappend tracks($chan) $net
        set k [expr {[llength $tracks($chan)] - 1}]
        if {$k >= $capacity($chan)} { error "channel $chan is full at $net" }
    }
    return [expr {$channel($chan) + $k * $pitch}]
}

proc reach {chan net x} {
    global extent
    if {[info exists extent($chan,$net)]} {
        lassign $extent($chan,$net) lo hi
        set extent($chan,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set extent($chan,$net) [list $x $x]
    }
}

proc stub {x y net chan} {
    set ty [track $chan $net]
    via via1 $x $y
    rect metal2 [expr {$x - 0.16}] [expr {min($y, $ty)}] [expr {$x + 0.16}] [expr {max($y, $ty)}]
    via via2 $x $ty
    reach $chan $net $x
}

proc buses {} {
    global extent
    foreach key [array names extent] {
        lassign [split $key ,] chan net
        lassign $extent($key) lo hi
        if {$hi - $lo < 2.0} { set hi [expr {$lo + 2.0}] }
        set y [track $chan $net]
        rect metal3 [expr {$lo - 0.2}] [expr {$y - 0.2}] [expr {$hi + 0.2}] [expr {$y + 0.2}]
    }
}
