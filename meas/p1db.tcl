# Output 1 dB compression from the stepped 10 GHz transient
#   tclsh meas/p1db.tcl [FOLDER]   reads FOLDER/p1db.dat: time, v(source), v(load)

set here [file dirname [file normalize [info script]]]
source [file join $here table.tcl]

namespace eval p1db {
    variable carrier 10e9
    variable step_time 2e-9
    variable steps 16
    # the last half of each step, 10 whole cycles, after the step has settled
    variable window 1e-9
}

# amplitude of the carrier over [from, from + window) by a single-bin DFT
proc p1db::amplitude {times values from} {
    variable carrier
    variable window
    set omega [expr {2 * acos(-1) * $carrier}]
    set to [expr {$from + $window}]
    set in_phase 0.0
    set quadrature 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time < $to} {
            set in_phase [expr {$in_phase + $value * cos($omega * $time)}]
            set quadrature [expr {$quadrature + $value * sin($omega * $time)}]
            incr count
        }
    }
    if {$count < 20} {
        error "p1db: $count samples from [format %g $from] s; the run is too short or too coarse"
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / $count}]
}

proc p1db::dbm {amplitude} {
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * 50.0) / 1e-3)}]
}

# list of {pin_dbm pout_dbm}: available input power and output power a step
proc p1db::sweep {times sources loads} {
    variable step_time
    variable steps
    variable window
    set points {}
    for {set k 0} {$k < $steps} {incr k} {
        set from [expr {($k + 1) * $step_time - $window}]
        if {$from + $window > [lindex $times end] * 1.0001} {
            break
        }
        # incident wave of a matched 50 ohm source is half its open-circuit voltage
        set incident [expr {[amplitude $times $sources $from] / 2.0}]
        lappend points [list [dbm $incident] [dbm [amplitude $times $loads $from]]]
    }
    if {[llength $points] < 3} {
        error "p1db: only [llength $points] steps in the run"
    }
    return $points
}

# output power where the gain first falls 1 dB below the first step's gain
proc p1db::compression {points} {
    lassign [lindex $points 0] pin pout
    set reference [expr {$pout - $pin}]
    set previous {}
    foreach point $points {
        lassign $point pin pout
        set loss [expr {$reference - ($pout - $pin)}]
        if {$loss >= 1.0} {
            lassign $previous pin0 pout0 loss0
            set share [expr {(1.0 - $loss0) / ($loss - $loss0)}]
            return [expr {$pout0 + $share * ($pout - $pout0)}]
        }
        set previous [list $pin $pout $loss]
    }
    error "p1db: the gain falls only [format %.2f $loss] dB by [format %.1f $pout] dBm output, so the sweep ends before 1 dB compression"
}

proc p1db::main {folder} {
    set data [table::read [file join $folder p1db.dat] 3]
    set points [sweep [table::column $data 0] [table::column $data 1] [table::column $data 2]]
    lassign [lindex $points 0] pin pout
    puts [format "gain_small_db = %.3f" [expr {$pout - $pin}]]
    puts [format "p1db_dbm = %.3f" [compression $points]]
}

if {[info script] eq $::argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq ""} {
        puts stderr "p1db: no run folder (give one, or set SIGNOFF_DIR)"
        exit 1
    }
    if {[catch {p1db::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
