# Tests of the Tcl measurements on inputs with known answers
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach file {touchstone rf table prbs eye p1db} {
    source [file join $root meas $file.tcl]
}
source [file join $root meas sparam.tcl]

proc case {name} {
    return [touchstone::read [file join $::cases $name]]
}

proc capture {args} {
    rename ::puts ::real_puts
    set ::captured {}
    proc ::puts {args} {append ::captured [lindex $args end] \n}
    set code [catch {uplevel 1 $args} message]
    rename ::puts {}
    rename ::real_puts ::puts
    if {$code} {
        error $message
    }
    return $::captured
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Touchstone reading
test touchstone-ri {RI file in Hz} -body {
    rf::s21_db_at [case attenuator_ri.s2p] 1e9
} -match near -result {-6.0206 0.001}

test touchstone-db {DB file in MHz gives the same two-port} -body {
    set data [case attenuator_db.s2p]
    list [format %.4f [rf::s21_db_at $data 1e9]] [lindex [dict get $data freq] 1]
} -result {-6.0206 200000000.0}

test touchstone-order {S21 is the third and fourth column, S12 the fifth and sixth} -body {
    set data [case lowpass.s2p]
    list [rf::magnitude [lindex [dict get $data s12] 0]] [format %.4f [rf::magnitude [lindex [dict get $data s21] 0]]]
} -result {0.01 1.9999}

test touchstone-garbled {a garbled row fails with its line number} -body {
    case garbled.s2p
} -returnCodes error -match glob -result {*garbled.s2p line 5 holds 7 numbers*}

test touchstone-options {a file with no option line fails} -body {
    case no_options.s2p
} -returnCodes error -match glob -result {*has no option line*}

test touchstone-missing {a missing file fails} -body {
    case not_there.s2p
} -returnCodes error -match glob -result {*no file*not_there.s2p}

# gain and bandwidth
test s21-lowpass {S21 at 1 GHz of the one-pole low-pass} -body {
    rf::s21_db_at [case lowpass.s2p] 1e9
} -match near -result {5.9774 0.001}

# 3 dB down is a power ratio of 0.50119, so 1 + x^2 = 1.01 / 0.50119
test bandwidth-lowpass {-3 dB point from 1 GHz at 10.0758 GHz} -body {
    expr {[rf::bandwidth [case lowpass.s2p]] / 1e9}
} -match near -result {10.0758 0.02}

test bandwidth-swapped {the swapped file's S21 is the old S12, flat at -40 dB} -body {
    list [format %.3f [rf::s21_db_at [case lowpass_swapped.s2p] 1e9]] [catch {rf::bandwidth [case lowpass_swapped.s2p]}]
} -result {-40.000 1}

test bandwidth-flat {a flat S21 has no bandwidth in the sweep, which fails} -body {
    rf::bandwidth [case attenuator_ri.s2p]
} -returnCodes error -match glob -result {*stays within 3.0 dB*}

# worst match over 0.5 to 10 GHz, both orders
test worst-rising {worst S11 at the top of the band} -body {
    rf::worst_db [case s11_rising.s2p] s11 0.5e9 10e9
} -match near -result {-12.0 0.001}

test worst-falling {worst S11 at the bottom of the band} -body {
    rf::worst_db [case s11_falling.s2p] s11 0.5e9 10e9
} -match near -result {-12.0 0.001}

test worst-s22 {S22 is read from its own columns} -body {
    rf::worst_db [case lowpass.s2p] s22 0.5e9 10e9
} -match near -result {-13.979 0.001}

test worst-zero {a perfect match reads as a very low figure, not an error} -body {
    expr {[rf::worst_db [case attenuator_ri.s2p] s11 0.5e9 10e9] < -200}
} -result 1

# stability
test k-line {K and |Delta| of the matched line} -body {
    set data [case line.s2p]
    list [format %.5f [rf::k_min $data]] [format %.4f [rf::delta_max $data]]
} -result {1.10125 0.6400}

test k-attenuator {K and |Delta| of the attenuator} -body {
    set data [case attenuator_ri.s2p]
    list [format %.4f [rf::k_min $data]] [format %.4f [rf::delta_max $data]]
} -result {2.1250 0.2500}

test k-unstable {K below 1 with |Delta| 0.35} -body {
    set data [case unstable.s2p]
    list [format %.5f [rf::k_min $data]] [format %.4f [rf::delta_max $data]]
} -result {0.51875 0.3500}

test k-swapped {swapping the ports leaves K and |Delta| alone} -body {
    set a [case lowpass.s2p]
    set b [case lowpass_swapped.s2p]
    expr {abs([rf::k_min $a] - [rf::k_min $b]) < 1e-9 && abs([rf::delta_max $a] - [rf::delta_max $b]) < 1e-9}
} -result 1

test sparam-worst-code {the least K and greatest |Delta| over codes, both orders} -setup {
    set folder [makeDirectory sparam_codes]
    foreach {code name} {00 lowpass.s2p 01 line.s2p 10 lowpass.s2p 11 unstable.s2p} {
        file copy -force [file join $::cases $name] [file join $folder sparam_c$code.s2p]
    }
    set other [makeDirectory sparam_codes_reversed]
    foreach {code name} {00 lowpass.s2p 01 unstable.s2p 10 lowpass.s2p 11 line.s2p} {
        file copy -force [file join $::cases $name] [file join $other sparam_c$code.s2p]
    }
} -body {
    set lines {}
    foreach where [list $folder $other] {
        set text [capture main $where]
        regexp {k_min = (\S+)} $text -> k
        regexp {delta_max = (\S+)} $text -> delta
        lappend lines [format %.4f $k] [format %.3f $delta]
    }
    set lines
} -cleanup {
    removeDirectory sparam_codes
    removeDirectory sparam_codes_reversed
} -result {0.5188 0.640 0.5188 0.640}

test sparam-missing-code {a missing code's file fails the post} -setup {
    set folder [makeDirectory sparam_short]
    file copy -force [file join $::cases lowpass.s2p] [file join $folder sparam_c10.s2p]
} -body {
    main $folder
} -cleanup {
    removeDirectory sparam_short
} -returnCodes error -match glob -result {*no file*sparam_c00.s2p}

# eye opening on synthetic waveforms
proc synthetic_eye {gain echo delay} {
    set points [prbs::pwl [prbs::pattern]]
    set unit [expr {1.0 / $::prbs::rate}]
    set end [expr {[lindex $points end-1]}]
    set times {}
    set values {}
    set index 0
    for {set time 0.0} {$time < $end} {set time [expr {$time + 1e-12}]} {
        lappend times $time
        lappend values [expr {$gain * [pwl_at $points [expr {$time - $delay}]] + $echo * [pwl_at $points [expr {$time - $delay - $unit}]]}]
    }
    return [list $times $values]
}

proc pwl_at {points time} {
    if {$time <= [lindex $points 0]} {
        return 0.0
    }
    set low 0
    set high [expr {[llength $points] / 2 - 1}]
    if {$time >= [lindex $points [expr {2 * $high}]]} {
        return [lindex $points end]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points [expr {2 * $middle}]] <= $time} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $points [expr {2 * $low}]]
    set v0 [lindex $points [expr {2 * $low + 1}]]
    set t1 [lindex $points [expr {2 * $high}]]
    set v1 [lindex $points [expr {2 * $high + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

test eye-gain {inverted gain of 2 with no ISI opens by 2 times the 50 mV swing} -body {
    # the source swings 100 mV open-circuit, twice the incident swing
    lassign [synthetic_eye -1.0 0.0 100e-12] times values
    set opening [dict get [eye::measure $times $values 1] opening]
    expr {20.0 * log10($opening / 0.05)}
} -match near -result {6.0206 0.01}

test eye-echo {an echo of a quarter of the main tap closes the eye to 0.75} -body {
    lassign [synthetic_eye -0.5 0.125 60e-12] times values
    set opening [dict get [eye::measure $times $values 1] opening]
    expr {$opening / 0.1}
} -match near -result {0.375 0.005}

test eye-polarity {the wrong polarity reads a closed eye} -body {
    lassign [synthetic_eye 1.0 0.0 100e-12] times values
    expr {[dict get [eye::measure $times $values 1] opening] < 0}
} -result 1

test eye-coarse {a table coarser than 2 ps fails} -body {
    eye::measure {0 5e-12 10e-12} {0 0 0}
} -returnCodes error -match glob -result {*linearized*}

test table-garbled {a garbled table fails with its line number} -body {
    table::read [file join $::cases garbled.dat] 3
} -returnCodes error -match glob -result {*line 3: 'garbage' is not a number}

test table-missing {a missing table fails} -body {
    table::read [file join $::cases none.dat]
} -returnCodes error -match glob -result {*no file*}

# P1dB on a cubic amplifier: y = a1 x - a3 x^3 at 10 GHz
proc synthetic_compressor {a1 a3} {
    set times {}
    set sources {}
    set loads {}
    set omega [expr {2 * acos(-1) * 10e9}]
    for {set i 0} {$i < 32000} {incr i} {
        set time [expr {$i * 1e-12}]
        set k [expr {$i / 2000}]
        # open-circuit amplitude for -20 + k dBm available
        set amplitude [expr {sqrt(0.4 * pow(10.0, (-20.0 + $k) / 10.0))}]
        set source [expr {$amplitude * sin($omega * $time)}]
        set incident [expr {$source / 2.0}]
        lappend times $time
        lappend sources $source
        lappend loads [expr {$a1 * $incident - $a3 * $incident * $incident * $incident}]
    }
    return [list $times $sources $loads]
}

test p1db-cubic {output P1dB of a cubic with a1 = 3, a3 = 20} -body {
    lassign [synthetic_compressor 3.0 20.0] times sources loads
    p1db::compression [p1db::sweep $times $sources $loads]
} -match near -result [list [expr {10 * log10(pow(3.0 * sqrt(0.145 * 3.0 / 20.0) * pow(10, -0.05), 2) / 100.0 / 1e-3)}] 0.3]

test p1db-gain {small-signal gain of the cubic is 20 log 3} -body {
    lassign [synthetic_compressor 3.0 20.0] times sources loads
    lassign [lindex [p1db::sweep $times $sources $loads] 0] pin pout
    expr {$pout - $pin}
} -match near -result {9.54 0.05}

test p1db-linear {a linear amplifier never compresses, which fails} -body {
    lassign [synthetic_compressor 3.0 0.0] times sources loads
    p1db::compression [p1db::sweep $times $sources $loads]
} -returnCodes error -match glob -result {*before 1 dB compression*}

cleanupTests
