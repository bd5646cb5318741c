# Eye opening at the load over the incident swing, at the best sampling phase
#   tclsh meas/eye.tcl [FOLDER]   reads FOLDER/run.log and FOLDER/eye.dat: time, v(pattern), v(load)

set here [file dirname [file normalize [info script]]]
source [file join $here table.tcl]
source [file join $here prbs.tcl]
source [file join $here runlog.tcl]

namespace eval eye {
    # The gain cells are common-source stages, so the amplifier inverts.
    variable invert 1
    variable latest_delay 400e-12
}

# vertical opening for one delay: least 1 level less greatest 0 level
proc eye::opening_at {times values bits delay invert} {
    set unit [expr {1.0 / $::prbs::rate}]
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    set start [lindex $times 0]
    set count [llength $times]
    set low_ones {}
    set high_zeros {}
    for {set k $::prbs::lead} {$k < [llength $bits]} {incr k} {
        set time [expr {($k + 0.5) * $unit + $delay}]
        set index [expr {int(round(($time - $start) / $step))}]
        if {$index >= $count} {
            break
        }
        set value [lindex $values $index]
        if {$invert} {
            set value [expr {-$value}]
        }
        if {[lindex $bits $k]} {
            if {$low_ones eq "" || $value < $low_ones} {set low_ones $value}
        } elseif {$high_zeros eq "" || $value > $high_zeros} {
            set high_zeros $value
        }
    }
    if {$low_ones eq "" || $high_zeros eq ""} {
        error "eye: the waveform ends before a whole pattern is sampled"
    }
    return [expr {$low_ones - $high_zeros}]
}

# dict: opening (V), delay (s)
proc eye::measure {times values {invert 1}} {
    variable latest_delay
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$step <= 0 || $step > 2e-12} {
        error "eye: time step of [format %g $step] s; the table must be linearized to 2 ps or finer"
    }
    set bits [prbs::pattern]
    set best {}
    for {set delay 0.0} {$delay <= $latest_delay} {set delay [expr {$delay + $step}]} {
        set opening [opening_at $times $values $bits $delay $invert]
        if {$best eq "" || $opening > [dict get $best opening]} {
            set best [dict create opening $opening delay $delay]
        }
    }
    return $best
}

proc eye::main {folder} {
    variable invert
    runlog::check $folder
    set data [table::read [file join $folder eye.dat] 3]
    set result [measure [table::column $data 0] [table::column $data 2] $invert]
    set opening [dict get $result opening]
    set incident [expr {$::prbs::swing / 2.0}]
    puts [format "opening_mv = %.3f" [expr {1000.0 * $opening}]]
    puts [format "sample_delay_ps = %.1f" [expr {1e12 * [dict get $result delay]}]]
    if {$opening <= 0} {
        # a closed eye has no opening in dB; this value fails any row
        puts "opening_db = -99"
    } else {
        puts [format "opening_db = %.3f" [expr {20.0 * log10($opening / $incident)}]]
    }
}

if {[info script] eq $::argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq ""} {
        puts stderr "eye: no run folder (give one, or set SIGNOFF_DIR)"
        exit 1
    }
    if {[catch {eye::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
