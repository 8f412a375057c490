# =============================================================================
# mop_fb.tcl  Magic layout of the MOP feedback network
# =============================================================================

drc off
units internal
cellname rename (UNNAMED) mop_fb

# --- Helpers -----------------------------------------------------------------

source layout/geometry.tcl

# A via1 field of width 0.26 from y1 to y2, with its metal1 and metal2 pads
proc via1 {x y1 y2} {
    rect metal1 [expr {$x - 0.17}] [expr {$y1 - 0.04}] [expr {$x + 0.17}] [expr {$y2 + 0.04}]
    rect metal2 [expr {$x - 0.17}] [expr {$y1 - 0.04}] [expr {$x + 0.17}] [expr {$y2 + 0.04}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# --- Units from the schematic ------------------------------------------------
# Each unit is drawn at the length that the schematic gives it, so the drawing
# and the netlist cannot drift apart. Every unit must be at the 1.41 um width.

set lengths [dict create]
set netlist [open cells/mop_fb.spice]
foreach line [split [read $netlist] \n] {
    if {[regexp -nocase {^(XR[12][pn][0-9])\s.*\sW=([0-9.]+)\s+L=([0-9.]+)} $line -> name w l]} {
        if {$w != 1.41} { error "$name is $w um wide, not 1.41" }
        dict set lengths $name $l
    }
}
close $netlist
if {[dict size $lengths] != 40} { error "cells/mop_fb.spice holds [dict size $lengths] units, not 40" }

# --- Geometry ----------------------------------------------------------------
# Units stand upright in one row, indexed 0 to 39 from the left, each centred on
# y = 0. The generator puts a metal1 pad on each head, reaching from 2.135 um to
# 0.03 um inside the cell's end.

set pitch   1.71
set ring_x  38.0

proc column {i} {
    global pitch
    return [expr {($i - 19.5) * $pitch}]
}

# --- Units -------------------------------------------------------------------

array set head {}

proc unit {name i length} {
    global head
    set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    set params [dict replace $params l $length guard 0]
    set x [expr {round([column $i] * 200)}]
    box ${x}i 0i ${x}i 0i
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2}]
    set dy [expr {-($y1 + $y2) / 2}]
    if {$dx != 0} { move e ${dx}i }
    if {$dy != 0} { move n ${dy}i }
    select clear
    set head($i) [expr {($y2 - $y1) / 400.0}]
}

# Metal1 from a unit's head pad out to height y, on the top (1) or bottom (-1) side
proc stub {i side y} {
    global head
    set x [column $i]
    rect metal1 [expr {$x - 0.2}] [expr {$side * ($head($i) - 2.135)}] [expr {$x + 0.2}] $y
}

# --- Feedback halves ---------------------------------------------------------
# Within a half the units run R1 R2 R2 R1 R1 R2 R2 R1 ..., so both resistors share
# one centroid. The n half is the p half mirrored about the centre line. R2 is one
# series string: neighbours are joined at the bottom, and pairs two apart at the top.

set r2_units {1 2 5 6 9 10 13 14 17 18}
set r1_units {0 3 4 7 8 11 12 15 16 19}

proc index {half j} { return [expr {$half eq "p" ? $j : 39 - $j}] }

foreach half {p n} {
    foreach j $r2_units k {0 1 2 3 4 5 6 7 8 9} {
        unit XR2$half$k [index $half $j] [dict get $lengths XR2$half$k]
    }
    foreach j $r1_units k {0 1 2 3 4 5 6 7 8 9} {
        unit XR1$half$k [index $half $j] [dict get $lengths XR1$half$k]
    }
}

# Dummies copy the R1 unit
unit XDUM0 -1 [dict get $lengths XR1p0]
unit XDUM1 40 [dict get $lengths XR1p0]

# Tracks and buses clear the longest unit
set tall 0.0
foreach {i half_height} [array get head] { set tall [expr {max($tall, $half_height)}] }
set link_y     [expr {$tall + 0.9}]
set jump_y     [expr {$tall + 1.5}]
set bus_inner  [expr {$tall + 2.7}]
set bus_outer  [expr {$tall + 5.7}]
set port_y     [expr {$tall + 7.4}]
set ring_y     [expr {$tall + 9.6}]

# R2 string
foreach half {p n} {
    foreach {a b} {1 2  5 6  9 10  13 14  17 18} {
        set ia [index $half $a]
        set ib [index $half $b]
        stub $ia -1 [expr {-$link_y - 0.2}]
        stub $ib -1 [expr {-$link_y - 0.2}]
        rect metal1 [column $ia] [expr {-$link_y - 0.2}] [column $ib] [expr {-$link_y + 0.2}]
    }
    foreach {a b} {2 5  6 9  10 13  14 17} {
        set ia [index $half $a]
        set ib [index $half $b]
        foreach i [list $ia $ib] {
            stub $i 1 [expr {$jump_y + 0.17}]
            via1 [column $i] [expr {$jump_y - 0.13}] [expr {$jump_y + 0.13}]
        }
        rect metal2 [column $ia] [expr {$jump_y - 0.3}] [column $ib] [expr {$jump_y + 0.3}]
    }
}

# Summing buses
# The R2 string's last unit and every R1 unit meet on a wide metal2 bus at the top,
# and every R1 unit's lower end on one bus at the bottom. Their width keeps the
# wiring in series with R1 near 1 Ohm, because each Ohm there is 0.05% of gain.
foreach half {p n} {
    set taps {}
    foreach j [concat $r1_units 18] { lappend taps [index $half $j] }
    foreach i $taps {
        stub $i 1 [expr {$bus_outer - 0.2}]
        via1 [column $i] [expr {$bus_inner + 0.2}] [expr {$bus_outer - 0.26}]
    }
    set ends [lsort -real [list [column [index $half 0]] [column [index $half 19]]]]
    rect metal2 [expr {[lindex $ends 0] - 0.5}] $bus_inner [expr {[lindex $ends 1] + 0.5}] $bus_outer
}

foreach half {p n} {
    foreach j $r1_units {
        set i [index $half $j]
        stub $i -1 [expr {-$bus_outer + 0.2}]
        via1 [column $i] [expr {-$bus_outer + 0.26}] [expr {-$bus_inner - 0.2}]
    }
}
rect metal2 [expr {[column 0] - 0.5}] -$bus_outer [expr {[column 39] + 0.5}] -$bus_inner

# Outputs enter at the first R2 unit of each half
foreach half {p n} {
    set i [index $half 1]
    set x [column $i]
    stub $i 1 [expr {$port_y + 0.3}]
    via1 $x [expr {$port_y - 0.13}] [expr {$port_y + 0.13}]
    rect metal2 [expr {$x - 0.5}] [expr {$port_y - 0.5}] [expr {$x + 0.5}] [expr {$port_y + 0.5}]
}

# --- Substrate ring and dummies ----------------------------------------------
# The ring is contacted in metal1 on both sides, and each dummy's two heads are tied
# to the nearer side.

proc ring {x1 y1 x2 y2} {
    set h 0.085
    set c 0.395
    foreach y [list $y1 $y2] {
        rect psubdiff [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
        rect psubdiffcont [expr {$x1 + $c}] [expr {$y - $h}] [expr {$x2 - $c}] [expr {$y + $h}]
    }
    foreach x [list $x1 $x2] {
        rect psubdiff [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        rect psubdiffcont [expr {$x - $h}] [expr {$y1 + $c}] [expr {$x + $h}] [expr {$y2 - $c}]
        rect viali [expr {$x - $h}] [expr {$y1 + $h}] [expr {$x + $h}] [expr {$y2 - $h}]
        rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.025}] [expr {$x + 0.115}] [expr {$y2 - 0.025}]
    }
    foreach {x sx} [list $x1 1 $x2 -1] {
        foreach {y sy} [list $y1 1 $y2 -1] {
            rect locali [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
            rect locali $x [expr {$y - $h}] [expr {$x + $sx * $c}] [expr {$y + $h}]
            rect locali [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y + $sy * $c}]
        }
    }
}

ring -$ring_x -$ring_y $ring_x $ring_y

foreach i {-1 40} sign {-1 1} {
    foreach side {1 -1} {
        rect metal1 [column $i] [expr {$side * ($head($i) - 2.135)}] [expr {$sign * $ring_x}] [expr {$side * ($head($i) - 0.03)}]
    }
}

# --- Ports -------------------------------------------------------------------

proc port_label {net layer x y} {
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c $layer
    port make
}

port_label outp metal2 [column [index p 1]] $port_y
port_label outn metal2 [column [index n 1]] $port_y
port_label inn  metal2 [column [index p 10]] [expr {($bus_inner + $bus_outer) / 2}]
port_label inp  metal2 [column [index n 10]] [expr {($bus_inner + $bus_outer) / 2}]
port_label vcm  metal2 0.0 [expr {-($bus_inner + $bus_outer) / 2}]
port_label vss  metal1 -$ring_x 0.0

# --- Output ------------------------------------------------------------------

select top cell
gds write build/layout/mop_fb.gds
quit -noprompt
