# =============================================================================
# trim_dac.tcl  Magic layout of the two-stage trim DAC
# =============================================================================

drc off
units internal
cellname rename (UNNAMED) trim_dac

# --- Helpers -----------------------------------------------------------------

source layout/geometry.tcl

# Narrow contacts for the short devices' 0.44 um stripe pitch; the centre and
# stub below replace the shared ones
narrow_contacts

proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200) - ($y1 + $y2) / 2}]
    if {$dx != 0} { move e ${dx}i }
    if {$dy != 0} { move n ${dy}i }
    select clear
}

# --- Channels ------------------------------------------------------------------
# Every row sends vertical metal2 stubs into one channel of horizontal metal3
# tracks, one track a net. Metal4 spines join a net's tracks across channels.

set pitch 0.8
array set channel {
    k0 0.0    k1 33.0   k2 69.6   k3 97.5
    kf 116.0  kt 166.0  kp 180.0  kn 205.0
}
array set capacity {k0 30 k1 24 k2 24 k3 18 kf 46 kt 10 kp 26 kn 34}
array set tracks {}
array set extent {}

proc stub {x y net chan} {
    set ty [track $chan $net]
    via via1 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via via2 $x $ty
    reach $chan $net $x
}

# A net in two or more channels gets one metal4 spine, at the free slot
# nearest the middle of its stubs.
proc spines {} {
    global extent
    set used {}
    set nets {}
    foreach key [array names extent] {
        set net [lindex [split $key ,] 1]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    foreach net [lsort $nets] {
        set keys [array names extent *,$net]
        if {[llength $keys] < 2} { continue }
        set xs {}
        foreach key $keys { lappend xs {*}$extent($key) }
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set slot [expr {round(($middle - 0.4) / 0.8)}]
        for {set d 0} {$d < 300} {incr d} {
            set found ""
            foreach s [list [expr {$slot + $d}] [expr {$slot - $d}]] {
                if {$s >= 0 && $s <= 136 && [lsearch -exact $used $s] < 0} { set found $s; break }
            }
            if {$found ne ""} { break }
        }
        if {$found eq ""} { error "no spine slot left for $net" }
        lappend used $found
        set x [expr {0.4 + 0.8 * $found}]
        set ys {}
        foreach key $keys {
            set chan [lindex [split $key ,] 0]
            set y [track $chan $net]
            lappend ys $y
            reach $chan $net $x
            via via3 $x $y
        }
        rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
    }
}

# --- Devices -------------------------------------------------------------------

# A transistor from the kit's generator, w per finger, without a guard ring.
# Stripes alternate source and drain from the left. The gate contacts on the
# channel side are strapped in metal1 to a stub one stripe pitch past the last
# stripe, clear of the stripes' own stubs. The far side gets the same strap, so
# that its contacts meet the metal1 area rule.
proc mos {name type w l nf x y nets side chan} {
    lassign $nets d g s
    set params [sky130::sky130_fd_pr__${type}_defaults]
    set params [dict replace $params w $w l $l nf $nf guard 0]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    centre $name $x $y

    set step [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $step}]
        stub $sx $y [expr {$i % 2 ? $d : $s}] $chan
    }

    set offset [expr {[string match nfet* $type] ? 0.275 : 0.32}]
    set sign [expr {$side eq "up" ? 1 : -1}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $step}]
    set gx [expr {$x + $nf / 2.0 * $step + 0.64}]
    foreach gy [list [expr {$y + $sign * ($w / 2.0 + $offset)}] [expr {$y - $sign * ($w / 2.0 + $offset)}]] {
        rect metal1 [expr {$first - 0.155}] [expr {$gy - 0.115}] [expr {$gx + 0.13}] [expr {$gy + 0.115}]
    }
    stub $gx [expr {$y + $sign * ($w / 2.0 + $offset)}] $g $chan
}

# Horizontal pitch of a transistor in a row, its gate stub included
proc span {l nf} { return [expr {$nf * ($l + 0.29) + 1.28}] }

# One res_high_po_0p35 strip with its lower end at y0. Returns the centres of
# its lower and upper heads.
proc strip {name l x y0} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    set params [dict replace $params l $l guard 0]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
    set height [expr {$l + 4.16}]
    centre $name $x [expr {$y0 + $height / 2.0}]
    return [list [expr {$y0 + 1.08}] [expr {$y0 + $height - 1.08}]]
}

# Metal1 strap along one end of a run of strips
proc strap {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.125}] [expr {$y - 0.15}] [expr {$x2 + 0.125}] [expr {$y + 0.15}]
}

# Well and substrate taps, contacted up to metal1
proc tap {kind x y net chan} {
    rect ${kind}diff [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    square ${kind}diffcont $x $y 0.17
    square locali $x $y 0.4
    square viali $x $y 0.17
    square metal1 $x $y 0.34
    stub $x $y $net $chan
}

# --- Coarse string ---------------------------------------------------------------
# 98 strips at the generator's own array pitch: a dummy, the lower end string,
# 16 segments of three, the upper end string and a dummy. Coarse nodes alternate
# between the lower heads (even) and the upper heads (odd).

set cpitch 0.83
set cl 2.2
set cy 25.0
proc cx {j} { global cpitch; return [expr {0.4 + $j * $cpitch}] }

for {set j 0} {$j < 98} {incr j} {
    lassign [strip XRC$j $cl [cx $j] $cy] clow chigh
}

foreach j {0 97} {
    via via1 [cx $j] $chigh
    stub [cx $j] $clow vss k0
    rect metal2 [expr {[cx $j] - 0.16}] $clow [expr {[cx $j] + 0.16}] $chigh
}

# End strings, joined alternately at the upper and lower heads
foreach {first} {1 73} {
    for {set k 1} {$k < 24} {incr k} {
        set j [expr {$first + $k - 1}]
        strap [cx $j] [cx [expr {$j + 1}]] [expr {$k % 2 ? $chigh : $clow}]
    }
}
stub [cx 1] $clow refn k0
stub [cx 96] $clow refp k0

# Node straps over the segments and the end strings' inner strips
for {set s 0} {$s <= 16} {incr s} {
    set left [expr {$s == 0 ? 24 : 22 + 3 * $s}]
    set right [expr {$s == 16 ? 73 : 27 + 3 * $s}]
    set y [expr {$s % 2 ? $chigh : $clow}]
    strap [cx $left] [cx $right] $y
    stub [cx [expr {$s == 16 ? 73 : 25 + 3 * $s}]] $y coarse$s k0
}

# --- Span switches ---------------------------------------------------------------
# Two rows of 16 in the coarse8 well, one switch of each row a segment

set lw 6
set ll 0.35
set lnf 6
set lpitch [span $ll $lnf]
for {set s 0} {$s < 16} {incr s} {
    set q [expr {$s >> 2}]
    set r [expr {$s & 3}]
    set x [expr {3.0 + $s * $lpitch}]
    mos XMLOW$s pfet_01v8_lvt $lw $ll $lnf $x 56.0 \
        [list low_group$q segment_n$r coarse$s] down k1
    mos XMHIGH$s pfet_01v8_lvt $lw $ll $lnf $x 64.5 \
        [list high_group$q segment_n$r coarse[expr {$s + 1}]] up k2
}
tap nsub 86.0 56.0 coarse8 k1
tap nsub 86.0 64.5 coarse8 k2
taprow nsub 2.0 80.0 60.25 86.0 56.0

# --- Group switches and mid-scale path ---------------------------------------------

set gnf 12
set gpitch [span $ll $gnf]
set x 6.0
for {set q 0} {$q < 4} {incr q} {
    mos XMGLOW$q pfet_01v8_lvt $lw $ll $gnf $x 92.5 [list fine_low group_n$q low_group$q] up k3
    set x [expr {$x + $gpitch}]
}
for {set q 0} {$q < 4} {incr q} {
    mos XMGHIGH$q pfet_01v8_lvt $lw $ll $gnf $x 92.5 [list fine_high group_n$q high_group$q] up k3
    set x [expr {$x + $gpitch}]
}
set x [expr {$x - $gpitch / 2.0 + $lpitch / 2.0}]
mos XMMID0 pfet_01v8_lvt $lw $ll $lnf $x 92.5 {mid_group vss coarse8} up k3
set x [expr {$x + $lpitch / 2.0 + $gpitch / 2.0}]
mos XMMID1 pfet_01v8_lvt $lw $ll $gnf $x 92.5 {mid_low vss mid_group} up k3
set tx [expr {$x + $gpitch / 2.0 + 1.0}]
tap nsub $tx 92.5 coarse8 k3
taprow nsub 2.0 86.0 88.45 $tx 92.5

rect nwell -1.0 51.8 [expr {$x + $gpitch / 2.0 + 2.0}] 97.2

# --- Fine selector and mid-scale chain ---------------------------------------------
# Level k of the tree is switched by b(k): a pair's lower tap on b(k), its upper
# tap on b(k)_n.

set tl 0.35
set tpitch [span $tl 1]
set taps [list fine_low]
for {set k 1} {$k < 16} {incr k} { lappend taps fine$k }
set x 2.0
set level $taps
for {set k 0} {$k < 4} {incr k} {
    set next {}
    set count [expr {[llength $level] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set parent [expr {$k < 3 ? "tree[expr {$k + 1}]_$i" : "dac"}]
        lappend next $parent
        foreach j {0 1} gate [list b$k b${k}_n] {
            set child [lindex $level [expr {2 * $i + $j}]]
            mos XMT${k}_[expr {2 * $i + $j}] pfet_01v8_lvt 0.42 $tl 1 $x 114.0 [list $parent $gate $child] up kf
            set x [expr {$x + $tpitch}]
        }
    }
    set level $next
}
tap nsub [expr {$x + 0.2}] 114.0 fine_low kf
taprow nsub 2.0 [expr {$x - 1.0}] 112.75 [expr {$x + 0.2}] 114.0
rect nwell 0.6 112.0 [expr {$x + 0.9}] 115.4

set x [expr {$x + 4.0}]
set start $x
set chain {mid_low mid1 mid2 mid3 mid}
for {set k 0} {$k < 4} {incr k} {
    mos XMCHAIN$k pfet_01v8_lvt 0.42 $tl 1 $x 114.0 [list [lindex $chain [expr {$k + 1}]] vss [lindex $chain $k]] up kf
    set x [expr {$x + $tpitch}]
}
tap nsub [expr {$x + 0.2}] 114.0 mid_low kf
taprow nsub $start [expr {$x - 1.0}] 112.75 [expr {$x + 0.2}] 114.0
rect nwell [expr {$start - 1.4}] 112.0 [expr {$x + 0.9}] 115.4

# --- Fine string -------------------------------------------------------------------
# Eighteen strips, a dummy at each end. Node fine(k) lies at the lower heads
# for even k and the upper heads for odd k.

set fx 92.0
set fl 135
for {set j 0} {$j < 18} {incr j} {
    lassign [strip XRF$j $fl [expr {$fx + $j * $cpitch}] $cy] flow fhigh
}
foreach j {0 17} {
    set x [expr {$fx + $j * $cpitch}]
    stub $x $flow vss k0
    stub $x $fhigh vss kt
}
for {set n 0} {$n <= 16} {incr n} {
    set net [expr {$n == 0 ? "fine_low" : ($n == 16 ? "fine_high" : "fine$n")}]
    set unit [expr {$n == 16 ? 15 : $n}]
    set x [expr {$fx + ($unit + 1) * $cpitch}]
    if {$n % 2} {
        stub $x $fhigh $net kt
    } else {
        stub $x $flow $net k0
    }
    if {$n > 0 && $n < 16} {
        strap [expr {$x - $cpitch}] $x [expr {$n % 2 ? $fhigh : $flow}]
    }
}

# --- Bit complements and decoders ----------------------------------------------------
# PMOS in a vdd well, NMOS in the substrate row above

set dl 0.15
set dpitch [span $dl 1]
set x 2.0
for {set k 0} {$k < 8} {incr k} {
    mos XMINVP$k pfet_01v8 0.84 $dl 1 $x 178.0 [list b${k}_n b$k vdd] up kp
    mos XMINVN$k nfet_01v8 0.42 $dl 1 $x 203.0 [list b${k}_n b$k vss] up kn
    set x [expr {$x + $dpitch}]
}
foreach {name tag hi lo} {segment_n s 5 4 group_n g 7 6} {
    for {set r 0} {$r < 4} {incr r} {
        set a [expr {$r & 2 ? "b$hi" : "b${hi}_n"}]
        set b [expr {$r & 1 ? "b$lo" : "b${lo}_n"}]
        set stack [string range $name 0 end-2]_stack$r
        mos XM[string toupper $tag]P${r}A pfet_01v8 0.84 $dl 1 $x 178.0 [list $name$r $a vdd] up kp
        mos XM[string toupper $tag]N${r}A nfet_01v8 0.84 $dl 1 $x 203.0 [list $name$r $a $stack] up kn
        set x [expr {$x + $dpitch}]
        mos XM[string toupper $tag]P${r}B pfet_01v8 0.84 $dl 1 $x 178.0 [list $name$r $b vdd] up kp
        mos XM[string toupper $tag]N${r}B nfet_01v8 0.84 $dl 1 $x 203.0 [list $stack $b vss] up kn
        set x [expr {$x + $dpitch}]
    }
}
tap nsub [expr {$x + 0.4}] 178.0 vdd kp
tap psub [expr {$x + 0.4}] 203.0 vss kn
taprow nsub 2.0 [expr {$x - 1.0}] 176.5 [expr {$x + 0.4}] 178.0
taprow psub 2.0 [expr {$x - 1.0}] 201.4 [expr {$x + 0.4}] 203.0
rect nwell 0.6 175.9 [expr {$x + 1.1}] 179.4

# --- Wiring ------------------------------------------------------------------------

spines
buses

# --- Ports -------------------------------------------------------------------------

foreach {net chan} {
    vdd kp  vss kn  refp k0  refn k0  dac kf  mid kf
    b0 kf  b1 kf  b2 kf  b3 kf  b4 kp  b5 kp  b6 kp  b7 kp
} {
    lassign $extent($chan,$net) lo hi
    set y [track $chan $net]
    box [grid [expr {$lo - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$lo + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

# --- Output ------------------------------------------------------------------------

select top cell
gds write build/layout/trim_dac.gds
quit -noprompt
