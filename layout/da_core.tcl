# da_core drawn from the kit's Magic device generators (make layout)

# Device sizes from xschem/*.sch: {w l ng} for MOS (total w, um), {w l} for R and C,
# and {w l ng m} for a MOS drawn as m identical devices
array set size {
    gain.M1    {56 0.13 28 7}
    gain.M2    {168 0.13 28 7}
    gain.C1    {22 22}

    comp.Mc    {10 0.13 10}
    comp.Mt    {35 0.5 14}
    comp.Rd    {1 2.1}
    comp.Rs    {6 0.5}
    comp.Rg    {1 1.3}
    comp.Cc1   {5 5}
    comp.Cc2   {5 5}
    comp.Cs    {3 3}

    pad.G1     {3 3}
    pad.G      {3.6 3.6}

    bias.MN0   {16 2 8}
    bias.MNR   {8 2 4}
    bias.MNT   {8 2 4}
    bias.MPR   {108 0.5 18}
    bias.MPGT  {864 0.5 144}
    bias.MPT   {64 2 16}
    bias.ML    {32 2 8}
    bias.MPTS  {16 0.13 8}
    bias.MS    {8 0.13 4}
    bias.MIP   {1 0.13 1}
    bias.MIN   {0.5 0.13 1}
    bias.MR2   {12 0.13 2}
    bias.MR1   {4 0.13 2}
    bias.MBN   {5 0.5 2}
    bias.MOFF  {2 0.13 1}
    bias.RCAS  {1 7.4}
    bias.RGT   {0.5 3.27}
    bias.RBC   {1 7.4}
    bias.CBC   {20 20}
    bias.CBN   {20 20}

    servo.MR    {1.5 0.13 1}
    servo.MF1   {20 2 4}
    servo.MF3   {2 8 1}
    servo.MF6   {4 2 1}
    servo.MF8   {40 2 20}
    servo.MF9   {2.5 1 1}
    servo.MLG   {20 1 4}
    servo.MF0   {2 2 1}
    servo.MF5   {0.25 2 1}
    servo.GM5   {1 2 1}
    servo.MSD   {16 2 8}
    servo.GM1   {40 5 8}
    servo.DM1   {20 10 4}
    servo.GM3   {16 4 4}
    servo.GM6   {64 2 16}
    servo.RT    {3 26.6}
    servo.RR    {2 0.5}
    servo.RFEED {4 68}
    servo.RVG1  {2 76.5}
    servo.RVG3  {2 77}
    servo.RVD1  {2 191.3}
    servo.RVD2  {2 192}
    servo.GR    {1 150}
    servo.RF    {0.5 14}
    servo.RFZ   {1 4}
    servo.RY    {0.5 34}
    servo.RZ    {0.5 8}
    servo.CF    {70 70}
    servo.CC    {70 70}
    servo.CY    {36 36}
}

# x of the gate lane on TopMetal2 in every column
set lane_g 1.4

# via N joins metal N to N+1 (metal6 and metal7 are TopMetal1 and 2): its
# size, and the pads below and above it
array set via_size {1 0.3 2 0.3 3 0.3 4 0.3 5 0.8 6 2.0}
array set pad_below {1 0.5 2 0.5 3 0.5 4 0.5 5 1.0 6 2.4}
array set pad_above {1 0.5 2 0.5 3 0.5 4 0.5 5 2.4 6 2.4}

# ------------------------------------------------------------------
# Drawing primitives, all in um on the 5 nm grid

proc ongrid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1,$x2)}]]um [ongrid [expr {min($y1,$y2)}]]um \
        [ongrid [expr {max($x1,$x2)}]]um [ongrid [expr {max($y1,$y2)}]]um
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# wire of width w from (x1,y1) to (x2,y2), one of them straight
proc wire {level w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect metal$level [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect metal$level $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

proc stack {x y lo hi} {
    global via_size pad_below pad_above
    for {set level $lo} {$level < $hi} {incr level} {
        square metal$level $x $y $pad_below($level)
        square metal[expr {$level + 1}] $x $y $pad_above($level)
    }
    for {set level $lo} {$level < $hi} {incr level} {
        square via$level $x $y $via_size($level)
    }
}

# a port label needs metal of its own cell under it
proc pin {name level x y} {
    square metal$level $x $y 0.4
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c metal$level
}

# ------------------------------------------------------------------
# Devices from the kit's generators, with their extent and terminal places

proc device {kind args} {
    global extent term
    set parameters [magic::gencell_defaults $kind sg13g2 [dict create {*}$args]]
    set cell ${kind}_[magic::get_gencell_hash $parameters]
    if {[info exists extent($cell)]} {return $cell}
    set here [cellname list self]
    magic::gencell_makecell sg13g2::$kind {*}$args
    load $cell
    foreach name {D S G D0 S1 R1 R2} {
        box values -999um -999um -999um -999um
        findlabel $name
        if {[lindex [box values] 0] != -999} {
            set term($cell,$name) [lrange [box values] 0 1]
        }
    }
    load measure
    box values 0 0 0 0
    getcell $cell child 0 0
    identify $cell
    select cell $cell
    set extent($cell) [box values]
    if {$here ne ""} {load $here}
    return $cell
}

proc mos {kind w l ng args} {
    device $kind w [ongrid [expr {double($w) / $ng}]] l $l nf $ng m 1 \
        conn_gates 1 topc 1 botc 0 viagate 0 guard 0 {*}$args
}

proc place {cell name x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $cell child 0 0
    identify $name
}

# x of every source/drain column of a placed MOS, and the y of its metal2 ends
proc columns {cell x y} {
    global term
    if {[info exists term($cell,D0)]} {
        lassign $term($cell,D0) x0 yc
        set step [expr {[lindex $term($cell,S1) 0] - $x0}]
        set nf [dict get [cellname list property $cell parameters] nf]
    } else {
        lassign $term($cell,D) x0 yc
        set step [expr {[lindex $term($cell,S) 0] - $x0}]
        set nf 1
    }
    set w [dict get [cellname list property $cell parameters] w]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + $x0 + $k * $step}]}
    set half [expr {$w / 2.0 - 0.135}]
    return [list $xs [expr {$y + $yc - $half}] [expr {$y + $yc + $half}]]
}

proc every_other {items first} {
    set out {}
    for {set k $first} {$k < [llength $items]} {incr k 2} {lappend out [lindex $items $k]}
    return $out
}

# metal3 strap across metal2 columns, with via2 on the chosen ones
proc strap {xs y1 y2 {x_from {}} {x_to {}}} {
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$x_from ne {}} {set lo [expr {min($lo, $x_from)}]}
    if {$x_to ne {}} {set hi [expr {max($hi, $x_to)}]}
    rect metal3 $lo $y1 $hi $y2
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
}

proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "ntap" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "ntap" ? "nsc" : "psc"}]
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# ------------------------------------------------------------------
# Rows of devices with routing channels between them. Drains, gates and
# upper resistor ends go up on metal2 to a metal3 track in the channel
# above, sources, lower ends and taps go down. Each net has one metal4
# spine right of the rows that joins its tracks. Tracks and spines are
# laid out in the order given. A local net has one track and no spine,
# and its track ends at its last stub. A chain is a series string of
# resistor units at one pitch, joined end to end on metal1, with a stub at
# its start and at the end of each segment: {chain pitch start {{unit count
# net} ...} - name}.

set track_pitch 0.7
set spine_pitch 0.8

proc block {rows x0 y0 order {gap 1.0} {local {}}} {
    global extent term track_pitch spine_pitch spine
    array unset spine
    array unset ::track_span

    # terminals of every item, relative to its place
    set nrows [llength $rows]
    set right $x0
    for {set r 0} {$r < $nrows} {incr r} {
        set x $x0
        set top 0
        set items {}
        foreach item [lindex $rows $r] {
            lassign $item kind cell
            if {$kind eq "tap"} {
                set box [list 0 -3.0 0.8 0]
                set xo 0
                set yo 0
            } elseif {$kind eq "chain"} {
                set count 0
                set tall 0
                foreach segment [lindex $item 3] {
                    lassign $segment unit n
                    incr count $n
                    set tall [expr {max($tall, [lindex $extent($unit) 3] - [lindex $extent($unit) 1])}]
                }
                set box [list 0 [expr {-$tall}] [expr {$count * $cell}] 0]
                set xo 0
                set yo 0
            } else {
                set box $extent($cell)
                set xo [expr {-[lindex $box 0]}]
                set yo [expr {-[lindex $box 3]}]
            }
            lappend items [list $item [expr {$x + $xo}] $yo]
            set top [expr {max($top, [lindex $box 3] - [lindex $box 1])}]
            set x [expr {$x + [lindex $box 2] - [lindex $box 0] + $gap}]
        }
        set right [expr {max($right, $x)}]
        set placed($r) $items
        set height($r) $top
    }

    # nets of each channel: the row below sends up, the row above sends down
    for {set r 0} {$r < $nrows} {incr r} {
        set up($r) {}
        set down($r) {}
        foreach entry $placed($r) {
            lassign [lindex $entry 0] kind cell a b c
            switch $kind {
                mos {set ups [list $a $b]; set downs [list $c]}
                res {set ups [list $a]; set downs [list $b]}
                tap {set ups {}; set downs [list $b]}
                chain {
                    set ups [list $a]
                    set downs {}
                    set k 0
                    foreach segment $b {
                        lassign $segment unit n net
                        incr k $n
                        if {$k % 2} {lappend downs $net} else {lappend ups $net}
                    }
                }
            }
            foreach n $ups {if {$n ni $up($r)} {lappend up($r) $n}}
            foreach n $downs {if {$n ni $down($r)} {lappend down($r) $n}}
        }
    }
    set y $y0
    for {set c 0} {$c <= $nrows} {incr c} {
        set nets {}
        foreach n $order {
            if {$c > 0 && $n in $up([expr {$c - 1}])} {lappend nets lower $n}
        }
        foreach n $order {
            if {$c < $nrows && $n in $down($c)} {lappend nets upper $n}
        }
        set ty [expr {$y + 0.6}]
        set last lower
        foreach {half n} $nets {
            if {$half ne $last} {set ty [expr {$ty + 0.3}]}
            set last $half
            set track($c,$half,$n) $ty
            set ty [expr {$ty + $track_pitch}]
        }
        set y [expr {$ty + 0.4}]
        if {$c < $nrows} {
            set rowtop($c) [expr {$y + $height($c)}]
            set y $rowtop($c)
        }
    }
    set block_top $y

    # spines
    set sx [expr {$right + 0.5}]
    set spined {}
    foreach n $order {if {$n ni $local} {lappend spined $n}}
    foreach n $spined {
        set spine($n) $sx
        set sx [expr {$sx + $spine_pitch}]
    }
    set spine(right) $sx

    # place the devices and draw their stubs
    for {set r 0} {$r < $nrows} {incr r} {
        set ytop $rowtop($r)
        set c_up [expr {$r + 1}]
        set wells {}
        foreach entry $placed($r) {
            lassign $entry item x yo
            lassign $item kind cell a b c
            set y [expr {$ytop + $yo}]
            switch $kind {
                tap {
                    tap $cell $x [expr {$ytop - 3.0}] [expr {$x + 0.8}] $ytop
                    square via1 [expr {$x + 0.4}] [expr {$ytop - 2.6}] 0.3
                    lappend stubs($r) [list $b [expr {$x + 0.4}] [expr {$ytop - 2.6}] $r upper]
                    lappend wells $x [expr {$x + 0.8}]
                }
                chain {
                    array unset head
                    array unset foot
                    set k 0
                    foreach segment $b {
                        lassign $segment unit n
                        for {set j 0} {$j < $n} {incr j} {
                            set xu [expr {$x + ($k + 0.5) * $cell}]
                            set yu [expr {$ytop - [lindex $extent($unit) 3]}]
                            place $unit [lindex $item 5]_[incr k] $xu $yu
                            lassign $term($unit,R1) rx ry
                            set head($k) [list [expr {$xu + $rx}] [expr {$yu + $ry}]]
                            lassign $term($unit,R2) rx ry
                            set foot($k) [list [expr {$xu + $rx}] [expr {$yu + $ry}]]
                        }
                    }

                    # unit j meets unit j + 1 at the foot for odd j, at the head for even j
                    for {set j 1} {$j < $k} {incr j} {
                        set next [expr {$j + 1}]
                        if {$j % 2} {
                            lassign [concat $foot($j) $foot($next)] x1 y1 x2 y2
                        } else {
                            lassign [concat $head($j) $head($next)] x1 y1 x2 y2
                        }
                        rect metal1 $x1 [expr {min($y1, $y2) - 0.15}] $x2 [expr {max($y1, $y2) + 0.15}]
                    }
                    lassign $head(1) xs ys
                    lappend stubs($r) [list $a $xs $ys $c_up lower]
                    set j 0
                    foreach segment $b {
                        lassign $segment unit n net
                        incr j $n
                        if {$j % 2} {
                            lassign $foot($j) xs ys
                            lappend stubs($r) [list $net $xs $ys $r upper]
                        } else {
                            lassign $head($j) xs ys
                            lappend stubs($r) [list $net $xs $ys $c_up lower]
                        }
                    }
                }
                res {
                    place $cell [lindex $item 5] $x $y
                    lassign $term($cell,R1) rx ry
                    lappend stubs($r) [list $a [expr {$x + $rx}] [expr {$y + $ry}] $c_up lower]
                    lassign $term($cell,R2) rx ry
                    lappend stubs($r) [list $b [expr {$x + $rx}] [expr {$y + $ry}] $r upper]
                }
                mos {
                    place $cell [lindex $item 5] $x $y
                    lassign [columns $cell $x $y] xs ybot ytopc
                    foreach xd [every_other $xs 0] {
                        lappend stubs($r) [list $a $xd [expr {$ytopc - 0.1}] $c_up lower]
                    }
                    foreach xsrc [every_other $xs 1] {
                        lappend stubs($r) [list $c $xsrc [expr {$ybot + 0.1}] $r upper]
                    }
                    set gy [expr {$y + [lindex $term($cell,G) 1]}]
                    set xv [expr {[lindex $xs end] + 0.6}]
                    rect metal1 [expr {$x + [lindex $term($cell,G) 0]}] [expr {$gy - 0.105}] [expr {$xv + 0.25}] [expr {$gy + 0.105}]
                    square metal1 $xv $gy 0.5
                    square via1 $xv $gy 0.3
                    rect metal2 [expr {$xv - 0.15}] [expr {$gy - 0.25}] [expr {$xv + 0.15}] [expr {$gy + 0.25}]
                    lappend stubs($r) [list $b $xv $gy $c_up lower]

                    set parameters [cellname list property $cell parameters]
                    set centre [expr {[info exists term($cell,D0)] ? [lindex $term($cell,D0) 1] : [lindex $term($cell,D) 1]}]
                    set middle [expr {$y + $centre}]

                    # a narrow device's contact pads are under Metal1's minimum area (M1.d)
                    if {[dict get $parameters w] < 0.4} {
                        foreach xc $xs {
                            rect metal1 [expr {$xc - 0.15}] [expr {$middle - 0.3}] [expr {$xc + 0.15}] [expr {$middle + 0.105}]
                        }
                    }

                    # a gate contacted at both ends: the lower strip joins at xv on metal1
                    if {[dict exists $parameters botc] && [dict get $parameters botc] && [dict get $parameters topc]} {
                        set gb [expr {2.0 * $middle - $gy}]
                        rect metal1 [expr {$x + [lindex $term($cell,G) 0]}] [expr {$gb - 0.105}] [expr {$xv + 0.15}] [expr {$gb + 0.105}]
                        rect metal1 [expr {$xv - 0.15}] $gb [expr {$xv + 0.15}] $gy
                    }
                    if {[string match *pmos* $cell]} {
                        lappend wells [expr {$x + [lindex $extent($cell) 0]}] [expr {$xv + 0.3}]
                    }
                }
            }
        }
        if {[lindex [lindex $rows $r] 0 1] eq "ntap"} {
            rect nwell [expr {[tcl::mathfunc::min {*}$wells] - 0.4}] [expr {$ytop - $height($r) - 0.4}] \
                [expr {[tcl::mathfunc::max {*}$wells] + 0.4}] [expr {$ytop + 0.3}]
        }
        foreach stub $stubs($r) {
            lassign $stub n x ys ch half
            set ty $track($ch,$half,$n)
            set ye [expr {$ty > $ys ? $ty + 0.25 : $ty - 0.25}]
            rect metal2 [expr {$x - 0.15}] $ys [expr {$x + 0.15}] $ye
            square via2 $x $ty 0.3
            lappend reach($ch,$half,$n) $x
        }
    }

    # tracks and spines
    foreach key [array names track] {
        lassign [split $key ,] ch half n
        set ty $track($key)
        set xs [expr {[info exists reach($key)] ? $reach($key) : {}}]
        if {$n in $local} {
            set lo [tcl::mathfunc::min {*}$xs]
            set hi [tcl::mathfunc::max {*}$xs]
            wire 3 0.4 [expr {$lo - 0.25}] $ty [expr {$hi + 0.25}] $ty
            set ::track_span($key) [list $lo $hi]
            continue
        }
        lappend xs $spine($n)
        wire 3 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] $ty [expr {$spine($n) + 0.25}] $ty
        square via3 $spine($n) $ty 0.3
        lappend ends($n) $ty
    }
    foreach n $spined {
        set lo [tcl::mathfunc::min {*}$ends($n)]
        set hi [tcl::mathfunc::max {*}$ends($n)]
        set spine($n,lo) $lo
        set spine($n,hi) $hi
        wire 4 0.4 $spine($n) [expr {$lo - 0.25}] $spine($n) [expr {$hi + 0.25}]
    }
    array set ::tracks [array get track]
    return $block_top
}

# extend a spine to y and land it on metal level `to` there
proc spine_to {n y to} {
    global spine
    set x $spine($n)
    wire 4 0.4 $x [expr {min($y, $spine($n,lo)) - 0.25}] $x [expr {max($y, $spine($n,hi)) + 0.25}]
    if {$to == 3} {stack $x $y 3 4} elseif {$to > 4} {stack $x $y 4 $to}
}

# cap_cmim with its plates' centre: top plate on TopMetal1, bottom plate on Metal5
proc cap {key name x y} {
    global size
    lassign $size($key) w l
    set cell [device cap_cmim w $w l $l]
    place $cell $name $x $y
    return $cell
}

units microns
snap internal
drc off
cellname create measure

# ------------------------------------------------------------------
# gain_cell: M2 sits on M1 one finger pitch to the right. Lane, C1 and
# column pitch follow the device widths.
#
# M1 and M2 are each seven devices of four fingers, because the RF model
# adds its gate offset resistance once a device. Every device reaches the
# lane through the metal2 strips over its own gate pads, never through
# another device's poly.
#
# Both gates are contacted at both ends of every finger, as the RF model
# assumes (ngcon = 2). The inner strips of G and VCAS face each other
# between the devices, so S2 joins through metal3 straps at both ends.
#
# In both devices the drain metal2 covers only the upper half of each
# column and the source metal2 the lower half, and the drain strap of M2
# runs along its top. Drain and source metal2 then never run side by
# side, which halves the D to S2 coupling of the 6 um fingers.

cellname create gain_cell
lassign $size(gain.M1) w1 l1 nf1 units1
lassign $size(gain.M2) w2 l2 nf2 units2
set wf1 [expr {double($w1) / $nf1}]
set wf2 [expr {double($w2) / $nf2}]
set m1 [device sg13_lv_nmos w [ongrid $wf1] l $l1 nf [expr {$nf1 / $units1}] m 1 conn_gates 1 topc 1 botc 1 guard 0 viadrn -50 viasrc +50]
set m2 [device sg13_lv_nmos w [ongrid $wf2] l $l2 nf [expr {$nf2 / $units2}] m 1 conn_gates 1 topc 1 botc 1 guard 0 viadrn -50 viasrc +50]
load gain_cell
set step [expr {[lindex $term($m1,S1) 0] - [lindex $term($m1,D0) 0]}]

# M1 and M2 are each a row of identical devices that share their end
# columns, so the row has the columns of one device of all the fingers
proc row_of {cell name units x y} {
    global step
    set nf [dict get [cellname list property $cell parameters] nf]
    set first [expr {$x - ($units - 1) * $nf * $step / 2.0}]
    set xs {}
    for {set k 0} {$k < $units} {incr k} {
        set xk [expr {$first + $k * $nf * $step}]
        place $cell ${name}_[expr {$k + 1}] $xk $y
        lassign [columns $cell $xk $y] cols bot top
        if {$k > 0} {set cols [lrange $cols 1 end]}
        lappend xs {*}$cols
    }
    return [list $xs $bot $top]
}
set half1 [expr {[lindex $extent($m1) 2] + ($units1 - 1) * $nf1 / $units1 * $step / 2.0}]
set half2 [expr {[lindex $extent($m2) 2] + ($units2 - 1) * $nf2 / $units2 * $step / 2.0}]
set xl 3.0
set xc [expr {$xl + max($half1, $half2 - $step)}]
set xr [expr {$xc + max($half1, $half2 + $step)}]
set y1 3.0

# the facing gate strips of G and VCAS 0.4 um apart
set y2 [expr {$y1 + [lindex $extent($m1) 3] + 0.4 - [lindex $extent($m2) 1]}]
set lane_d [expr {$xr + 2.5}]
set vcas_x [expr {$lane_d - 0.5}]
set vcas_y [expr {$y2 + 4.2}]
lassign $size(gain.C1) cw cl
set c1_left [expr {$lane_d + 4.0}]

# TopMetal1 needs 1.64 um (TM1.b), and a MIM's top plate ends 0.8 um inside
# its metal5 plate, so the pitch keeps C1 clear of the next gate lane.
set pitch [expr {$c1_left + $cw + 1.2 - 0.8 + 1.64 + 1.2 - $lane_g + 0.2}]
lassign [row_of $m1 M1 $units1 $xc $y1] cols1 bot1 top1
lassign [row_of $m2 M2 $units2 [expr {$xc + $step}] $y2] cols2 bot2 top2

# S2: straps over M1's drains and M2's sources, joined at both ends
set drains1 [every_other $cols1 0]
set sources2 [every_other $cols2 1]
set link [expr {$xl - 0.4}]
set link_r [expr {$xr + 0.9}]
set base2 [expr {$y2 - $wf2 / 2.0}]
strap $drains1 [expr {$y1 + 0.2}] [expr {$y1 + 0.75}] [expr {$link - 0.3}] [expr {$link_r + 0.3}]
strap $sources2 [expr {$base2 + 0.2}] [expr {$base2 + 0.75}] [expr {$link - 0.3}] [expr {$link_r + 0.3}]
foreach x [list $link $link_r] {
    wire 3 0.6 $x [expr {$y1 + 0.2}] $x [expr {$base2 + 0.75}]
}

# sources to VSS, drains to the D lane
strap [every_other $cols1 1] [expr {$y1 - 0.8}] [expr {$y1 - 0.1}] {} [expr {$xr + 0.9}]
rect metal3 [expr {$xr + 0.3}] 0.2 [expr {$xr + 0.9}] [expr {$y1 - 0.1}]
set strap_top [expr {$y2 + $wf2 / 2.0 - 0.7}]
strap [every_other $cols2 0] [expr {$strap_top - 1.5}] $strap_top {} $lane_d
wire 3 0.6 $lane_d $y2 $lane_d $strap_top
stack $lane_d $y2 3 7

# VSS bus over a substrate tap
rect metal3 0 0.2 $pitch 0.8
tap ptap $xl 0.2 $xr 0.8
for {set x [expr {$xl + 0.6}]} {$x < $xr} {set x [expr {$x + 2.0}]} {stack $x 0.5 1 3}

# G: metal2 over both rows of M1 gate pads, out to the lane
set gtop1 [expr {$y1 + [lindex $term($m1,G) 1]}]
set gy1 [expr {2.0 * ($y1 + [lindex $term($m1,D0) 1]) - $gtop1}]
set gates1 [lmap x [lrange $cols1 0 end-1] {expr {$x + $step / 2.0}}]
foreach y [list $gy1 $gtop1] {
    rect metal2 $lane_g [expr {$y - 0.145}] [expr {[lindex $gates1 end] + 0.1}] [expr {$y + 0.145}]
}
wire 2 0.3 $lane_g $gy1 $lane_g $gtop1
stack $lane_g $gy1 2 7

# VCAS: metal2 over the M2 gate pads, to the bus and to the top plate of C1
set gy2 [expr {$y2 + [lindex $term($m2,G) 1]}]
set gbot2 [expr {2.0 * ($y2 + [lindex $term($m2,D0) 1]) - $gy2}]
set gates2 [lmap x [lrange $cols2 0 end-1] {expr {$x + $step / 2.0}}]
foreach y [list $gbot2 $gy2] {
    rect metal2 [expr {[lindex $gates2 0] - 0.1}] [expr {$y - 0.145}] [expr {$vcas_x + 0.15}] [expr {$y + 0.145}]
}
wire 2 0.3 $vcas_x $gbot2 $vcas_x $vcas_y
rect metal3 0 [expr {$vcas_y - 0.3}] $pitch [expr {$vcas_y + 0.3}]
stack $vcas_x $vcas_y 2 6
set c1x [expr {$c1_left + $cw / 2.0 + 0.6}]
set c1y [expr {0.5 + $cl / 2.0 + 0.6}]
cap gain.C1 C1 $c1x $c1y
wire 6 1.64 [expr {$vcas_x - 1.0}] $vcas_y [expr {$c1_left + 2.0}] $vcas_y
foreach x [list [expr {$c1_left + 2.0}] [expr {$c1_left + $cw - 1.0}]] {stack $x 0.8 3 5}

# gate tap pad over M2, its top plate on the lane and its bottom plate
# dropping to the VSS bus on metal5
lassign $size(pad.G) pw pl
set padx [expr {$lane_g + 1.0 + 1.64 + 0.2 + $pw / 2.0}]
set pady [expr {$vcas_y + 1.5 + $pl / 2.0 + 0.6}]
cap pad.G XtapG $padx $pady
wire 6 1.64 $lane_g $pady $padx $pady
stack $lane_g $pady 6 7
set x [expr {$padx + $pw / 2.0 + 0.1}]
wire 5 1.0 $x $pady $x 0.5
stack $x 0.5 3 5
set gain_height [expr {$c1y + $cl / 2.0 + 0.6}]

# ------------------------------------------------------------------
# comp_cell: one row between two channels, the coupling and source
# capacitors above it, the bias buses below it

cellname create comp_cell
lassign $size(comp.Mc) w l ng
set dev(Mc) [mos sg13_lv_nmos $w $l $ng viadrn -50 viasrc +50 botc 1]
lassign $size(comp.Mt) w l ng
set dev(Mt) [mos sg13_lv_nmos $w $l $ng]
foreach {key kind} {Rd rppd Rs rppd Rg rhigh} {
    lassign $size(comp.$key) w l
    set dev($key) [device $kind w $w l $l bar 0 guard 0]
}
load comp_cell
set row [list \
    [list tap ptap - VSS] \
    [list mos $dev(Mc) drain gate source - Mc] \
    [list res $dev(Rd) drain VDD - - Rd] \
    [list res $dev(Rg) gate VBC - - Rg] \
    [list res $dev(Rs) tail source - - Rs] \
    [list tap ptap - VSS] \
    [list mos $dev(Mt) tail VBN VSS - Mt]]
set bus_y {VSS 0.5 VDD 1.5 VBC 2.5 VBN 3.5}

# Mc sits at the left under its coupling capacitors, and drain, gate,
# source and tail are local nets, so that the signal nodes carry short
# tracks and no spine.
set locals {drain gate source tail}
set top [block [list $row] 0.0 4.2 {VSS source VDD VBC drain gate tail VBN} 1.0 $locals]
foreach {n y} $bus_y {
    rect metal3 0 [expr {$y - 0.3}] $pitch [expr {$y + 0.3}]
    spine_to $n $y 3
}

# capacitors: Cc2 joins drain to INJ, Cc1 SENSE to gate, Cs source to VSS
lassign $size(comp.Cc1) cw cl
set capy [expr {$top + 1.5 + $cl / 2.0 + 0.6}]
set cap_x(Cc2) [expr {$lane_g + 1.0 + 1.64 + 0.2 + $cw / 2.0}]
set cap_x(Cc1) [expr {$lane_d - 1.0 - 1.64 - 0.2 - $cw / 2.0}]
set cap_x(Cs) [expr {$lane_d + 4.5}]
foreach {key ch half n} {Cc2 1 lower drain Cc1 1 lower gate Cs 0 upper source} {
    cap comp.$key $key $cap_x($key) $capy
    set ty $tracks($ch,$half,$n)
    set x [tcl::mathfunc::max {*}$track_span($ch,$half,$n)]
    wire 3 0.4 $cap_x($key) $ty $x $ty
    stack $cap_x($key) $ty 3 6
    wire 6 1.64 $cap_x($key) $ty $cap_x($key) $capy
    set cap_y($key) $ty
}
set plate [expr {$cw / 2.0 + 0.6}]
wire 5 2.0 $lane_g $capy [expr {$cap_x(Cc2) - [lindex $size(comp.Cc2) 0] / 2.0 - 0.6}] $capy
stack $lane_g $capy 5 7
wire 5 2.0 [expr {$cap_x(Cc1) + $plate}] $capy $lane_d $capy
stack $lane_d $capy 5 7

# Cs drops to the VSS bus on metal5, clear of its own source stack
set x [expr {$cap_x(Cs) + 2.0}]
wire 5 1.0 $x $capy $x 0.5
stack $x 0.5 3 5
set comp_height [expr {$capy + $plate}]

# ------------------------------------------------------------------
# MBN, the diode that each Mt mirrors, fills the empty compensation slot
# of column 1, on the Mt row and the same buses

cellname create tail_diode
lassign $size(bias.MBN) w l ng
set dev(MBN) [mos sg13_lv_nmos $w $l $ng]
load tail_diode
set row [list [list tap ptap - VSS] [list mos $dev(MBN) VBN VBN VSS - MBN]]
block [list $row] 0.0 4.2 {VBN VSS}
foreach {n y} $bus_y {
    if {$n in {VBN VSS}} {spine_to $n $y 3}
}

# ------------------------------------------------------------------
# bias_gen: matched groups interdigitated in their own rows with dummies
# at both ends, taps at the ends and between the segments of long rows

cellname create bias_gen

# a unit of a matched group: `fingers` of the device's own finger width
proc unit {key kind {fingers 1}} {
    global size
    lassign $size($key) w l ng
    return [mos $kind [expr {double($w) / $ng * $fingers}] $l $fingers]
}
proc group {pattern units rail tap} {
    set row [list [list tap $tap - $rail] [list mos [lindex [dict get $units D] 0] $rail $rail $rail - dummyL]]
    set k 0
    foreach u $pattern {
        if {$u eq "|"} {lappend row [list tap $tap - $rail]; continue}
        lassign [dict get $units $u] cell d g s
        lappend row [list mos $cell $d $g $s - ${u}_[incr k]]
    }
    lappend row [list mos [lindex [dict get $units D] 0] $rail $rail $rail - dummyR] [list tap $tap - $rail]
    return $row
}
set mirror_n [group {A T R A T A R A | A R A T A R T A} [dict create \
    A [list [unit bias.MN0 sg13_lv_nmos] IREF IREF VSS] R [list [unit bias.MNR sg13_lv_nmos] PR IREF VSS] \
    T [list [unit bias.MNT sg13_lv_nmos] PT IREF VSS] D [list [unit bias.MN0 sg13_lv_nmos]]] VSS ptap]

# MPR and MPGT in units of three fingers, three rows of 2 + 16 units
set pr_units [dict create \
    R [list [unit bias.MPR sg13_lv_pmos 3] PR PR VDD] G [list [unit bias.MPGT sg13_lv_pmos 3] Y PR VDD] \
    D [list [unit bias.MPR sg13_lv_pmos]]]
set pr_pattern {G G G G | R G G G G | G G G G R | G G G G}
set mirror_pr_a [group $pr_pattern $pr_units VDD ntap]
set mirror_pr_b [group $pr_pattern $pr_units VDD ntap]
set mirror_pr_c [group $pr_pattern $pr_units VDD ntap]

# the trim mirror in two rows, legs 0 and 2 swapped in the second
set trim_units [dict create \
    T [list [unit bias.MPT sg13_lv_pmos] PT PT PTS] 0 [list [unit bias.ML sg13_lv_pmos] VBN PT LS0] \
    1 [list [unit bias.ML sg13_lv_pmos] VBN PT LS1] 2 [list [unit bias.ML sg13_lv_pmos] VBN PT LS2] \
    D [list [unit bias.MPT sg13_lv_pmos]]]
set trim_a [group {T 0 1 T 2 | T 0 1 T | T 1 0 T 2 | T 1 0 T} $trim_units VDD ntap]
set trim_b [group {T 2 1 T 0 | T 1 T 0 | 0 T 1 2 T | 0 T 1 T} $trim_units VDD ntap]

proc single {key kind} {
    global size
    lassign $size($key) w l ng
    return [mos $kind $w $l $ng]
}
proc resistor {key kind} {
    global size
    lassign $size($key) w l
    return [device $kind w $w l $l bar 0 guard 0]
}
set misc_n [list [list tap ptap - VSS] \
    [list mos [single bias.MIN sg13_lv_nmos] EN0B EN0 VSS - MIN0] \
    [list mos [single bias.MIN sg13_lv_nmos] EN1B EN1 VSS - MIN1] \
    [list mos [single bias.MIN sg13_lv_nmos] EN2B EN2 VSS - MIN2] \
    [list tap ptap - VSS] \
    [list mos [single bias.MOFF sg13_lv_nmos] VBN OFF VSS - MOFF] \
    [list tap ptap - VSS]]
set misc_p [list [list tap ntap - VDD] \
    [list mos [single bias.MPTS sg13_lv_pmos] PTS VSS VDD - MPTS] \
    [list mos [single bias.MS sg13_lv_pmos] LS0 EN0B VDD - MS0] \
    [list mos [single bias.MS sg13_lv_pmos] LS1 EN1B VDD - MS1] \
    [list mos [single bias.MS sg13_lv_pmos] LS2 EN2B VDD - MS2] \
    [list mos [single bias.MIP sg13_lv_pmos] EN0B EN0 VDD - MIP0] \
    [list mos [single bias.MIP sg13_lv_pmos] EN1B EN1 VDD - MIP1] \
    [list mos [single bias.MIP sg13_lv_pmos] EN2B EN2 VDD - MIP2] \
    [list tap ntap - VDD]]
set resistors [list \
    [list res [resistor bias.RCAS rppd] VDD VCAS - - RCAS] \
    [list res [resistor bias.RGT rhigh] Y VGT - - RGT] \
    [list res [resistor bias.RBC rppd] VDD VBC - - RBC]]

load bias_gen
set bias_nets {IREF PR PT PTS LS0 LS1 LS2 Y EN0 EN1 EN2 EN0B EN1B EN2B OFF VGT VCAS VBC VBN VDD VSS}
set rows [list $mirror_n $misc_n $resistors $misc_p $mirror_pr_a $mirror_pr_b $mirror_pr_c $trim_a $trim_b]
set top [block $rows 0.0 0.0 $bias_nets]
array set bias_spine [array get spine]

# VBC and VBN decoupling stacked over the spines; the VBN spine passes
# under CBC on metal4 to reach CBN
lassign $size(bias.CBC) cw cl
set plate [expr {$cw / 2.0 + 0.6}]
set capx [expr {$spine(VSS) - $plate + 0.3}]
set cby [expr {$top + 4.0 + $plate}]
set cny [expr {$cby + 2.0 * $plate + 5.0}]
cap bias.CBC CBC $capx $cby
cap bias.CBN CBN $capx $cny
foreach {n y cy} [list VBC [expr {$top + 1.5}] $cby VBN [expr {$cby + $plate + 2.5}] $cny] {
    spine_to $n $y 6
    wire 6 1.64 $spine($n) $y $spine($n) $cy
}
stack $spine(VSS) $cby 4 5
spine_to VSS $cny 5
set bias_width $spine(right)

# ------------------------------------------------------------------
# replica: MR1 under its cascode MR2 in M1's and M2's own fingers, with a
# dummy finger at each side, placed beside gain cell 1 so that MR1 sits next
# to the M1 it sets

cellname create replica
set dev(MR1) [single bias.MR1 sg13_lv_nmos]
set dev(MR1dummy) [unit bias.MR1 sg13_lv_nmos]
set dev(MR2) [single bias.MR2 sg13_lv_nmos]
set dev(MR2dummy) [unit bias.MR2 sg13_lv_nmos]
load replica
set rows [list \
    [list [list tap ptap - VSS] [list mos $dev(MR1dummy) VSS VSS VSS - dummyL1] \
        [list mos $dev(MR1) X Y VSS - MR1] [list mos $dev(MR1dummy) VSS VSS VSS - dummyR1] \
        [list tap ptap - VSS]] \
    [list [list tap ptap - VSS] [list mos $dev(MR2dummy) VSS VSS VSS - dummyL2] \
        [list mos $dev(MR2) Y VCAS X - MR2] [list mos $dev(MR2dummy) VSS VSS VSS - dummyR2] \
        [list tap ptap - VSS]]]
block $rows 0.0 0.0 {VSS X Y VCAS}
array set replica_spine [array get spine]
set replica_width $spine(right)

# ------------------------------------------------------------------
# term_servo: the three OTAs, the two bridges and the loads in rows,
# with the capacitors in three rows of two on the left. Matching:
# - each input pair and second pair common-centroid between dummies, but
#   MF3 and MF4, one finger each, side by side between dummies
# - GM6, GM7 and GM8 (and the drain channel's) common-centroid in one row,
#   MF6 beside MF7 between dummies, MF8 in the same row
# - the IREF mirrors and MSD side by side in one row, MF9 beside MLG
# - every replica RT unit sits straight over its reference rppd units, on
#   one pitch, so that a gradient along the row reaches both strings alike

cellname create term_servo

# a matched row: pattern letters name {key fingers drain gate source},
# and the dummies are one finger of the first unit
proc matched {pattern rail tap units} {
    set kind [expr {$tap eq "ntap" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set table {}
    foreach {letter key fingers d g s} $units {
        if {![dict exists $table D]} {dict set table D [list [unit $key $kind]]}
        dict set table $letter [list [unit $key $kind $fingers] $d $g $s]
    }
    return [group $pattern $table $rail $tap]
}

# a long resistor cut into `count` equal pieces, which LVS merges again
proc piece {key kind count} {
    global size
    lassign $size($key) w l
    return [device $kind w $w l [ongrid [expr {double($l) / $count}]] bar 0 guard 0]
}

# MF5 is so narrow that the generator's gate contact comes 0.16 um from its
# source and drain metal (M1.b), so its contact sits further out
set tails [list [list tap ptap - VSS] \
    [list mos [single servo.MSD sg13_lv_nmos] CD IREF VSS - MSD] \
    [list tap ptap - VSS] \
    [list mos [single servo.MF0 sg13_lv_nmos] FS1 IREF VSS - MF0] \
    [list mos [single servo.MF0 sg13_lv_nmos] GS1 IREF VSS - GM0] \
    [list mos [single servo.MF0 sg13_lv_nmos] DS1 IREF VSS - DM0] \
    [list mos [single servo.GM5 sg13_lv_nmos] GS2 IREF VSS - GM5] \
    [list mos [single servo.GM5 sg13_lv_nmos] DS2 IREF VSS - DM5] \
    [list mos [mos sg13_lv_nmos {*}$size(servo.MF5) gate_to_polycont 0.3] FS2 IREF VSS - MF5] \
    [list tap ptap - VSS] \
    [list mos [single servo.MF9 sg13_lv_nmos] FN FN VSS - MF9] \
    [list mos [single servo.MLG sg13_lv_nmos] CG FN VSS - MLG] \
    [list tap ptap - VSS]]
set pairs_a [concat \
    [matched {A B B A | A B B A} VSS ptap {A servo.MF1 1 FP1 MIDG FS1 B servo.MF1 1 FP2 VGT FS1}] \
    [matched {A B B A | A B B A} VSS ptap {A servo.GM3 1 GD1 GP1 GS2 B servo.GM3 1 GX GP2 GS2}]]
set pairs_b [concat \
    [matched {A | B} VSS ptap {A servo.MF3 1 FD1 FP1 FS2 B servo.MF3 1 FX FP2 FS2}] \
    [matched {A B B A | A B B A} VSS ptap {A servo.GM3 1 DD1 DP1 DS2 B servo.GM3 1 DX DP2 DS2}]]
set gate_pair [matched {A B B A | A B B A | A B B A | A B B A} VSS ptap \
    {A servo.GM1 1 GP1 BG GS1 B servo.GM1 1 GP2 MG GS1}]
set drain_pair [matched {A B | B A | A B | B A} VSS ptap \
    {A servo.DM1 1 DP1 QD10 DS1 B servo.DM1 1 DP2 MD DS1}]

set rt [resistor servo.RT rsil]
set rr [resistor servo.RR rppd]
set loads [list \
    [list chain 5.0 VDD [list [list [piece servo.RFEED rppd 2] 2 TG]] - RFEED] \
    [list chain 3.0 TG [list [list [piece servo.RVG1 rppd 2] 2 MIDG] [list [piece servo.RVG1 rppd 2] 2 MG] \
        [list [piece servo.RVG3 rppd 2] 8 CG]] - RVG] \
    [list chain 3.0 VDD [list [list [piece servo.RVD1 rppd 5] 5 MD] [list [piece servo.RVD2 rppd 5] 10 CD]] - RVD] \
    [list chain 2.0 VDD [list [list [piece servo.GR rppd 4] 4 GP1]] - GR1] \
    [list chain 2.0 VDD [list [list [piece servo.GR rppd 4] 4 GP2]] - GR2] \
    [list chain 2.0 VDD [list [list [piece servo.GR rppd 4] 4 DP1]] - DR1] \
    [list chain 2.0 VDD [list [list [piece servo.GR rppd 4] 4 DP2]] - DR2] \
    [list res [resistor servo.RF rhigh] VDD FP1 - - RF1] \
    [list res [resistor servo.RF rhigh] VDD FP2 - - RF2] \
    [list res [resistor servo.RFZ rppd] FX FZ - - RFZ] \
    [list res [resistor servo.RY rhigh] VTRIMG VSS - - GRY] \
    [list res [resistor servo.RZ rhigh] GZ VTRIMG - - GRZ] \
    [list res [resistor servo.RY rhigh] VTRIMD VSS - - DRY] \
    [list res [resistor servo.RZ rhigh] DZ VTRIMD - - DRZ]]

# the drain bridge puts two and a half reference units under each RT unit
set drain_ref [list [list chain 3.0 BD [list [list $rr 10 QD10] [list $rr 40 CD]] - RRD]]
set drain_rt [list [list chain 7.5 VDD [list [list $rt 20 BD]] - RTD]]
set gate_rt [list [list chain 4.0 TG [list [list $rt 40 BG]] - RTG]]
set gate_ref [list [list chain 4.0 BG [list [list $rr 40 CG]] - RRG]]

# MRG's nwell is MIDG, in a row of its own
set gate_replica [list [list tap ntap - MIDG] \
    [list mos [single servo.MR sg13_lv_pmos] BG VTRIMG TG - MRG] [list tap ntap - MIDG]]

set feed_mirror [concat [matched {A B} VDD ntap {A servo.MF6 1 FD1 FD1 VDD B servo.MF6 1 FX FD1 VDD}] [list \
    [list mos [unit servo.MF8 sg13_lv_pmos 10] FN FX VDD - MF8a] [list tap ntap - VDD] \
    [list mos [unit servo.MF8 sg13_lv_pmos 10] FN FX VDD - MF8b] [list tap ntap - VDD] \
    [list mos [single servo.MR sg13_lv_pmos] BD VTRIMD VDD - MRD] [list tap ntap - VDD]]]
set gate_mirror [matched {A B | C C | B A | A B | C C | B A} VDD ntap \
    {A servo.GM6 4 GD1 GD1 VDD B servo.GM6 4 GX GD1 VDD C servo.GM6 4 VTRIMG GX VDD}]
set drain_mirror [matched {A B | C C | B A | A B | C C | B A} VDD ntap \
    {A servo.GM6 4 DD1 DD1 VDD B servo.GM6 4 DX DD1 VDD C servo.GM6 4 VTRIMD DX VDD}]

# capacitors: {name key top bottom} by row, two to a row
set servo_caps {
    {CF1 servo.CF FZ VSS CF2 servo.CF FZ VSS}
    {GCC servo.CC GX GZ DCC servo.CC DX DZ}
    {GCY servo.CY VTRIMG VSS DCY servo.CY VTRIMD VSS}
}
set cap_gap 3.0
set caps_width [expr {2 * ([lindex $size(servo.CF) 0] + 1.2) + $cap_gap}]

load term_servo
set servo_nets {VSS IREF VGT TG MIDG MG BG CG FS1 FP1 FP2 FS2 FD1 FX FZ FN GS1 GP1 GP2 GS2 GD1 GX GZ VTRIMG
    BD QD10 MD CD DS1 DP1 DP2 DS2 DD1 DX DZ VTRIMD VDD}
set rows [list $tails $pairs_a $pairs_b $gate_pair $drain_pair $loads $drain_ref $drain_rt \
    $gate_replica $gate_rt $gate_ref $feed_mirror $gate_mirror $drain_mirror]
set servo_top [block $rows [expr {$caps_width + 5.0}] 0.0 $servo_nets]

# Each row of capacitors takes its nets on metal5 tracks in the channel
# below it, out over the rows to the spines. Top plates come down on
# TopMetal1, bottom plates on metal4.
set y 0.0
foreach caprow $servo_caps {
    array unset cap_track
    array unset reach
    set ty [expr {$y + 1.0}]
    foreach {name key top bottom} $caprow {
        foreach n [list $top $bottom] {
            if {![info exists cap_track($n)]} {
                set cap_track($n) $ty
                set ty [expr {$ty + 1.6}]
            }
        }
    }
    set y [expr {$ty + 0.6}]
    set x 0.0
    set tallest 0
    foreach {name key top bottom} $caprow {
        lassign $size($key) cw cl
        set cx [expr {$x + $cw / 2.0 + 0.6}]
        set cy [expr {$y + $cl / 2.0 + 0.6}]
        cap $key $name $cx $cy
        stack $cx $cap_track($top) 5 6
        wire 6 1.64 $cx $cap_track($top) $cx $cy
        lappend reach($top) $cx
        set xb [expr {$x + 1.0}]
        stack $xb [expr {$y + 1.0}] 4 5
        wire 4 0.5 $xb [expr {$y + 1.0}] $xb $cap_track($bottom)
        stack $xb $cap_track($bottom) 4 5
        lappend reach($bottom) $xb
        set x [expr {$x + $cw + 1.2 + $cap_gap}]
        set tallest [expr {max($tallest, $cl + 1.2)}]
    }
    foreach n [array names cap_track] {
        wire 5 0.6 [expr {[tcl::mathfunc::min {*}$reach($n)] - 0.5}] $cap_track($n) $spine($n) $cap_track($n)
        spine_to $n $cap_track($n) 5
    }
    set y [expr {$y + $tallest + 2.0}]
}
array set servo_spine [array get spine]
set servo_width $spine(right)

# ------------------------------------------------------------------
# da_core: five columns of gain cell and compensation cell, with the gate
# line taps along the bottom and the drain line taps along the top

cellname create da_core
load da_core
set comp_y [expr {$gain_height + 2.3}]
set y_top [expr {$comp_y + $comp_height + 3.0}]
set inj_y [expr {$comp_y + $capy}]
set padg_cell [device cap_cmim w [lindex $size(pad.G1) 0] l [lindex $size(pad.G1) 1]]

for {set k 1} {$k <= 5} {incr k} {
    set x [expr {($k - 1) * $pitch}]
    place gain_cell gain$k $x 0
    if {$k > 1} {place comp_cell comp$k $x $comp_y}
    wire 7 2.4 [expr {$x + $lane_g}] -3.5 [expr {$x + $lane_g}] $gy1
    wire 7 2.4 [expr {$x + $lane_d}] $y2 [expr {$x + $lane_d}] $y_top
    square metal7 [expr {$x + $lane_g}] -3.5 4.0
    square metal7 [expr {$x + $lane_d}] $y_top 4.0
    pin G$k 7 [expr {$x + $lane_g}] -3.5
    pin D$k 7 [expr {$x + $lane_d}] $y_top
}

# gate lanes on up to the INJ stacks (XpadG1 in column 1)
for {set k 1} {$k <= 5} {incr k} {
    set x [expr {($k - 1) * $pitch + $lane_g}]
    wire 7 2.4 $x $gy1 $x $inj_y
}

# column 1 has no compensation cell: its buses, the G1 padding and MBN in its place
foreach {n y} $bus_y {
    rect metal3 0 [expr {$comp_y + $y - 0.3}] $pitch [expr {$comp_y + $y + 0.3}]
}
set gx 6.5
place $padg_cell XpadG1 $gx $inj_y
place tail_diode tail1 [expr {$gx + 2.0}] $comp_y
wire 6 1.64 $lane_g $inj_y $gx $inj_y
stack $lane_g $inj_y 6 7
wire 5 1.0 $gx $inj_y $gx [expr {$comp_y + 0.5}]
stack $gx [expr {$comp_y + 0.5}] 3 5

# the replica left of gain cell 1, and the bias generator left of the
# replica, its spines hopping over both on metal5 to the buses. The replica's
# VSS and VCAS spines meet their hops from below, and Y hops from the bias
# generator's spine to the replica's.
set rx [expr {-$replica_width - 3.0}]
set ry 0.0
place replica replica $rx $ry
set bx [expr {$rx - $bias_width - 3.0}]
set by -6.0
place bias_gen bias $bx $by
set hops [list VSS 0.5 VCAS $vcas_y]
foreach {n y} $bus_y {lappend hops $n [expr {$comp_y + $y}]}
set y_rep [expr {$ry + $replica_spine(Y,lo)}]
load replica
array set spine [array get replica_spine]
foreach {n y} [list VSS 0.5 VCAS $vcas_y Y $y_rep] {spine_to $n [expr {$y - $ry}] 5}
load bias_gen
array set spine [array get bias_spine]
foreach {n y} $hops {
    set ly [expr {$y - $by}]
    spine_to $n $ly 5
    wire 5 0.5 $spine($n) $ly [expr {-1.5 - $bx}] $ly
}
set ly [expr {$y_rep - $by}]
spine_to Y $ly 5
wire 5 0.5 $spine(Y) $ly [expr {$rx + $replica_spine(Y) - $bx}] $ly
load da_core
foreach {n y} $hops {
    stack -1.5 $y 3 5
    rect metal3 -1.5 [expr {$y - 0.3}] 0 [expr {$y + 0.3}]
}

# the servo left of the bias generator, on the same floor; IREF, VGT and
# the supplies cross the generator's rows on metal5 to its spines
set sx [expr {$bx - $servo_width - 3.0}]
place term_servo servo $sx $by
set crossings {IREF 50.0 0.5 VGT 52.0 0.5 VDD 54.5 1.0 VSS 57.0 1.0}
load term_servo
array set spine [array get servo_spine]
foreach {n y w} $crossings {spine_to $n $y 5}
load bias_gen
array set spine [array get bias_spine]
foreach {n y w} $crossings {spine_to $n $y 5}
load da_core
foreach {n y w} $crossings {
    wire 5 $w [expr {$sx + $servo_spine($n)}] [expr {$by + $y}] [expr {$bx + $bias_spine($n)}] [expr {$by + $y}]
}

# port and probe labels; the compensation drains are labelled with their
# schematic names, so that benches still find them when the extraction does
# not match
for {set k 2} {$k <= 5} {incr k} {
    set x [expr {($k - 1) * $pitch + $cap_x(Cc2)}]
    pin xcomp${k}_drain 4 $x [expr {$comp_y + $cap_y(Cc2)}]
}
foreach n {IREF EN0 EN1 EN2 OFF VGT} {
    pin $n 4 [expr {$bx + $bias_spine($n)}] [expr {$by + $bias_spine($n,lo)}]
}
foreach n {VTRIMG VTRIMD} {
    pin $n 4 [expr {$sx + $servo_spine($n)}] [expr {$by + $servo_spine($n,lo)}]
}
set xr [expr {5 * $pitch - 1.0}]
pin VSS 3 $xr 0.5
pin VCAS 3 $xr $vcas_y
foreach {n y} $bus_y {
    if {$n ne "VSS"} {pin $n 3 $xr [expr {$comp_y + $y}]}
}

if {[info exists env(DA_CORE_GDS)]} {set out $env(DA_CORE_GDS)} else {set out build/layout/da_core.gds}
select top cell
gds write $out
quit -noprompt
