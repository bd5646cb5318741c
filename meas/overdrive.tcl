# Maximum input power: the last gain cell's device voltages against the
# thin-oxide rating, from the stepped 10 GHz overdrive transient
#   tclsh meas/overdrive.tcl [FOLDER]   reads FOLDER/run.log and FOLDER/overdrive.dat:
#   time, v(source), v(load), D5, S2 of gain cell 5, VCAS, G5

set here [file dirname [file normalize [info script]]]
source [file join $here table.tcl]
source [file join $here p1db.tcl]
source [file join $here runlog.tcl]

namespace eval overdrive {
    # sg13_lv rating. The kit's model parameters for the low-voltage MOS give
    # 1.5 V as the maximum drain-source voltage, and the process
    # specification (Section 2.1, NMOS) holds VGS at 1.65 V or less. We hold
    # every terminal pair to the lower figure.
    variable rating 1.5
    variable step_time 2e-9
    variable columns 7

    # each voltage as the table columns {plus minus}, with -1 for ground
    variable voltages {
        m2_ds {3 4}
        m2_dg {3 5}
        m2_gs {5 4}
        m1_ds {4 -1}
        m1_dg {4 6}
        m1_gs {6 -1}
    }
}

# list of {pin_dbm {name peak ...}}, one a step: available input power and
# the greatest magnitude of each voltage over the whole step
proc overdrive::steps {table} {
    variable step_time
    variable voltages
    set times [table::column $table 0]
    set sources [table::column $table 1]
    set end [lindex $times end]
    set count [expr {int(floor($end / $step_time * 1.0001))}]
    if {$count < 3} {
        error "overdrive: only $count whole steps in the run"
    }

    set columns {}
    foreach {name pair} $voltages {
        lassign $pair plus minus
        set high [table::column $table $plus]
        if {$minus < 0} {
            dict set columns $name $high
        } else {
            dict set columns $name [lmap a $high b [table::column $table $minus] {expr {$a - $b}}]
        }
    }

    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$k * $step_time - 1e-15}]
        set to [expr {($k + 1) * $step_time - 1e-15}]
        set first [lsearch -sorted -real -bisect $times $from]
        incr first
        set last [lsearch -sorted -real -bisect $times $to]
        set peaks {}
        foreach {name values} $columns {
            set peak 0.0
            foreach value [lrange $values $first $last] {
                set peak [expr {max($peak, abs($value))}]
            }
            dict set peaks $name $peak
        }
        set window_start [expr {($k + 1) * $step_time - $::p1db::window}]
        set incident [expr {[p1db::amplitude $times $sources $window_start] / 2.0}]
        lappend result [list [p1db::dbm $incident] $peaks]
    }
    return $result
}

# dict: pin_max_dbm, the highest step with every voltage within the rating;
# over_dbm, the next step; voltage and peak, the one furthest over there
proc overdrive::limit {steps rating} {
    set previous {}
    foreach step [lsort -real -index 0 $steps] {
        lassign $step pin peaks
        set worst {}
        foreach {name peak} $peaks {
            if {$peak > $rating && ($worst eq "" || $peak > [lindex $worst 1])} {
                set worst [list $name $peak]
            }
        }
        if {$worst ne ""} {
            if {$previous eq ""} {
                error [format "overdrive: %s reaches %.3f V at the lowest step, %.1f dBm" {*}$worst $pin]
            }
            return [dict create pin_max_dbm [lindex $previous 0] over_dbm $pin \
                        voltage [lindex $worst 0] peak [lindex $worst 1]]
        }
        set previous $step
    }
    error [format "overdrive: every voltage stays within %.2f V up to the last step, %.1f dBm, so the sweep ends too low" $rating $pin]
}

proc overdrive::read {path} {
    variable columns
    return [table::read $path $columns]
}

proc overdrive::main {folder} {
    variable rating
    variable step_time
    runlog::check $folder
    set table [read [file join $folder overdrive.dat]]
    set steps [steps $table]

    # input P1dB from the same run
    set ::p1db::steps [llength $steps]
    set ::p1db::step_time $step_time
    set points [p1db::sweep [table::column $table 0] [table::column $table 1] [table::column $table 2]]
    set gain [lindex [p1db::reference $points] 1]
    set p1db_out [p1db::compression $points]
    set p1db_in [expr {$p1db_out - $gain + 1.0}]

    set limit [limit $steps $rating]
    set pin_max [dict get $limit pin_max_dbm]
    puts [format "overdrive: %s reaches %.3f V at %.1f dBm, over the %.2f V rating" \
              [dict get $limit voltage] [dict get $limit peak] [dict get $limit over_dbm] $rating]
    puts [format "gain_small_db = %.3f" $gain]
    puts [format "p1db_in_dbm = %.3f" $p1db_in]
    puts [format "p1db_out_dbm = %.3f" $p1db_out]
    puts [format "pin_max_dbm = %.2f" $pin_max]
    puts [format "pin_max_over_p1db_db = %.2f" [expr {$pin_max - $p1db_in}]]
    foreach step $steps {
        lassign $step pin peaks
        if {$pin == $pin_max} {
            foreach {name peak} $peaks {
                puts [format "%s_at_max_v = %.3f" $name $peak]
            }
        }
    }
}

if {[info script] eq $::argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq ""} {
        puts stderr "overdrive: no run folder (give one, or set SIGNOFF_DIR)"
        exit 1
    }
    if {[catch {overdrive::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
