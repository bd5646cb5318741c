# Output 1 dB compression from the stepped 10 GHz transient
#   tclsh meas/p1db.tcl [FOLDER]   reads FOLDER/run.log and FOLDER/p1db.dat: time, v(source), v(load)

set here [file dirname [file normalize [info script]]]
source [file join $here table.tcl]
source [file join $here dft.tcl]
source [file join $here runlog.tcl]

namespace eval p1db {
    variable carrier 10e9
    variable step_time 1e-9
    variable steps 16
    # the last half of each step, 5 whole cycles, after the step has settled
    variable window 0.5e-9
    # The lowest step is the small-signal reference. It must lie this far
    # below the input 1 dB point, and the next step must agree with it.
    variable margin 15.0
    variable agreement 0.2
}

# amplitude of the carrier over [from, from + window), which holds whole cycles
proc p1db::amplitude {times values from} {
    variable carrier
    variable window
    return [dft::amplitude $times $values $carrier $from [expr {$from + $window}]]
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

# lowest step by input power, as {pin_dbm gain_db}
proc p1db::reference {points} {
    variable agreement
    set sorted [lsort -real -index 0 $points]
    lassign [lindex $sorted 0] pin pout
    lassign [lindex $sorted 1] pin1 pout1
    set gain [expr {$pout - $pin}]
    set next [expr {$pout1 - $pin1}]
    if {abs($gain - $next) > $agreement} {
        error [format "p1db: the gain is %.3f dB at %.1f dBm but %.3f dB at %.1f dBm, so the reference step is not small-signal or has not settled" $gain $pin $next $pin1]
    }
    return [list $pin $gain]
}

# output power where the gain first falls 1 dB below the lowest step's gain
proc p1db::compression {points} {
    variable margin
    lassign [reference $points] pin_reference reference
    set previous {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point pin pout
        set loss [expr {$reference - ($pout - $pin)}]
        if {$loss >= 1.0} {
            lassign $previous pin0 pout0 loss0
            set share [expr {(1.0 - $loss0) / ($loss - $loss0)}]
            set pin_1db [expr {$pin0 + $share * ($pin - $pin0)}]
            if {$pin_1db - $pin_reference < $margin} {
                error [format "p1db: the reference step at %.1f dBm lies only %.1f dB below the input 1 dB point, not %.0f" $pin_reference [expr {$pin_1db - $pin_reference}] $margin]
            }
            return [expr {$pout0 + $share * ($pout - $pout0)}]
        }
        set previous [list $pin $pout $loss]
    }
    error "p1db: the gain falls only [format %.2f $loss] dB by [format %.1f $pout] dBm output, so the sweep ends before 1 dB compression"
}

# list of the small-signal gain and the output P1dB of FOLDER/p1db.dat
proc p1db::measure {folder} {
    set data [table::read [file join $folder p1db.dat] 3]
    set points [sweep [table::column $data 0] [table::column $data 1] [table::column $data 2]]
    return [list [lindex [reference $points] 1] [compression $points]]
}

proc p1db::main {folder} {
    runlog::check $folder
    lassign [measure $folder] gain p1db
    puts [format "gain_small_db = %.3f" $gain]
    puts [format "p1db_dbm = %.3f" $p1db]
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
