# =============================================================================
# sc_int.tcl  Magic layout of the integrator capacitors and switches
# =============================================================================

drc off
units internal
cellname rename (UNNAMED) sc_int
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# --- Helpers -----------------------------------------------------------------

source layout/geometry.tcl

# Replaces the shared centre: it turns instead of mirroring, and returns the new
# bounding box, centred on (x, y)
proc centre {name x y {turn 0}} {
    select cell $name
    if {$turn} { clockwise 90 }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200) - ($y1 + $y2) / 2}]
    if {$dx != 0} { move e ${dx}i }
    if {$dy != 0} { move n ${dy}i }
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# --- Channels and spines -----------------------------------------------------
# Every terminal reaches its net's metal3 track in one channel, on a metal2 stub
# from a device or a metal4 stub from a capacitor. Metal4 spines join a net's
# tracks in different channels. The p and n nets of a pair share one track
# height, the p net left of the centre line and the n net right of it.

set pitch 0.8
array set channel {filter 14.5  nmos 24.5  pmos 47.0  logic 69.0  caps 77.0}
array set extent {}

# Nets that carry the signal charge (samp, refs) are kept off the tracks and
# spines next to the summing nodes (sump, ota_inn), with vcm between them, so
# that wiring couples Cin and Cref to the summing nodes alike.
array set tracks {
    filter {fp/fn vss mp/mn}
    nmos   {vss fp/fn samp_p/samp_n refs_p/refs_n vcm sump/sumn ota_inn/ota_inp ota_outp/ota_outn
            refp refn p1 p1d p2 p2d ref_hi ref_lo rst}
    pmos   {vdd fp/fn samp_p/samp_n refs_p/refs_n vcm sump/sumn ota_inn/ota_inp ota_outp/ota_outn
            refp refn p1b p1db p2b p2db ref_hib ref_lob rstb ref_hi ref_lo}
    logic  {vss vdd p2d bit bitb rst ref_hib ref_lob}
    caps   {samp_p/samp_n refs_p/refs_n ota_outp ota_outn ota_inn ota_inp sump/sumn}
}

# Replaces the shared track, since every track here is assigned above and a pair
# of nets may share one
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

# A capacitor terminal already on metal4 drops straight to its track
proc drop {x y net chan {width 0.6}} {
    set ty [track $chan $net]
    set h [expr {$width / 2.0}]
    rect metal4 [expr {$x - $h}] [expr {min($y, $ty)}] [expr {$x + $h}] [expr {max($y, $ty)}]
    via via3 $x $ty
    reach $chan $net $x
}

proc spine {net x} {
    global extent
    set ys {}
    foreach key [array names extent *,$net] {
        set chan [lindex [split $key ,] 0]
        set y [track $chan $net]
        lappend ys $y
        reach $chan $net $x
        via via3 $x $y
    }
    if {[llength $ys] < 2} { error "spine $net joins fewer than two places" }
    rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# Replaces the shared buses: a short bus is centred on its stubs
proc buses {} {
    global extent
    foreach key [array names extent] {
        lassign [split $key ,] chan net
        lassign $extent($key) lo hi
        if {$hi - $lo < 2.0} {
            set middle [expr {($lo + $hi) / 2.0}]
            set lo [expr {$middle - 1.0}]
            set hi [expr {$middle + 1.0}]
        }
        set y [track $chan $net]
        rect metal3 [expr {$lo - 0.2}] [expr {$y - 0.2}] [expr {$hi + 0.2}] [expr {$y + 0.2}]
    }
}

# --- Switches ----------------------------------------------------------------
# A single-finger switch without a guard ring. Source and drain leave on metal1
# bars to either side, because at L = 0.15 their contacts are too close for two
# stubs, and the gate is reached above the upper poly contact. The bulk is the
# row's ring.
proc transistor {name type w l x y nets chan mirror} {
    lassign $nets d g s
    set params [sky130::sky130_fd_pr__${type}_defaults]
    set params [dict replace $params w $w l $l nf 1 guard 0 botc 0]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    centre $name $x $y

    set sign [expr {$mirror ? -1 : 1}]
    set stripe [expr {$l / 2.0 + 0.145}]
    foreach net [list $s $d] side {-1 1} {
        set inner [expr {$x + $side * $sign * $stripe}]
        set outer [expr {$x + $side * $sign * 1.32}]
        rect metal1 $inner [expr {$y - 0.15}] $outer [expr {$y + 0.15}]
        stub [expr {$x + $side * $sign * 1.15}] $y $net $chan
    }

    lassign [expr {[string match nfet* $type] ? {0.275 0.145} : {0.32 0.155}}] offset pad
    set gy [expr {$y + $w / 2.0 + $offset}]
    rect metal1 [expr {$x - $pad}] [expr {$gy - 0.115}] [expr {$x + $pad}] [expr {$gy + 0.45}]
    stub $x [expr {$gy + 0.3}] $g $chan
}

# Tap ring around a row of switches, contacted in metal1 on its left side.
# kind is psub (substrate, for NMOS) or nsub (in the row's n-well, for PMOS).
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
    rect viali [expr {$x1 - $h}] [expr {$y1 + $h}] [expr {$x1 + $h}] [expr {$y2 - $h}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 + 0.025}] [expr {$x1 + 0.115}] [expr {$y2 - 0.025}]
    if {$kind eq "nsub"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    }
    stub $x1 [expr {($y1 + $y2) / 2.0}] $net $chan
}

# Each column holds one transmission gate, NMOS below and PMOS above. The p half
# runs leftwards from x = -20, the n half is its mirror image.
set row_n  22.0
set row_p  42.0

proc gates {half columns} {
    global row_n row_p
    set sign [expr {$half eq "p" ? -1 : 1}]
    set k 0
    foreach {suffix d s gate_n gate_p w_n} $columns {
        set x [expr {$sign * (20.0 + 3.2 * $k)}]
        set mirror [expr {$half eq "n"}]
        transistor XN$suffix nfet_01v8_lvt $w_n 0.15 $x $row_n [list $d $gate_n $s] nmos $mirror
        transistor XP$suffix pfet_01v8_lvt 4    0.35 $x $row_p [list $d $gate_p $s] pmos $mirror
        incr k
    }
}

# --- Transmission gates ------------------------------------------------------
#          name  drain    source    nmos gate  pmos gate  nmos w

gates p {
           SVP   sump     vcm       p1         p1b        2
           SGP   sump     ota_inn   p2         p2b        2
           RSP   ota_inn  ota_outp  rst        rstb       1
           INP   fp       samp_p    p1d        p1db       2
           IVP   samp_p   vcm       p2d        p2db       2
           RVP   refs_p   vcm       p1d        p1db       2
           HP    refs_p   refp      ref_hi     ref_hib    2
           LP    refs_p   refn      ref_lo     ref_lob    2
}
gates n {
           SVN   sumn     vcm       p1         p1b        2
           SGN   sumn     ota_inp   p2         p2b        2
           RSN   ota_inp  ota_outn  rst        rstb       1
           INN   fn       samp_n    p1d        p1db       2
           IVN   samp_n   vcm       p2d        p2db       2
           RVN   refs_n   vcm       p1d        p1db       2
           HN    refs_n   refn      ref_hi     ref_hib    2
           LN    refs_n   refp      ref_lo     ref_lob    2
}

ring psub -45.5 [expr {$row_n - 2.6}] 45.5 [expr {$row_n + 2.0}] vss nmos
ring nsub -45.5 [expr {$row_p - 3.2}] 45.5 [expr {$row_p + 3.6}] vdd pmos

# --- Reference select and reset logic ----------------------------------------
# The kit's cells abut in one row between two taps. Inputs rise to the logic
# channel above, outputs drop to the PMOS channel below.

set row_logic 64.0

proc logic_cell {name type x pins} {
    global row_logic
    box [grid $x]um [grid $row_logic]um [grid $x]um [grid $row_logic]um
    getcell sky130_fd_sc_hd__$type
    identify $name
    foreach {px py net chan} $pins {
        set cx [expr {$x + $px}]
        set cy [expr {$row_logic + $py}]
        square viali $cx $cy 0.17
        stub $cx $cy $net $chan
    }
}

set x -4.41
logic_cell TAP0    tapvpwrvgnd_1 $x {}
set x [expr {$x + 0.46}]
logic_cell XSELHI  nand2_1 $x {0.2625 1.19 bit logic  1.1075 1.2 p2d logic  0.95 0.57 ref_hib pmos}
set x [expr {$x + 1.38}]
logic_cell XSELLO  nand2_1 $x {0.2625 1.19 bitb logic  1.1075 1.2 p2d logic  0.95 0.57 ref_lob pmos}
set x [expr {$x + 1.38}]
logic_cell XINVHI  inv_1 $x {0.485 1.195 ref_hib logic  0.885 0.57 ref_hi pmos}
set x [expr {$x + 1.38}]
logic_cell XINVLO  inv_1 $x {0.485 1.195 ref_lob logic  0.885 0.57 ref_lo pmos}
set x [expr {$x + 1.38}]
logic_cell XINVRST inv_1 $x {0.485 1.195 rst logic  0.885 0.57 rstb pmos}
set x [expr {$x + 1.38}]
logic_cell TAP1    tapvpwrvgnd_1 $x {}

# Rails run past the row ends to their stubs
rect metal1 -6.0 [expr {$row_logic - 0.24}] 6.0 [expr {$row_logic + 0.24}]
rect metal1 -6.0 [expr {$row_logic + 2.48}] 6.0 [expr {$row_logic + 2.96}]
stub -5.6 [expr {$row_logic + 2.72}] vdd logic
stub 5.6 $row_logic vss logic

# --- Capacitors --------------------------------------------------------------
# The generator's MIM has its top plate on metal4 and its bottom plate brought up
# to a metal4 strip along its right edge, or its left edge when mirrored.

proc mim {name size x y mirror} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set params [dict replace $params w $size l $size]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name
    if {$mirror} { sideways }
    select clear
    return [centre $name $x $y]
}

# Terminals of a unit drop to a channel on the side given (-1 below, 1 above)
proc plates {bounds mirror top bottom chan side} {
    lassign $bounds x1 y1 x2 y2
    set edge [expr {$side < 0 ? $y1 + 1.0 : $y2 - 1.0}]
    set sign [expr {$mirror ? -1 : 1}]
    drop [expr {($x1 + $x2) / 2.0 - $sign * 3.0}] $edge $top $chan
    drop [expr {$mirror ? $x1 + 0.26 : $x2 - 0.26}] $edge $bottom $chan 0.48
}

# Cin and Cref share one centroid in the middle of the row, and Ci's units of
# both halves share it around them. The n half mirrors the p half unit by unit.
# Every other unit is mirrored, so that neighbours face each other strip to
# strip or top plate to top plate. A bottom-plate strip beside a summing node's
# top plate would add about 0.5 fF to one capacitor of the pair alone.
set row_caps 92.0
set k 0
foreach {name top bottom} {
    XCINTP1  ota_inn  ota_outp
    XCINTN1  ota_inp  ota_outn
    XCINTN2  ota_inp  ota_outn
    XCINTP2  ota_inn  ota_outp
    XCINP    sump     samp_p
    XCREFP   sump     refs_p
    XCREFN   sumn     refs_n
    XCINN    sumn     samp_n
    XCINTN3  ota_inp  ota_outn
    XCINTP3  ota_inn  ota_outp
    XCINTP4  ota_inn  ota_outp
    XCINTN4  ota_inp  ota_outn
} {
    set mirror [expr {$k % 2}]
    set bounds [mim $name 15.65 [expr {19.0 * ($k - 5.5)}] $row_caps $mirror]
    plates $bounds $mirror $top $bottom caps -1
    incr k
}

# Filter capacitors, p half on the left
set row_filter 0.0
set k 0
foreach {name top} {
    XCBP0 fp  XCBP1 fp  XCBP2 fp  XCBP3 fp
    XCBN0 fn  XCBN1 fn  XCBN2 fn  XCBN3 fn
} {
    set bounds [mim $name 24.93 [expr {28.5 * ($k - 3.5)}] $row_filter 0]
    plates $bounds 0 $top vss filter 1
    incr k
}

# Filter resistors lie flat beside the switch rows
foreach {name x from to} {XRFP -75.0 mp fp  XRFN 75.0 mn fn} {
    set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    set params [dict replace $params l 41.345 guard 0]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$params
    lassign [centre $name $x 19.5 1] x1 y1 x2 y2
    stub [expr {$x1 + 1.0}] 19.5 $from filter
    stub [expr {$x2 - 1.0}] 19.5 $to filter
}

# --- Spines ------------------------------------------------------------------
# Clear of every capacitor drop, which lies 3.0 um from a unit's centre or on
# its edge.

foreach {net x} {
    ota_inn  -1.5   ota_inp   1.5
    sump     -3.0   sumn      3.0
    ota_outp -4.5   ota_outn  4.5
    vcm      -8.0   vss       8.0
    samp_p   -9.5   samp_n    9.5
    refs_p   -11.0  refs_n    11.0
    fp       -12.5  fn        12.5
    refp     -15.0  refn      15.0
    ref_hi   -16.5  ref_lo    16.5
    ref_hib  -18.0  ref_lob   18.0
    rst      -19.5  p2d       19.5
    vdd      -21.0
} {
    spine $net $x
}

buses

# --- Ports -------------------------------------------------------------------

foreach {net chan} {
    vdd logic  vss logic  mp filter  mn filter  refp nmos  refn nmos  vcm nmos
    p1 nmos  p1b pmos  p1d nmos  p1db pmos  p2 nmos  p2b pmos  p2d nmos  p2db pmos
    bit logic  bitb logic  rst nmos
    ota_inp caps  ota_inn caps  ota_outp caps  ota_outn caps
} {
    lassign $extent($chan,$net) lo hi
    set y [track $chan $net]
    box [grid [expr {$lo - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$lo + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

# --- Output ------------------------------------------------------------------

select top cell
gds write build/layout/sc_int.gds
quit -noprompt
