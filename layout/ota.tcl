# =============================================================================
# ota.tcl  Magic layout of the integrator OTA
# =============================================================================

drc off
units internal
cellname rename (UNNAMED) ota

# --- Helpers -----------------------------------------------------------------

source layout/geometry.tcl

# --- Channels and spines -----------------------------------------------------
# Every terminal rises on a metal2 stub to its net's metal3 track in the channel
# above its row. Metal4 spines join a net's tracks in different channels.

set pitch 0.8
array set channel  {pair 4.5  cmfb 17.0  sink 39.5  load 60.0}
array set capacity {pair 6    cmfb 8     sink 6     load 7}
array set extent {}

# Track order is fixed so that each pair of nets sees the same neighbours
array set tracks {
    pair {vss inp x1 tail x2 inn}
    cmfb {sensep x1 vcm cmc ctail vss x2 sensen}
    sink {outp vss tail ctail ib outn}
    load {vdd outp x1 cmc x2 outn vss}
}

proc spine {net x {top ""}} {
    global extent
    set ys {}
    foreach key [array names extent *,$net] {
        set chan [lindex [split $key ,] 0]
        set y [track $chan $net]
        lappend ys $y
        reach $chan $net $x
        via via3 $x $y
    }
    if {$top ne ""} { lappend ys $top }
    if {[llength $ys] < 2} { error "spine $net joins fewer than two places" }
    rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# --- Devices -----------------------------------------------------------------

# A transistor from the kit's generator, w per finger. Source and drain stripes
# alternate from a source at the left end (right end when mirrored). The gate is
# tapped on its upper contact. The guard is joined in metal1 on both sides, so
# no diffusion of a wide device lies far from a tap that reaches its net.
proc mos {name type w l nf x y nets chan {mirror 0} {guard 1}} {
    lassign $nets d g s b
    set params [sky130::sky130_fd_pr__${type}_defaults]
    set params [dict replace $params w $w l $l nf $nf guard $guard]
    set sign [expr {$mirror ? -1 : 1}]
    if {$guard} {
        set params [dict replace $params viagl 100 viagr 100]
    }
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    centre $name $x $y

    set step [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + $sign * ($i - $nf / 2.0) * $step}]
        stub $sx $y [expr {$i % 2 ? $d : $s}] $chan
    }

    set offset [expr {[string match nfet* $type] ? 0.275 : 0.32}]
    set gy [expr {$y + $w / 2.0 + $offset}]
    if {$nf > 1} {
        set end [expr {$nf * $step / 2.0 - 0.29}]
        rect metal1 [expr {$x - $end}] [expr {$gy - 0.115}] [expr {$x + $end}] [expr {$gy + 0.115}]
    }
    stub [expr {$x + $sign * (0.5 - $nf / 2.0) * $step}] $gy $g $chan

    if {$guard} {
        foreach side {-1 1} {
            stub [expr {$x + $side * ($nf * $step / 2.0 + 0.57)}] $y $b $chan
        }
    }
}

# Substrate ring around a matched row, contacted in metal1 all round. The row
# is longer than a tap may lie from a diffusion, so the long sides carry metal1
# too and every unit has a joined tap within 2 um.
proc ring {x1 y1 x2 y2 chan} {
    set h 0.085
    set c 0.395
    foreach {a b e f} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psubdiff [expr {$a - $h}] [expr {$b - $h}] [expr {$e + $h}] [expr {$f + $h}]
        rect psubdiffcont [expr {$a + $c}] [expr {$b - $h}] [expr {$e - $c}] [expr {$f + $h}]
    }
    foreach x [list $x1 $x2] {
        rect psubdiff [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        rect psubdiffcont [expr {$x - $h}] [expr {$y1 + $c}] [expr {$x + $h}] [expr {$y2 - $c}]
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
        rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.115}] [expr {$x + 0.115}] [expr {$y2 + 0.115}]
        stub $x [expr {($y1 + $y2) / 2.0}] vss $chan
    }
    foreach y [list $y1 $y2] {
        rect viali [expr {$x1 + $c}] [expr {$y - $h}] [expr {$x2 - $c}] [expr {$y + $h}]
        rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
    }
    rect pwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
}

# One row of unguarded lvt units at a 4 um pitch, centred on x = 0, inside a
# substrate ring. The right half is mirrored. A unit named DUM* is a dummy with
# every terminal on vss.
proc matched {w y units nets chan} {
    set count [llength $units]
    set column 0
    foreach unit $units {
        set x [expr {4.0 * ($column - ($count - 1) / 2.0)}]
        set mirror [expr {$x > 0}]
        if {[string match DUM* $unit]} {
            set pins {vss vss vss vss}
        } else {
            set pins [dict get $nets [regsub {_[0-9]+$} $unit ""]]
        }
        mos $unit nfet_01v8_lvt $w 2 1 $x $y $pins $chan $mirror 0
        incr column
    }
    set half [expr {2.0 * ($count - 1) + 1.29 + 1.31}]
    set rise [expr {$w / 2.0 + 0.44 + 1.06}]
    ring [expr {-$half}] [expr {$y - $rise}] $half [expr {$y + $rise}] $chan
}

# --- Input pair --------------------------------------------------------------
# ABBAABBA in one row, so both halves share one centroid

matched 3 0.0 {DUM0 XM1_0 XM2_0 XM2_1 XM1_1 XM1_2 XM2_2 XM2_3 XM1_3 DUM1} \
    {XM1 {x1 inp tail vss} XM2 {x2 inn tail vss}} pair

# --- CMFB pairs --------------------------------------------------------------
# The four devices of the two CMFB pairs are placed in mirrored order so that
# they share one centroid.

matched 2 12.5 {DUM2 XM9_0 XM10_0 XM12_0 XM11_0 XM11_1 XM12_1 XM10_1 XM9_1 DUM3} \
    {XM9 {cmc sensep ctail vss} XM10 {x1 vcm ctail vss} XM11 {cmc sensen ctail vss} XM12 {x2 vcm ctail vss}} cmfb

# --- Sinks -------------------------------------------------------------------
# Every sink is drawn as fingers of the diode's own W and L, so that the copy
# ratios do not move with the length-dependent threshold.

# name   type          w    l   nf  x         y     drain  gate  source  bulk  chan  mirror

mos XM7  nfet_01v8     8    2   3   -16.5     31.0  {outp  ib    vss     vss}  sink
mos XMT  nfet_01v8     8    2   2   -7.105    31.0  {tail  ib    vss     vss}  sink
mos XMB  nfet_01v8     8    2   1   0.0       31.0  {ib    ib    vss     vss}  sink
mos XMC  nfet_01v8     8    2   1   5.96      31.0  {ctail ib    vss     vss}  sink  1
mos XM8  nfet_01v8     8    2   3   16.5      31.0  {outn  ib    vss     vss}  sink  1

# --- Loads and output devices ------------------------------------------------
# The loads and the CMFB diode are unit fingers of one width, so that their 5:2
# ratio holds in whichever model bin the width falls.

mos XM5  pfet_01v8_lvt 10   2   8   -24.24    51.5  {outp  x1    vdd     vdd}  load
mos XM3  pfet_01v8_lvt 1    1   5   -8.185    51.5  {x1    cmc   vdd     vdd}  load
mos XM13 pfet_01v8_lvt 1    1   2   0.0       51.5  {cmc   cmc   vdd     vdd}  load
mos XM4  pfet_01v8_lvt 1    1   5   8.185     51.5  {x2    cmc   vdd     vdd}  load  1
mos XM6  pfet_01v8_lvt 10   2   8   24.24     51.5  {outn  x2    vdd     vdd}  load  1

# --- Miller compensation -----------------------------------------------------
# The bottom-plate straps of each stacked pair face the centre line, so the
# output spine climbs straight into them. The capacitor wiring is computed from
# the unit side.

set side   21.88
set width  [expr {$side + 1.86}]
set height [expr {$side + 0.4}]
set base   66.5
set gap    2.5

proc nulling {name net x} {
    set y 74.5
    set half 6.155
    set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    set params [dict replace $params l 10.31 viagl 100]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$params
    centre $name $x $y
    stub $x [expr {$y - $half}] $net load
    stub [expr {$x - 1.27}] $y vss load
    set top [expr {$y + $half}]
    via via1 $x $top
    via via2 $x $top
    via via3 $x $top
    square metal3 $x $top 0.6
    return $top
}

proc miller {names resistor mirror} {
    global side width height base gap
    set sign [expr {$mirror ? 1 : -1}]
    set x [expr {$sign * (2.13 + $width / 2.0)}]
    set y0 [expr {$base + $height / 2.0}]
    set y1 [expr {$y0 + $height + $gap}]
    foreach name $names y [list $y0 $y1] {
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        set params [dict replace $params w $side l $side]
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
        centre $name $x $y $mirror
    }

    set strap [expr {$x - $sign * ($width / 2.0 - 0.26)}]
    rect metal4 [expr {$strap - 0.24}] $y0 [expr {$strap + 0.24}] $y1

    set plate [expr {$x + $sign * ($width / 2.0 - 0.995)}]
    set top [nulling $resistor [expr {$mirror ? "x2" : "x1"}] [expr {$sign * 30.0}]]
    rect metal4 [expr {$plate - 0.4}] $y0 [expr {$plate + 0.4}] [expr {max($y1, $top)}]
    rect metal4 [expr {$sign * 30.0}] [expr {$top - 0.2}] $plate [expr {$top + 0.2}]
    return $strap
}

set strap_p [miller {XCC1A XCC1B} XRZ1 0]
set strap_n [miller {XCC2A XCC2B} XRZ2 1]

# --- Spines ------------------------------------------------------------------

foreach {net x} {
    tail   0.0
    x1    -4.5   x2    4.5
    cmc   -6.5   ctail 6.5
    vss   -8.5
} {
    spine $net $x
}
spine outp $strap_p [expr {$base + $height / 2.0}]
spine outn $strap_n [expr {$base + $height / 2.0}]

buses

# --- Ports -------------------------------------------------------------------

foreach {net chan} {
    vdd load  vss pair  inp pair  inn pair  outp sink  outn sink
    vcm cmfb  ib sink  sensep cmfb  sensen cmfb
} {
    lassign $extent($chan,$net) lo hi
    set y [track $chan $net]
    box [grid [expr {$lo - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$lo + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

# --- Output ------------------------------------------------------------------

select top cell
gds write build/layout/ota.gds
quit -noprompt
