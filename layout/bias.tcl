# =============================================================================
# bias.tcl  Magic layout of the bias
# =============================================================================

drc off
units internal
cellname rename (UNNAMED) bias

# --- Helpers -----------------------------------------------------------------

source layout/geometry.tcl

# --- Channels and spines -----------------------------------------------------
# Every drain, source and matched gate rises to the upper channel. The gates of
# the start-up and power-down devices drop to the lower channel, because their
# short devices leave no room for a third stub between source and drain.

set pitch 0.8
array set channel  {upper 7.5  lower -6.2}
array set capacity {upper 10   lower 4}
array set extent {}

# vss lies on the highest track, so the resistor's stubs cross no other stub
array set tracks {
    upper {gate_n gate_p degen kick pullsrc pdb ib_mop ib_ota vdd vss}
    lower {pd gate_n kick pdb}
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

# --- Devices -----------------------------------------------------------------

# A one-finger transistor from the kit's generator, source on the left (on the
# right when mirrored). The gate is tapped above the device when its channel is
# the upper one, below it otherwise. With tie set, the source is strapped in
# metal1 to the guard instead of rising on a stub of its own.
proc mos {name type w l x y nets gate {mirror 0} {guard 1} {tie 0}} {
    lassign $nets d g s b
    set params [sky130::sky130_fd_pr__${type}_defaults]
    set params [dict replace $params w $w l $l nf 1 guard $guard]
    set sign [expr {$mirror ? -1 : 1}]
    if {$guard} {
        dict set params [expr {$mirror ? "viagr" : "viagl"}] 100
    }
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    centre $name $x $y

    set half [expr {($l + 0.29) / 2.0}]
    set edge [expr {$x - $sign * ($half + 0.57)}]
    stub [expr {$x + $sign * $half}] $y $d upper
    if {$tie} {
        rect metal1 [expr {$x - $sign * $half}] [expr {$y - 0.115}] $edge [expr {$y + 0.115}]
    } else {
        stub [expr {$x - $sign * $half}] $y $s upper
    }

    set offset [expr {[string match nfet* $type] ? 0.275 : 0.32}]
    set rise [expr {$w / 2.0 + $offset}]
    if {$gate eq "upper"} {
        stub $x [expr {$y + $rise}] $g $gate
    } else {
        # The via drops 0.2 um below the contact to clear the source and drain metal1 of a
        # short device, and the unused upper contact is padded to the minimum metal1 area.
        set drop [expr {$y - $rise - 0.2}]
        rect metal1 [expr {$x - 0.115}] $drop [expr {$x + 0.115}] [expr {$y - $rise}]
        stub $x $drop $g $gate
        rect metal1 [expr {$x - 0.2}] [expr {$y + $rise - 0.115}] [expr {$x + 0.2}] [expr {$y + $rise + 0.115}]
    }

    if {$guard} {
        stub $edge $y $b upper
    }
}

# Tap ring around a matched row, contacted in metal1 on its left side. A
# substrate ring sits in pwell, a well ring in the nwell that it ties.
proc ring {x1 y1 x2 y2 net} {
    if {$net eq "vss"} {
        lassign {psubdiff psubdiffcont pwell} tap cont well
    } else {
        lassign {nsubdiff nsubdiffcont nwell} tap cont well
    }
    set h 0.085
    set c 0.395
    foreach {a b e f} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $tap [expr {$a - $h}] [expr {$b - $h}] [expr {$e + $h}] [expr {$f + $h}]
        rect $cont [expr {$a + $c}] [expr {$b - $h}] [expr {$e - $c}] [expr {$f + $h}]
    }
    foreach x [list $x1 $x2] {
        rect $tap [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        rect $cont [expr {$x - $h}] [expr {$y1 + $c}] [expr {$x + $h}] [expr {$y2 - $c}]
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
    rect $well [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    stub $x1 [expr {($y1 + $y2) / 2.0}] $net upper
}

# One row of unguarded units of equal size centred on xc, inside a tap ring.
# The right half is mirrored. A unit named DUM* is a dummy with every terminal
# on the ring's net.
proc matched {type w l step xc units nets rail} {
    set count [llength $units]
    set column 0
    foreach unit $units {
        set offset [expr {$step * ($column - ($count - 1) / 2.0)}]
        if {[string match DUM* $unit]} {
            set pins [list $rail $rail $rail $rail]
        } else {
            set pins [dict get $nets $unit]
        }
        mos $unit $type $w $l [expr {$xc + $offset}] 0.0 $pins upper [expr {$offset > 0}] 0
        incr column
    }
    set half [expr {$step * ($count - 1) / 2.0 + $l / 2.0 + 0.29 + 1.31}]
    set rise [expr {$w / 2.0 + 0.44 + 1.06}]
    ring [expr {$xc - $half}] [expr {-$rise}] [expr {$xc + $half}] $rise $rail
    return $half
}

# --- Mirror row ----------------------------------------------------------------
# The diode and the mirror unit share the centre and each output's two units
# sit at equal distances from it.

matched pfet_01v8_lvt 8 4 5.5 -43.0 \
    {DUMP0 XMmop1 XMota1 XMpdiode XMpmirror XMota2 XMmop2 DUMP1} {
        XMmop1    {ib_mop gate_p vdd vdd}
        XMota1    {ib_ota gate_p vdd vdd}
        XMpdiode  {gate_p gate_p vdd vdd}
        XMpmirror {gate_n gate_p vdd vdd}
        XMota2    {ib_ota gate_p vdd vdd}
        XMmop2    {ib_mop gate_p vdd vdd}
    } vdd

# --- Start-up and power-down ---------------------------------------------------
# name       type          w     l     x       y    drain    gate    source   bulk   gate channel  mirror guard tie

rect nwell -20.0 -2.2 14.2 2.2
mos XMpull   pfet_01v8     0.5   20    -7.3    0.0  {kick    gate_n  pullsrc  vdd}  lower
mos XMpdpull pfet_01v8     0.5   0.5   5.55    0.0  {pullsrc pd      vdd      vdd}  lower
mos XMpdinvp pfet_01v8     0.84  0.15  8.475   0.0  {pdb     pd      vdd      vdd}  lower  0  1  1
mos XMpdgp   pfet_01v8     0.42  1     11.65   0.0  {gate_p  pdb     vdd      vdd}  lower
mos XMsense  nfet_01v8     1     1     17.6    0.0  {kick    gate_n  vss      vss}  lower
mos XMstart  nfet_01v8     1     1     21.2    0.0  {gate_p  kick    gate_n   vss}  lower
mos XMpdinvn nfet_01v8     0.42  0.15  24.375  0.0  {pdb     pd      vss      vss}  lower  0  1  1
mos XMpdgn   nfet_01v8     0.42  1     27.55   0.0  {gate_n  pd      vss      vss}  lower
mos XMpdkick nfet_01v8     0.42  1     31.15   0.0  {kick    pd      vss      vss}  lower

# --- Reference row -------------------------------------------------------------
# The reference unit sits at the centre of its eight wide units.

matched nfet_01v8 8 1 3.0 51.5 \
    {DUMN0 XMwide1 XMwide2 XMwide3 XMwide4 XMref XMwide5 XMwide6 XMwide7 XMwide8 DUMN1} {
        XMref   {gate_n gate_n vss   vss}
        XMwide1 {gate_p gate_n degen vss}
        XMwide2 {gate_p gate_n degen vss}
        XMwide3 {gate_p gate_n degen vss}
        XMwide4 {gate_p gate_n degen vss}
        XMwide5 {gate_p gate_n degen vss}
        XMwide6 {gate_p gate_n degen vss}
        XMwide7 {gate_p gate_n degen vss}
        XMwide8 {gate_p gate_n degen vss}
    } vss

# --- Degeneration resistor -----------------------------------------------------
# One n+ diffusion strip of the schematic's length lies along the top, turned so
# that its guard's metal1 faces the channel.

set resistor_y 19.0
set params [sky130::sky130_fd_pr__res_generic_nd_defaults]
set params [dict replace $params w 1 l 138 guard 1 viagl 100]
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_generic_nd XRdegen {*}$params
select cell XRdegen
clockwise 270
centre XRdegen 0.0 $resistor_y
# Ends 69.27 um from the centre, guard metal1 1.025 um below it
stub 69.27 $resistor_y degen upper
stub -69.27 $resistor_y vss upper
stub -60.0 [expr {$resistor_y - 1.025}] vss upper

# --- Spines ------------------------------------------------------------------

foreach {net x} {
    gate_n  -1.0
    kick    14.9
    pdb     33.4
} {
    spine $net $x
}

buses

# --- Ports -------------------------------------------------------------------

foreach {net chan} {
    vdd upper  vss upper  ib_mop upper  ib_ota upper  pd lower
} {
    lassign $extent($chan,$net) lo hi
    set y [track $chan $net]
    box [grid [expr {$lo - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$lo + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

# --- Output ------------------------------------------------------------------

select top cell
gds write build/layout/bias.gds
quit -noprompt
