# Two-port figures from S-parameters: gain, bandwidth, match and stability

namespace eval rf {}

proc rf::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc rf::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc rf::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

# a zero magnitude reads as -300 dB, not as an error
proc rf::db {z} {
    return [expr {20.0 * log10(max([magnitude $z], 1e-15))}]
}

proc rf::db_list {values} {
    return [lmap z $values {db $z}]
}

# linear interpolation of ys at x, within the sweep
proc rf::at {xs ys x} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "rf: [format %g $x] lies outside the sweep [format %g $first] to [format %g $last]"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

proc rf::s21_db_at {data frequency} {
    return [at [dict get $data freq] [db_list [dict get $data s21]] $frequency]
}

# first frequency above the reference where S21 falls 3 dB below S21 there
proc rf::bandwidth {data {reference 1e9} {drop 3.0}} {
    set freqs [dict get $data freq]
    set gains [db_list [dict get $data s21]]
    set floor [expr {[at $freqs $gains $reference] - $drop}]
    set previous_f $reference
    set previous_g [expr {$floor + $drop}]
    foreach f $freqs g $gains {
        if {$f <= $reference} {
            continue
        }
        if {$g <= $floor} {
            return [expr {$previous_f + ($f - $previous_f) * ($previous_g - $floor) / ($previous_g - $g)}]
        }
        set previous_f $f
        set previous_g $g
    }
    error "rf: S21 stays within $drop dB of its value at [format %g $reference] Hz up to [format %g [lindex $freqs end]] Hz"
}

# greatest magnitude in dB of one parameter over a band, ends included
proc rf::worst_db {data name low high} {
    set worst {}
    foreach f [dict get $data freq] z [dict get $data $name] {
        if {$f >= $low && $f <= $high} {
            set value [db $z]
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
    }
    if {$worst eq ""} {
        error "rf: no point of the sweep lies from [format %g $low] to [format %g $high] Hz"
    }
    return $worst
}

# Rollett K and |Delta| at every point: list of {K |Delta|}
proc rf::stability {data} {
    set result {}
    foreach s11 [dict get $data s11] s21 [dict get $data s21] s12 [dict get $data s12] s22 [dict get $data s22] {
        set delta [magnitude [subtract [multiply $s11 $s22] [multiply $s12 $s21]]]
        set loop [expr {2.0 * [magnitude $s12] * [magnitude $s21]}]
        set a11 [magnitude $s11]
        set a22 [magnitude $s22]
        set numerator [expr {1.0 - $a11 * $a11 - $a22 * $a22 + $delta * $delta}]
        # a two-port with no transmission either way is unconditionally stable
        set k [expr {$loop > 0 ? $numerator / $loop : 1e30}]
        lappend result [list $k $delta]
    }
    return $result
}

proc rf::k_min {data} {
    return [::tcl::mathfunc::min {*}[lmap point [stability $data] {lindex $point 0}]]
}

proc rf::delta_max {data} {
    return [::tcl::mathfunc::max {*}[lmap point [stability $data] {lindex $point 1}]]
}

# group delay of S21 between adjacent points: list of the upper
# frequencies and the delays
proc rf::group_delays {data} {
    set freqs [dict get $data freq]
    set phases {}
    set unwrapped 0.0
    set previous {}
    foreach z [dict get $data s21] {
        lassign $z re im
        set phase [expr {atan2($im, $re)}]
        if {$previous ne ""} {
            set step [expr {$phase - $previous}]
            set step [expr {$step - 2 * acos(-1) * round($step / (2 * acos(-1)))}]
            set unwrapped [expr {$unwrapped + $step}]
        }
        set previous $phase
        lappend phases $unwrapped
    }
    set delays {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set df [expr {[lindex $freqs $i] - [lindex $freqs $i-1]}]
        set dp [expr {[lindex $phases $i] - [lindex $phases $i-1]}]
        lappend delays [expr {-$dp / (2 * acos(-1) * $df)}]
    }
    return [list [lrange $freqs 1 end] $delays]
}

# greatest less least of ys from low to high, ends included
proc rf::spread {xs ys low high} {
    set inside {}
    foreach x $xs y $ys {
        if {$x >= $low && $x <= $high} {
            lappend inside $y
        }
    }
    if {![llength $inside]} {
        error "rf: no point from [format %g $low] to [format %g $high] Hz"
    }
    return [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
}
