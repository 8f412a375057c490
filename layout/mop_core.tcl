# =============================================================================
# mop_core.tcl  Magic layout of the MOP core
# =============================================================================

drc off
units internal
cellname rename (UNNAMED) mop_core

# --- Helpers -----------------------------------------------------------------

source layout/geometry.tcl

# --- Channels and spines ---------------------------------------------------------
# Each row of devices sends vertical metal2 stubs into one channel of metal3
# tracks. Metal4 spines join a net's tracks in different channels.

set pitch 0.8
array set channel {
    c0 0.0    c1 32.0   c2 37.6   c3 67.5
    c5 85.5   c6 110.5  c7 150.0  c8 173.0
}
array set capacity {c0 6 c1 6 c2 6 c3 6 c5 11 c6 25 c7 13 c8 5}
array set tracks {}
array set extent {}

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

# --- Devices -------------------------------------------------------------------

# A transistor from the kit's generator, w per finger. Stripes alternate source
# and drain from the left (from the right when mirrored), and the gate and
# guard are reached at the side that faces the channel.
proc mos {name type w l nf x y nets dir chan {mirror 0} {guard 1}} {
    lassign $nets d g s b
    set params [sky130::sky130_fd_pr__${type}_defaults]
    set params [dict replace $params w $w l $l nf $nf guard $guard]
    set sign [expr {$mirror ? -1 : 1}]
    if {$guard} {
        dict set params [expr {$mirror ? "viagr" : "viagl"}] 100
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
    set gy [expr {$y + ($dir eq "up" ? 1 : -1) * ($w / 2.0 + $offset)}]
    if {$nf > 1} {
        set end [expr {$nf * $step / 2.0 - 0.29}]
        rect metal1 [expr {$x - $end}] [expr {$gy - 0.115}] [expr {$x + $end}] [expr {$gy + 0.115}]
    }
    stub [expr {$x + $sign * (0.5 - $nf / 2.0) * $step}] $gy $g $chan

    if {$guard} {
        stub [expr {$x - $sign * ($nf * $step / 2.0 + 0.57)}] $y $b $chan
    }
}

# Substrate ring around a matched array, contacted in metal1 on its left side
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
    rect viali [expr {$x1 - $h}] [expr {$y1 + $h}] [expr {$x1 + $h}] [expr {$y2 - $h}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 + 0.025}] [expr {$x1 + 0.115}] [expr {$y2 - 0.025}]
    rect pwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    stub $x1 [expr {($y1 + $y2) / 2.0}] vss $chan
}

# Common-centroid array of two rows, ABBA over BAAB, dummies at both ends.
# A unit named DUM* is a dummy with every terminal on vss.
proc pair {w top bottom ytop ybottom chantop chanbottom nets} {
    set column 0
    foreach unit $top {
        set x [expr {-55 + 22 * $column}]
        mos $unit nfet_01v8 $w 20 1 $x $ytop [unit_nets $unit $nets] up $chantop 0 0
        incr column
    }
    set column 0
    foreach unit $bottom {
        set x [expr {-55 + 22 * $column}]
        mos $unit nfet_01v8 $w 20 1 $x $ybottom [unit_nets $unit $nets] down $chanbottom 0 0
        incr column
    }
}

proc unit_nets {unit nets} {
    if {[string match DUM* $unit]} { return {vss vss vss vss} }
    return [dict get $nets [string index $unit 2]]
}

# --- Main pair -----------------------------------------------------------------

pair 10 {DUMM0 XMP0 XMN0 XMN1 XMP1 DUMM1} {DUMM2 XMN2 XMP2 XMP3 XMN3 DUMM3} \
    24.0 12.0 c1 c0 {P {magp inp tail vss} N {magn inn tail vss}}
ring -66.6 5.5 66.6 30.5 c0

# --- Aux pair ------------------------------------------------------------------

pair 8.75 {DUMA0 XAP0 XAN0 XAN1 XAP1 DUMA1} {DUMA2 XAN2 XAP2 XAP3 XAN3 DUMA3} \
    59.95 49.2 c3 c2 {P {magp auxp auxtail vss} N {magn auxn auxtail vss}}
ring -66.6 43.2 66.6 66.0 c2

# --- Long NMOS row ---------------------------------------------------------------
# name       type        w     l   nf  x       y      drain    gate     source   bulk  side chan mirror

mos XMB6     nfet_01v8   1     12  1   0.0     78.5   {ncas    ncas     vss      vss}  up   c5
mos XMC8     nfet_01v8   5.6   14  1   -19.96  78.5   {cmfbc   cmfb     vss      vss}  up   c5
mos XMC11    nfet_01v8   5.6   14  1   19.96   78.5   {cmrefc  cmref    vss      vss}  up   c5   1
mos XMFP3    nfet_01v8   5.6   14  1   -43.92  78.5   {sinkp   cmfb     vss      vss}  up   c5
mos XMFN3    nfet_01v8   5.6   14  1   43.92   78.5   {sinkn   cmfb     vss      vss}  up   c5   1
mos XAR1     nfet_01v8   8.75  20  1   -67.88  78.5   {cmfb    auxp     auxcopy  vss}  up   c5
mos XAR2     nfet_01v8   8.75  20  1   67.88   78.5   {cmfb    auxn     auxcopy  vss}  up   c5   1
mos XAR0     nfet_01v8   8.75  20  1   -91.84  78.5   {cmfb    auxp     auxcopy  vss}  up   c5
mos XAR3     nfet_01v8   8.75  20  1   91.84   78.5   {cmfb    auxn     auxcopy  vss}  up   c5   1

# --- Short NMOS row --------------------------------------------------------------

mos XMB0     nfet_01v8   10    2   4   0.0     102.0  {ib      ib       vss      vss}  up   c6
mos XMC12    nfet_01v8   11.6  2   1   -9.39   102.0  {cmfb    ib       vss      vss}  up   c6
mos XMB3     nfet_01v8   10    2   1   9.39    102.0  {pcas    ib       vss      vss}  up   c6   1
mos XMB7     nfet_01v8   11.7  2   2   -16.5   102.0  {psource ib       vss      vss}  up   c6
mos XMB1     nfet_01v8   10    2   2   16.5    102.0  {pbias   ib       vss      vss}  up   c6   1
mos XMC7     nfet_01v8   4     1   1   -23.11  102.0  {cmfb    ncas     cmfbc    vss}  up   c6
mos XMC10    nfet_01v8   4     1   1   23.11   102.0  {cmref   ncas     cmrefc   vss}  up   c6   1
mos XMT0     nfet_01v8   10    2   1   -28.57  102.0  {tail    ib       vss      vss}  up   c6
mos XMT3     nfet_01v8   10    2   1   28.57   102.0  {tail    ib       vss      vss}  up   c6   1
mos XMT1     nfet_01v8   10    2   1   -34.52  102.0  {tail    ib       vss      vss}  up   c6
mos XMT2     nfet_01v8   10    2   1   34.52   102.0  {tail    ib       vss      vss}  up   c6   1
mos XAT0     nfet_01v8   8.75  2   1   -40.48  102.0  {auxtail ib       vss      vss}  up   c6
mos XAT3     nfet_01v8   8.75  2   1   40.48   102.0  {auxtail ib       vss      vss}  up   c6   1
mos XAT1     nfet_01v8   8.75  2   1   -46.44  102.0  {auxtail ib       vss      vss}  up   c6
mos XAT2     nfet_01v8   8.75  2   1   46.44   102.0  {auxtail ib       vss      vss}  up   c6   1
mos XAR4     nfet_01v8   8.75  2   1   -52.4   102.0  {auxcopy ib       vss      vss}  up   c6
mos XAR5     nfet_01v8   8.75  2   1   52.4    102.0  {auxcopy ib       vss      vss}  up   c6   1
mos XMC4     nfet_01v8   7.5   2   1   -58.36  102.0  {cmtaila ib       vss      vss}  up   c6
mos XMC5     nfet_01v8   7.5   2   1   58.36   102.0  {cmtailb ib       vss      vss}  up   c6   1
mos XMC0     nfet_01v8   4     2   1   -64.32  102.0  {cmfb    sensep   cmtaila  vss}  up   c6
mos XMC2     nfet_01v8   4     2   1   64.32   102.0  {cmfb    sensen   cmtailb  vss}  up   c6   1
mos XMC1     nfet_01v8   4     2   1   -70.28  102.0  {cmref   vcm      cmtaila  vss}  up   c6
mos XMC3     nfet_01v8   4     2   1   70.28   102.0  {cmref   vcm      cmtailb  vss}  up   c6   1
mos XMFP2    nfet_01v8   4     1   1   -75.74  102.0  {firstp  ncas     sinkp    vss}  up   c6
mos XMFN2    nfet_01v8   4     1   1   75.74   102.0  {firstn  ncas     sinkn    vss}  up   c6   1
mos XMOP0    nfet_01v8   12    1   1   -80.7   102.0  {outp    firstp   vss      vss}  up   c6
mos XMON0    nfet_01v8   12    1   1   80.7    102.0  {outn    firstn   vss      vss}  up   c6   1

# Power-down pulls, one at each end of the row
mos XMPDP    nfet_01v8   0.42  1   1   -85.66  102.0  {firstp  pd       vss      vss}  up   c6
mos XMPDN    nfet_01v8   0.42  1   1   85.66   102.0  {firstn  pd       vss      vss}  up   c6   1

# --- PMOS row --------------------------------------------------------------------

mos XMC13    pfet_01v8_lvt 16  1   2   0.0     140.0  {cmfb    pcas     cmfbtop  vdd}  up   c7
mos XMB2     pfet_01v8   8     4   1   -7.11   140.0  {pbias   pbias    vdd      vdd}  up   c7
mos XMC9     pfet_01v8   8     4   1   7.11    140.0  {cmref   pbias    vdd      vdd}  up   c7   1
mos XMB5     pfet_01v8   4     4   1   -17.07  140.0  {ncas    pbias    vdd      vdd}  up   c7
mos XMB4     pfet_01v8_lvt 1.5 8   1   17.07   140.0  {pcas    pcas     vdd      vdd}  up   c7   1
mos XMFP1    pfet_01v8_lvt 4   1   1   -25.53  140.0  {firstp  pcas     magp     vdd}  up   c7
mos XMFN1    pfet_01v8_lvt 4   1   1   25.53   140.0  {firstn  pcas     magn     vdd}  up   c7   1
mos XMFP0    pfet_01v8_lvt 12.5 12  2   -42.2   140.0  {magp    psource  vdd      vdd}  up   c7
mos XMFN0    pfet_01v8_lvt 12.5 12  2   42.2    140.0  {magn    psource  vdd      vdd}  up   c7   1
mos XMB8     pfet_01v8_lvt 12.5 12  1   -64.3   140.0  {psource psource  vdd      vdd}  up   c7
mos XMC6     pfet_01v8_lvt 12.5 12  2   70.5    140.0  {cmfbtop psource  vdd      vdd}  up   c7   1

# --- Output loads ----------------------------------------------------------------

mos XMOP1    pfet_01v8   8     4   8   -22.0   166.5  {outp    pbias    vdd      vdd}  up   c8
mos XMON1    pfet_01v8   8     4   8   22.0    166.5  {outn    pbias    vdd      vdd}  up   c8   1

# --- Nulling resistors and Miller capacitors ---------------------------------------
# The resistor's lower end goes down to the channel, its upper end climbs to
# metal4 and reaches the upper capacitor's top plate. The two capacitors of a
# side are stacked, top plates and bottom-plate straps joined in metal4.

proc nulling {name side x} {
    set y 204.0
    set half 22.52
    set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    set params [dict replace $params l 43.04 viagl 100]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$params
    centre $name $x $y
    stub $x [expr {$y - $half}] out$side c8
    stub [expr {$x - 1.27}] $y vss c8
    set top [expr {$y + $half}]
    via via1 $x $top
    via via2 $x $top
    via via3 $x $top
    square metal3 $x $top 0.6
    set sign [expr {$x < 0 ? 1 : -1}]
    rect metal4 [expr {min($x, $x + $sign * 10.5)}] [expr {$top - 0.2}] \
        [expr {max($x, $x + $sign * 10.5)}] [expr {$top + 0.2}]
}

proc miller {names x mirror} {
    set ys {195.6 227.78}
    foreach name $names y $ys {
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        set params [dict replace $params w 27.32 l 27.32]
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
        centre $name $x $y $mirror
    }
    set sign [expr {$mirror ? -1 : 1}]
    set strap [expr {$x + $sign * 14.33}]
    rect metal4 [expr {$strap - 0.24}] 209.0 [expr {$strap + 0.24}] 214.4
    set plate [expr {$x - $sign * 12.5}]
    rect metal4 [expr {$plate - 0.5}] 208.8 [expr {$plate + 0.5}] 214.6
}

nulling XRZP p -64.0
nulling XRZN n 64.0
miller {XCCP0 XCCP1} -40.0 0
miller {XCCN0 XCCN1} 40.0 1

# --- Spines ------------------------------------------------------------------------
# Spine x positions are mirrored for the two halves. firstp and firstn climb to
# the bottom-plate strap of the lower Miller capacitor.

foreach {net x} {
    magp   -2.0   magn   2.0
    inp    -4.0   inn    4.0
    auxp   -6.0   auxn   6.0
    sinkp  -8.0   sinkn  8.0
    outp   -12.0  outn   12.0
    cmfbc  -14.0  cmrefc 14.0
    cmfb   -16.0  auxtail 16.0
    cmref  -18.0  auxcopy 18.0
    psource -20.0 ncas   20.0
    pbias  -22.0  pcas   22.0
    vss    -24.0  vdd    24.0
    tail   0.0
} {
    spine $net $x
}
spine firstp -25.67 182.2
spine firstn 25.67 182.2

buses

# --- Ports -------------------------------------------------------------------------

foreach {net chan} {
    vdd c7  vss c6  inp c0  inn c0  magp c1  magn c1  auxp c5  auxn c5
    outp c8  outn c8  vcm c6  ib c6  sensep c6  sensen c6  pd c6
} {
    lassign $extent($chan,$net) lo hi
    set y [track $chan $net]
    box [grid [expr {$lo - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$lo + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

# --- Output ------------------------------------------------------------------------

select top cell
gds write build/layout/mop_core.gds
quit -noprompt
