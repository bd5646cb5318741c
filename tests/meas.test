# Tests of the Tcl measurements on inputs with known answers
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach file {touchstone rf table prbs eye p1db startup op} {
    source [file join $root meas $file.tcl]
}
source [file join $root meas sparam.tcl]

proc case {name} {
    return [touchstone::read [file join $::cases $name]]
}

# a clean ngspice log, which every post checks before it reads its data
proc clean_log {folder} {
    file copy -force [file join $::cases run_gmin.log] [file join $folder run.log]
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
    foreach {code name} {00 lowpass.s2p 01 line.s2p 10 lowpass_8g.s2p 11 unstable.s2p} {
        file copy -force [file join $::cases $name] [file join $folder sparam_c$code.s2p]
    }
    clean_log $folder
    set other [makeDirectory sparam_codes_reversed]
    foreach {code name} {00 lowpass.s2p 01 unstable.s2p 10 lowpass_8g.s2p 11 line.s2p} {
        file copy -force [file join $::cases $name] [file join $other sparam_c$code.s2p]
    }
    clean_log $other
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
    clean_log $folder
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

# P1dB on synthetic amplifiers at 10 GHz, stepped as the bench steps
set bench_levels {-30 -25 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0}

# output as a function of the incident wave, 2 ns a level, 1 ps sampling,
# up to and including the end of the last level as the bench's run does
proc synthetic_amplifier {levels transfer {settling {}}} {
    set times {}
    set sources {}
    set loads {}
    set omega [expr {2 * acos(-1) * 10e9}]
    set last [expr {[llength $levels] - 1}]
    set per_step [expr {round($p1db::step_time / 1e-12)}]
    for {set i 0} {$i <= $per_step * [llength $levels]} {incr i} {
        set time [expr {$i * 1e-12}]
        set level [lindex $levels [expr {min($i / $per_step, $last)}]]
        # open-circuit amplitude for the available power in dBm
        set amplitude [expr {sqrt(0.4 * pow(10.0, $level / 10.0))}]
        set source [expr {$amplitude * sin($omega * $time)}]
        set load [apply $transfer [expr {$source / 2.0}]]
        if {$settling ne ""} {
            set load [expr {$load * [apply $settling $time]}]
        }
        lappend times $time
        lappend sources $source
        lappend loads $load
    }
    return [list $times $sources $loads]
}

proc synthetic_compressor {a1 a3} {
    synthetic_amplifier $::bench_levels [list x "expr {$a1 * \$x - $a3 * \$x * \$x * \$x}"]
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

# A tanh stage, y = 0.6 tanh(3 x / 0.6), compresses softly, and the -13 dBm
# step is already 0.26 dB down. Its fundamental is summed over one period, and the
# 1 dB point is found by bisection, apart from the code under test.
set tanh_stage {x {expr {0.6 * tanh(3.0 * $x / 0.6)}}}

proc tanh_fundamental {amplitude} {
    set sum 0.0
    set count 4096
    for {set i 0} {$i < $count} {incr i} {
        set angle [expr {2 * acos(-1) * $i / $count}]
        set sum [expr {$sum + 0.6 * tanh(3.0 * $amplitude * sin($angle) / 0.6) * sin($angle)}]
    }
    return [expr {2.0 * $sum / $count}]
}

proc tanh_p1db_dbm {} {
    set low 1e-3
    set high 1.0
    set target [expr {pow(10, -0.05)}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[tanh_fundamental $middle] / (3.0 * $middle) > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set output [tanh_fundamental $low]
    return [expr {10 * log10($output * $output / 100.0 / 1e-3)}]
}

test p1db-tanh {output P1dB of the tanh stage from the -30 dBm reference} -body {
    lassign [synthetic_amplifier $bench_levels $tanh_stage] times sources loads
    p1db::compression [p1db::sweep $times $sources $loads]
} -match near -result [list [tanh_p1db_dbm] 0.1]

test p1db-tanh-gain {the reference gain is the small-signal 20 log 3} -body {
    lassign [synthetic_amplifier $bench_levels $tanh_stage] times sources loads
    lindex [p1db::reference [p1db::sweep $times $sources $loads]] 1
} -match near -result {9.542 0.02}

test p1db-tanh-descending {the lowest step is the reference in either order} -body {
    lassign [synthetic_amplifier $bench_levels $tanh_stage] times sources loads
    set rising [p1db::compression [p1db::sweep $times $sources $loads]]
    lassign [synthetic_amplifier [lreverse $bench_levels] $tanh_stage] times sources loads
    set points [p1db::sweep $times $sources $loads]
    list [format %.2f [lindex [p1db::reference $points] 0]] [expr {abs([p1db::compression $points] - $rising) < 0.001}]
} -result {-30.00 1}

test p1db-tanh-first-step {a reference taken from the compressed -13 dBm step reads 0.5 dB high or more} -setup {
    set saved $p1db::margin
    set p1db::margin 0.0
} -body {
    lassign [synthetic_amplifier [lrange $bench_levels 2 end] $tanh_stage] times sources loads
    expr {[p1db::compression [p1db::sweep $times $sources $loads]] - [tanh_p1db_dbm] > 0.5}
} -cleanup {
    set p1db::margin $saved
} -result 1

test p1db-tanh-close-reference {a reference within 15 dB of compression fails} -body {
    lassign [synthetic_amplifier [lrange $bench_levels 2 end] $tanh_stage] times sources loads
    p1db::compression [p1db::sweep $times $sources $loads]
} -returnCodes error -match glob -result {*reference step at -13.0 dBm lies only*}

test p1db-unsettled {a first step still settling fails} -body {
    lassign [synthetic_amplifier $bench_levels $tanh_stage {t {expr {1.0 - 0.5 * exp(-$t / 1e-9)}}}] times sources loads
    p1db::compression [p1db::sweep $times $sources $loads]
} -returnCodes error -match glob -result {*has not settled*}

test p1db-swapped {swapped source and load columns never compress, which fails} -body {
    lassign [synthetic_amplifier $bench_levels $tanh_stage] times sources loads
    p1db::compression [p1db::sweep $times $loads $sources]
} -returnCodes error -match glob -result {*before 1 dB compression*}

test p1db-short {a run of two steps fails} -body {
    lassign [synthetic_amplifier {-30 -25} $tanh_stage] times sources loads
    p1db::sweep $times $sources $loads
} -returnCodes error -match glob -result {*only 2 steps*}

test p1db-missing {a run folder with no table fails} -setup {
    set folder [makeDirectory p1db_empty]
    clean_log $folder
} -body {
    p1db::main $folder
} -cleanup {
    removeDirectory p1db_empty
} -returnCodes error -match glob -result {*no file*p1db.dat}

# Start-up settling on synthetic runs: IREF ramps in from 1.0 to 1.1 us, and
# a first-order signal with time constant tau settles to 1 % in tau ln 100.
proc startup_run {folder end signals} {
    set names [list time iref_ua {*}[dict keys $signals]]
    set lines [list [join $names " "]]
    for {set i 0} {$i * 5e-9 <= $end * 1.000001} {incr i} {
        set time [expr {$i * 5e-9}]
        set iref [expr {100.0 * min(max(($time - 1.0e-6) / 100e-9, 0.0), 1.0)}]
        set after [expr {max($time - 1.1e-6, 0.0)}]
        set row [list $time $iref]
        foreach body [dict values $signals] {
            lappend row [apply [list t $body] $after]
        }
        lappend lines [join $row " "]
    }
    set handle [open [file join $folder startup.dat] w]
    puts $handle [join $lines \n]
    close $handle
    clean_log $folder
}

proc startup_figure {folder name} {
    set text [capture startup::main $folder]
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

set rising {expr {0.85 * (1.0 - exp(-$t / 0.7e-6))}}
set falling {expr {0.6 * (1.0 + exp(-$t / 0.35e-6))}}

test startup-rising {a rise with tau 0.7 us settles 3224 ns after IREF arrives} -setup {
    set folder [makeDirectory startup_rising]
    startup_run $folder 15.1e-6 [dict create vgt_v $rising]
} -body {
    startup_figure $folder settle_ns
} -cleanup {
    removeDirectory startup_rising
} -match near -result {3223.6 5}

test startup-worst {the slower signal sets the figure in either column order} -setup {
    set folder [makeDirectory startup_order]
} -body {
    set result {}
    foreach order [list [dict create vgt_v $rising vbn_v $falling] [dict create vbn_v $falling vgt_v $rising]] {
        startup_run $folder 15.1e-6 $order
        lappend result [expr {round([startup_figure $folder settle_ns])}] [expr {round([startup_figure $folder settle_vbn_ns])}]
    }
    set result
} -cleanup {
    removeDirectory startup_order
} -result {3224 1612 3224 1612}

test startup-short {a run that ends before the signal is still fails} -setup {
    set folder [makeDirectory startup_short]
    startup_run $folder 5.1e-6 [dict create vgt_v $rising]
} -body {
    startup::main $folder
} -cleanup {
    removeDirectory startup_short
} -returnCodes error -match glob -result {*vgt_v*last fifth of the run}

test startup-ringing {a signal that keeps ringing within the band fails} -setup {
    set folder [makeDirectory startup_ringing]
    startup_run $folder 15.1e-6 [dict create vbn_v {expr {0.6 * (1.0 + 0.004 * sin(2e7 * $t) * ($t < 13e-6))}}]
} -body {
    startup::main $folder
} -cleanup {
    removeDirectory startup_ringing
} -returnCodes error -match glob -result {*vbn_v still moves*}

test startup-no-iref {a run in which IREF never arrives fails} -setup {
    set folder [makeDirectory startup_no_iref]
    startup_run $folder 15.1e-6 [dict create vgt_v $rising]
    set handle [open [file join $folder startup.dat]]
    set text [read $handle]
    close $handle
    set lines [lmap line [split [string trim $text] \n] {
        expr {[string is double -strict [lindex $line 0]] ? [lreplace $line 1 1 0.0] : $line}
    }]
    set handle [open [file join $folder startup.dat] w]
    puts $handle [join $lines \n]
    close $handle
} -body {
    startup::main $folder
} -cleanup {
    removeDirectory startup_no_iref
} -returnCodes error -match glob -result {*IREF is zero*never arrives}

test startup-zero {a signal that ends at zero has no band, which fails} -setup {
    set folder [makeDirectory startup_zero]
    startup_run $folder 15.1e-6 [dict create vrd2_v {expr {0.0}}]
} -body {
    startup::main $folder
} -cleanup {
    removeDirectory startup_zero
} -returnCodes error -match glob -result {*vrd2_v ends at zero*}

test startup-columns {a table without the IREF column fails} -setup {
    set folder [makeDirectory startup_columns]
    clean_log $folder
    set handle [open [file join $folder startup.dat] w]
    puts $handle "time vgt_v\n0 0\n1e-6 0.5\n2e-6 0.8"
    close $handle
} -body {
    startup::main $folder
} -cleanup {
    removeDirectory startup_columns
} -returnCodes error -match glob -result {*not time, iref_ua*}

test startup-missing {a run folder with no table fails} -setup {
    set folder [makeDirectory startup_empty]
    clean_log $folder
} -body {
    startup::main $folder
} -cleanup {
    removeDirectory startup_empty
} -returnCodes error -match glob -result {*no file*startup.dat}

# Saturation margin

proc op_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test op-worst {the comp tail at code 11 holds the least margin, 40 mV} -body {
    lassign [op::worst [op::devices [op_text op_tables.log]] 1.2] margin code model
    list [format %.4f $margin] $code $model
} -result {0.0400 11 xdut.xcore.xcomp2.x}

test op-order {the same tables with the codes reversed give the same device} -body {
    set text [op_text op_tables.log]
    set blocks [regexp -all -inline {(?n)trim code \d\d\n(?:(?!trim code).*\n?)*} $text]
    lassign [op::worst [op::devices [join [lreverse $blocks] \n]] 1.2] margin code model
    list [format %.4f $margin] $code $model
} -result {0.0400 11 xdut.xcore.xcomp2.x}

test op-switch {a switch at the rail is left out, and is judged when the rail is higher} -body {
    set text [op_text op_tables.log]
    list [format %.4f [lindex [op::worst [op::devices $text] 1.2] 0]] \
        [format %.4f [lindex [op::worst [op::devices $text] 1.5] 0]]
} -result {0.0400 -0.5900}

test op-rf-model {a device on the RF model (the NQS build of PSP) is judged too} -body {
    set text [op_text op_tables.log]
    append text {
trim code 10

 PSPNQS103VA: A simulator independent device loaded with OSDI
     device n.xdut.xcore.xgain
      model xdut.xcore.xgain3.x
        vds              0.310000
       vdss              0.300000
        vgs              0.800000
        ids            0.00600000
          w                 2e-06
          l               1.3e-07
}
    lassign [op::worst [op::devices $text] 1.2] margin code model
    list [format %.4f $margin] $code $model
} -result {0.0100 10 xdut.xcore.xgain3.x}

proc replica_table {width} {
    return "
trim code 10

 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xcore.x17
      model xdut.xcore.x17:sg13g2_lv_pmos
        vds              0.067000
       vdss              0.250000
        vgs              0.550000
        ids            0.00006000
          w              $width
          l               1.3e-07
"
}

test op-replica {a servo replica PMOS in triode is left out, and a PMOS of another width is judged} -body {
    set text [op_text op_tables.log]
    list [format %.4f [lindex [op::worst [op::devices "$text[replica_table 1.5e-06]"] 1.2] 0]] \
        [format %.4f [lindex [op::worst [op::devices "$text[replica_table 2e-06]"] 1.2] 0]]
} -result {0.0400 -0.1830}

test op-report {the post prints the margin in mV} -setup {
    set folder [makeDirectory op_run]
    set handle [open [file join $folder run.log] w]
    puts $handle "[op_text run_gmin.log]\n[op_text op_tables.log]"
    close $handle
} -body {
    capture op::main $folder 1.2
} -cleanup {
    removeDirectory op_run
} -match glob -result {*sat_margin_mv = 40.00*}

test op-same-codes {two codes with the same tables fail, as after a failed op} -body {
    set text [op_text op_tables.log]
    set code10 [string range $text [string first "trim code 10" $text] [string first "trim code 11" $text]-1]
    set head [string range $text 0 [string first "trim code 11" $text]-1]
    op::distinct [op::devices "$head[string map {"trim code 10" "trim code 11"} $code10]"]
} -returnCodes error -match glob -result {*trim codes 10 and 11 are identical*}

test op-garbled {a MOS table with a word for a number fails with its line} -body {
    op::devices [string map {0.350000 abc} [op_text op_tables.log]]
} -returnCodes error -match glob -result {*'abc' on line*}

test op-short-row {a row with a value missing fails} -body {
    op::devices [string map {"0.290000              0.400000" "0.290000"} [op_text op_tables.log]]
} -returnCodes error -match glob -result {*should hold vds*}

test op-missing-code {tables without code 11 fail} -body {
    set text [op_text op_tables.log]
    op::worst [op::devices [string range $text 0 [string first "trim code 11" $text]-1]] 1.2
} -returnCodes error -match glob -result {*no device table for trim code 11*}

test op-missing {a run folder with no log fails} -setup {
    set folder [makeDirectory op_empty]
} -body {
    op::main $folder 1.2
} -cleanup {
    removeDirectory op_empty
} -returnCodes error -match glob -result {*no *run.log}

cleanupTests
