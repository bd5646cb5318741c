# Start-up settling after a late IREF
#   tclsh meas/startup.tcl [FOLDER]   reads FOLDER/run.log and FOLDER/startup.dat: time, iref_ua, then each watched signal

set here [file dirname [file normalize [info script]]]
source [file join $here table.tcl]
source [file join $here runlog.tcl]

namespace eval startup {
    variable band 0.01
    # The run's last value stands in for the final one, so the last fifth of
    # the time after IREF must move less than a fifth of the band.
    variable tail 0.2
    variable drift 0.002
}

# time at which IREF first reaches 99 % of its last value
proc startup::arrival {times currents} {
    set final [expr {abs([lindex $currents end])}]
    if {$final == 0.0} {
        error "startup: IREF is zero at the end of the run, so it never arrives"
    }
    foreach time $times current $currents {
        if {abs($current) >= 0.99 * $final} {
            return $time
        }
    }
}

# seconds after `from` until the signal stays within the band of its last value
proc startup::settle {name times values from} {
    variable band
    variable tail
    variable drift
    set final [lindex $values end]
    if {$final == 0.0} {
        error "startup: $name ends at zero, so it has no relative band"
    }
    set limit [expr {$band * abs($final)}]

    # last sample outside the band, then the band edge between it and the next
    set settled $from
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        set error [expr {[lindex $values $i] - $final}]
        if {abs($error) > $limit} {
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            set e0 [expr {abs($error)}]
            set e1 [expr {abs([lindex $values $i+1] - $final)}]
            set settled [expr {$t0 + ($t1 - $t0) * ($e0 - $limit) / ($e0 - $e1)}]
            break
        }
    }
    set settled [expr {max($settled, $from)}]

    set end [lindex $times end]
    set tail_start [expr {$end - $tail * ($end - $from)}]
    if {$settled > $tail_start} {
        error [format "startup: %s settles only %.0f ns after IREF, in the last fifth of the run" $name [expr {($settled - $from) * 1e9}]]
    }
    set low $final
    set high $final
    foreach time $times value $values {
        if {$time >= $tail_start} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$high - $low > $drift * abs($final)} {
        error [format "startup: %s still moves %.2f %% over the last fifth of the run" $name [expr {100.0 * ($high - $low) / abs($final)}]]
    }
    return [expr {$settled - $from}]
}

proc startup::main {folder} {
    runlog::check $folder
    set data [table::read [file join $folder startup.dat]]
    set names [dict get $data names]
    if {[llength $names] < 3 || [lindex $names 1] ne "iref_ua"} {
        error "startup: startup.dat has columns '$names', not time, iref_ua and the watched signals"
    }
    set times [table::column $data 0]
    set from [arrival $times [table::column $data 1]]

    set worst 0.0
    for {set i 2} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]
        set values [table::column $data $i]
        set time [settle $name $times $values $from]
        set worst [expr {max($worst, $time)}]
        set short [lindex [split $name _] 0]
        puts [format "%s = %.5g" $name [lindex $values end]]
        puts [format "settle_%s_ns = %.1f" $short [expr {$time * 1e9}]]
    }
    puts [format "settle_ns = %.1f" [expr {$worst * 1e9}]]
}

if {[info script] eq $::argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq ""} {
        puts stderr "startup: no run folder (give one, or set SIGNOFF_DIR)"
        exit 1
    }
    if {[catch {startup::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
