# =============================================================================
# clkgen.tcl  Magic layout of the two-phase clock generator
# =============================================================================

drc off
units internal
cellname rename (UNNAMED) clkgen
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# --- Helpers -----------------------------------------------------------------

source layout/geometry.tcl

# Narrow contacts, so that the stubs of an inverter's input and output, 0.48 um
# apart, clear each other; the stub below replaces the shared one
narrow_contacts

proc stub {x y net chan} {
    set ty [track $chan $net]
    via via1 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via via2 $x $ty
    reach $chan $net $x
}

# --- Channels ----------------------------------------------------------------
# The kit's cells abut in one row. Every pin rises on a metal2 stub to its net's
# metal3 track in the channel above the row, except pd, which drops to the
# channel below. The nets of the two chains alternate between the first two
# tracks, since an inverter's input and output are too close for one.

set row    0.0
set pitch  0.8
array set channel {above 3.6  below -1.8}
array set extent {}

array set tracks {
    above {clkb/p1b/mid1/p1db/start2/p2/late2  start1/p1/late1/p1d/p2b/mid2/p2db  clk  p2d  vdd/cmp_clk}
    below {vss pd}
}

# Replaces the shared track: nets separated by '/' share one track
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

# Replaces the shared buses: a bus ends 0.2 um past its outer stubs, is at
# least 1 um long, and must clear every other bus on its track by 0.3 um
proc buses {} {
    global extent
    array set spans {}
    foreach key [lsort [array names extent]] {
        lassign [split $key ,] chan net
        lassign $extent($key) lo hi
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

# --- Cells -------------------------------------------------------------------
# Each pin is given as x and y in the cell, its net and its channel. A contact
# lifts the pin's local interconnect to the stub's metal1 pad. It sits exactly
# on one of the cell's own poly contacts, or clear of every contact, because
# Magic reads a partly overlapping pair from GDS as two unjoined pieces.

set x 0.0

proc cell {name type width pins} {
    global x row
    box [grid $x]um [grid $row]um [grid $x]um [grid $row]um
    getcell sky130_fd_sc_hd__$type
    identify $name
    foreach {px py net chan} $pins {
        set cx [expr {$x + $px}]
        set cy [expr {$row + $py}]
        square viali $cx $cy 0.17
        stub $cx $cy $net $chan
    }
    set x [expr {$x + $width}]
}

proc tap {name} { cell $name tapvpwrvgnd_1 0.46 {} }

proc inverter {name in out} {
    cell $name inv_1 1.38 [list 0.485 1.16 $in above  0.965 1.16 $out above]
}

proc delay {name in out} {
    cell $name clkdlybuf4s15_1 3.68 [list 0.395 1.16 $in above  3.48 1.16 $out above]
}

proc nor2 {name a b out} {
    cell $name nor2_1 1.38 [list 1.11 1.16 $a above  0.27 1.16 $b below  0.26 1.83 $out above]
}

proc nor3 {name a b c out} {
    cell $name nor3_1 1.84 [list 1.57 1.16 $a above  0.89 1.16 $b above  0.26 1.16 $c below \
        0.26 1.83 $out above]
}

# --- Row ---------------------------------------------------------------------
# Taps at both ends and in the middle keep every diffusion within 9 um of one.

tap      TAP0
nor2     XINCLK  clk pd clkb
nor3     XNOR1   clkb p2d pd start1
inverter XINP1B  start1 p1b
inverter XINP1   p1b    p1
delay    XDLY1A  p1     mid1
delay    XDLY1B  mid1   late1
inverter XINP1DB late1  p1db
inverter XINP1D  p1db   p1d
inverter XINCMP  p1db   cmp_clk
tap      TAP1
nor3     XNOR2   clk p1d pd start2
inverter XINP2B  start2 p2b
inverter XINP2   p2b    p2
delay    XDLY2A  p2     mid2
delay    XDLY2B  mid2   late2
inverter XINP2DB late2  p2db
inverter XINP2D  p2db   p2d
tap      TAP2

# Rails run past the left end to their stubs
rect metal1 -1.2 [expr {$row - 0.24}] $x [expr {$row + 0.24}]
rect metal1 -1.2 [expr {$row + 2.48}] $x [expr {$row + 2.96}]
stub -0.7 [expr {$row + 2.72}] vdd above
stub -0.7 $row vss below

buses

# --- Ports -------------------------------------------------------------------

foreach {net chan} {
    vdd above  vss below  clk above  pd below  cmp_clk above
    p1 above  p1b above  p1d above  p1db above  p2 above  p2b above  p2d above  p2db above
} {
    lassign $extent($chan,$net) lo hi
    set y [track $chan $net]
    box [grid [expr {$lo - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$lo + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

# --- Output ------------------------------------------------------------------

select top cell
gds write build/layout/clkgen.gds
quit -noprompt
