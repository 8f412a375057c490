# =============================================================================
# comparator.tcl  Magic layout of the StrongARM latch and SR latch
# =============================================================================

drc off
units internal
cellname rename (UNNAMED) comparator
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# --- Helpers -----------------------------------------------------------------

source layout/geometry.tcl

# Narrow contacts, so that stubs fit beside the short devices' stripes
narrow_contacts

# --- Channels ----------------------------------------------------------------
# Every terminal rises on a metal2 stub to its net's metal3 track in the channel
# above its row, except the SR latch outputs, which drop to the channel below
# the logic row. Metal4 spines join a net's tracks in different channels.
#
# The layout is its own mirror image about x = 0 with every p net exchanged for
# its n net, apart from the height of the tracks. Where the two nets of a pair
# lie on different tracks, each stub and spine of the pair runs to the farther
# of the two, and each pair is flanked by quiet tracks (vdd or vss, named
# net:k), so that both nets see the same wiring. A net and its partner on one
# track (p/n) lie left and right of the centre line.
#
# The lower track still couples a little more to vss, so di_n lies below di_p,
# and lat_n below lat_p in the latch channel only. With this order the extracted
# capacitances of each pair agree within 0.02 fF and the extracted offset at tt
# is -0.03 mV, against -0.95 mV with every p net on the lower track.

set pitch 0.8
array set channel {pair 2.6  latch 13.2  load 23.4  logic 34.6}
array set extent {}

array set tracks {
    pair   {clk inp inn tail vss di_n di_p vss:2}
    latch  {vss di_p/di_n vss:2 lat_n lat_p vss:3}
    load   {vdd clk di_p/di_n vdd:2 lat_p lat_n vdd:3 bit bitb}
    logic  {bitb/bit vss lat_p lat_n vdd}
}

array set partner {
    inp  inn    inn  inp    di_p di_n   di_n di_p
    lat_p lat_n  lat_n lat_p  bit bitb   bitb bit
}

proc track {chan net} {
    global channel tracks pitch
    set k 0
    foreach entry $tracks($chan) {
        if {[lsearch -exact [split $entry /] $net] >= 0} {
            return [expr {$channel($chan) + $k * $pitch}]
        }
        incr k
    }
    error "channel $chan has no track for $net"
}

# The far end of a stub or spine: its own track, or its partner's track in the
# same channel when that lies farther from the start
proc reach_to {chan net y} {
    global partner tracks
    set ty [track $chan $net]
    if {[info exists partner($net)]} {
        if {![catch {track $chan $partner($net)} other]} {
            if {abs($other - $y) > abs($ty - $y)} { return $other }
        }
    }
    return $ty
}

proc stub {x y net chan} {
    set ty [track $chan $net]
    set end [reach_to $chan $net $y]
    via via1 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $end)}] [expr {$x + 0.13}] [expr {max($y, $end)}]
    via via2 $x $ty
    reach $chan $net $x
}

# Every channel track of a net (shield tracks net:k included) joined by one
# metal4 spine at x
proc spine {net x} {
    global extent partner
    set ys {}
    foreach key [array names extent] {
        lassign [split $key ,] chan name
        if {[lindex [split $name :] 0] ne $net} { continue }
        set y [track $chan $name]
        lappend ys $y
        reach $chan $name $x
        via via3 $x $y
    }
    if {[llength $ys] < 2} { error "spine $net joins fewer than two places" }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    if {[info exists partner($net)]} {
        foreach key [array names extent *,$partner($net)] {
            set y [track [lindex [split $key ,] 0] $partner($net)]
            set lo [expr {min($lo, $y)}]
            set hi [expr {max($hi, $y)}]
        }
    }
    rect metal4 [expr {$x - 0.2}] [expr {$lo - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
}

# A bus ends 0.2 um past its outer stubs and is at least 1 um long. A pair's two
# buses in one channel take the span of both, mirrored, and every bus must clear
# the others on its track by 0.3 um.
proc buses {} {
    global extent partner
    array set spans {}
    foreach key [lsort [array names extent]] {
        lassign [split $key ,] chan net
        lassign $extent($key) lo hi
        if {[info exists partner($net)] && [info exists extent($chan,$partner($net))]
                && [track $chan $net] != [track $chan $partner($net)]} {
            lassign $extent($chan,$partner($net)) a b
            set hi [expr {max($hi, -$a)}]
            set lo [expr {min($lo, -$b)}]
        }
        set lo [expr {$lo - 0.2}]
        set hi [expr {$hi + 0.2}]
        if {$hi - $lo < 1.0} {
            set middle [expr {($lo + $hi) / 2.0}]
            set lo [expr {$middle - 0.5}]
            set hi [expr {$middle + 0.5}]
        }
        set y [track $chan $net]
        foreach {other a b} [expr {[info exists spans($y)] ? $spans($y) : {}}] {
            if {$lo < $b + 0.3 && $a < $hi + 0.3} { error "buses $net and $other meet at y = $y" }
        }
        lappend spans($y) $net $lo $hi
        rect metal3 $lo [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
    }
}

# --- Devices -----------------------------------------------------------------
# A single-finger L = 0.15 transistor from the kit's generator with its gate
# contact on top, placed with its own origin at (x, y). Source and drain leave
# on metal1 bars at the height of the diffusion's centre to stubs 1.15 um either
# side, the source on the left (right when mirrored). The gate is lifted above
# its contact. The generator's diffusion and gate contact lie below and above
# the origin by amounts that differ for nfet and pfet, as listed.

array set offsets {
    nfet_01v8 {0.155 0.34 0.0}
    pfet_01v8 {0.18 0.36 0.085}
}

proc transistor {name type w x y nets chan {mirror 0}} {
    global offsets
    lassign $nets d g s
    lassign $offsets($type) drop lift well
    set params [sky130::sky130_fd_pr__${type}_defaults]
    set params [dict replace $params w $w l 0.15 nf 1 guard 0 botc 0]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    centre $name $x [expr {$y - $well}]

    set yc [expr {$y - $drop}]
    set sign [expr {$mirror ? -1 : 1}]
    foreach net [list $s $d] side {-1 1} {
        set inner [expr {$x + $side * $sign * 0.22}]
        set outer [expr {$x + $side * $sign * 1.28}]
        rect metal1 $inner [expr {$yc - 0.13}] $outer [expr {$yc + 0.13}]
        stub [expr {$x + $side * $sign * 1.15}] $yc $net $chan
    }

    set gy [expr {$y + $w / 2.0 + $lift}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + $w / 2.0}] [expr {$x + 0.145}] [expr {$gy + 0.16}]
    stub $x $gy $g $chan
}

proc dummy {name x y chan} { transistor $name nfet_01v8 0.5 $x $y {vss vss vss} $chan }

# Tap ring around a row, contacted in metal1 on both sides. kind is psub
# (substrate, for NMOS) or nsub (in the row's n-well, for PMOS).
proc ring {kind x1 y1 x2 y2 net chan} {
    set h 0.085
    set c 0.395
    foreach y [list $y1 $y2] {
        rect ${kind}diff [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
        rect ${kind}diffcont [expr {$x1 + $c}] [expr {$y - $h}] [expr {$x2 - $c}] [expr {$y + $h}]
    }
    foreach x [list $x1 $x2] {
        rect ${kind}diff [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        rect ${kind}diffcont [expr {$x - $h}] [expr {$y1 + $c}] [expr {$x + $h}] [expr {$y2 - $c}]
    }
    foreach {x sx} [list $x1 1 $x2 -1] {
        foreach {y sy} [list $y1 1 $y2 -1] {
            rect locali [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
            rect locali $x [expr {$y - $h}] [expr {$x + $sx * $c}] [expr {$y + $h}]
            rect locali [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y + $sy * $c}]
        }
    }
    foreach x [list $x1 $x2] {
        rect viali [expr {$x - $h}] [expr {$y1 + $h}] [expr {$x + $h}] [expr {$y2 - $h}]
        rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.025}] [expr {$x + 0.115}] [expr {$y2 - 0.025}]
        stub $x [expr {($y1 + $y2) / 2.0}] $net $chan
    }
    if {$kind eq "nsub"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    }
}

# --- Input pair and tail -----------------------------------------------------
# ABBA about the tail's two units. The A units face their drains to the centre
# and the B units away from it, so that each drain stub has the other drain net
# 0.9 um to one side and its own gate 1.15 um to the other.

set row_pair 0.0

dummy      DUM0 -11.2 $row_pair pair
transistor XM1A nfet_01v8 0.5 -8.0 $row_pair {di_p inp tail} pair
transistor XM2A nfet_01v8 0.5 -4.8 $row_pair {di_n inn tail} pair 1
transistor XMTA nfet_01v8 1   -1.6 $row_pair {tail clk vss} pair
transistor XMTB nfet_01v8 1    1.6 $row_pair {tail clk vss} pair 1
transistor XM2B nfet_01v8 0.5  4.8 $row_pair {di_n inn tail} pair
transistor XM1B nfet_01v8 0.5  8.0 $row_pair {di_p inp tail} pair 1
dummy      DUM1  11.2 $row_pair pair

ring psub -13.2 [expr {$row_pair - 1.6}] 13.2 [expr {$row_pair + 1.7}] vss pair

# --- Latch NMOS --------------------------------------------------------------

set row_latch 11.0

dummy      DUM2 -4.8 $row_latch latch
transistor XM3  nfet_01v8 0.5 -1.6 $row_latch {lat_p lat_n di_p} latch
transistor XM4  nfet_01v8 0.5  1.6 $row_latch {lat_n lat_p di_n} latch 1
dummy      DUM3  4.8 $row_latch latch

ring psub -6.9 [expr {$row_latch - 1.5}] 6.9 [expr {$row_latch + 1.3}] vss latch

# --- Latch PMOS and precharge ------------------------------------------------

set row_load 20.4

transistor XM9  pfet_01v8 0.5 -8.0 $row_load {di_p  clk   vdd} load
transistor XM7  pfet_01v8 0.5 -4.8 $row_load {lat_p clk   vdd} load
transistor XM5  pfet_01v8 1   -1.6 $row_load {lat_p lat_n vdd} load
transistor XM6  pfet_01v8 1    1.6 $row_load {lat_n lat_p vdd} load 1
transistor XM8  pfet_01v8 0.5  4.8 $row_load {lat_n clk   vdd} load 1
transistor XM10 pfet_01v8 0.5  8.0 $row_load {di_n  clk   vdd} load 1

ring nsub -10.3 [expr {$row_load - 1.8}] 10.3 [expr {$row_load + 1.8}] vdd load

# --- SR latch ----------------------------------------------------------------
# The kit's NAND cells abut between two taps, the second one mirrored. Inputs
# rise to the logic channel, outputs drop to the load channel. Each pin contact
# sits exactly on one of the cell's own contacts or clear of them all, because
# Magic reads a partly overlapping pair from GDS as two unjoined pieces.

set row_logic 31.0

proc logic_cell {name type x mirror pins} {
    global row_logic
    box [grid $x]um [grid $row_logic]um [grid $x]um [grid $row_logic]um
    getcell sky130_fd_sc_hd__$type
    identify $name
    if {$mirror} { sideways }
    foreach {px py net chan} $pins {
        set cx [expr {$mirror ? $x + 1.38 - $px : $x + $px}]
        set cy [expr {$row_logic + $py}]
        square viali $cx $cy 0.17
        stub $cx $cy $net $chan
    }
}

logic_cell TAP0 tapvpwrvgnd_1 -1.84 0 {}
logic_cell XSR1 nand2_1 -1.38 0 {1.105 1.16 lat_p logic  0.265 1.16 bitb logic  0.95 0.55 bit load}
logic_cell XSR2 nand2_1  0.0  1 {1.105 1.16 lat_n logic  0.265 1.16 bit logic  0.95 0.55 bitb load}
logic_cell TAP1 tapvpwrvgnd_1 1.38 0 {}

# Rails run past the row ends to their stubs
rect metal1 -3.0 [expr {$row_logic - 0.24}] 3.0 [expr {$row_logic + 0.24}]
rect metal1 -3.0 [expr {$row_logic + 2.48}] 3.0 [expr {$row_logic + 2.96}]
stub -2.6 [expr {$row_logic + 2.72}] vdd logic
stub  2.6 $row_logic vss logic

# --- Shields and spines ------------------------------------------------------
# Shield tracks run the width of the pair tracks they flank.

foreach {chan net from to} {
    pair  vss:2 -7.5 7.5
    latch vss:2 -6.0 6.0   latch vss:3 -6.0 6.0
    load  vdd:2 -5.0 5.0   load  vdd:3 -5.0 5.0
} {
    reach $chan $net $from
    reach $chan $net $to
}

foreach {net x} {
    clk    0.0
    lat_p -1.0   lat_n  1.0
    bitb  -2.0   bit    2.0
    di_p  -3.2   di_n   3.2
    vdd   -5.0   vdd    5.0
    vss   -6.0   vss    6.0
} {
    spine $net $x
}

buses

# --- Ports -------------------------------------------------------------------

foreach {net chan} {
    vdd logic  vss pair  inp pair  inn pair  clk pair  bit logic  bitb logic
} {
    lassign $extent($chan,$net) lo hi
    set y [track $chan $net]
    box [grid [expr {$lo - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$lo + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

# --- Output ------------------------------------------------------------------

select top cell
gds write build/layout/comparator.gds
quit -noprompt
