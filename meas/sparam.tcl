# Post of the sparam bench: reads the four trim codes' Touchstone files from
# the run folder and prints the small-signal figures.
#   tclsh meas/sparam.tcl [FOLDER]   reads FOLDER/run.log and FOLDER/sparam_c*.s2p

set here [file dirname [file normalize [info script]]]
source [file join $here touchstone.tcl]
source [file join $here rf.tcl]
source [file join $here runlog.tcl]

proc main {folder} {
    runlog::check $folder
    set codes {00 01 10 11}
    foreach code $codes {
        set data($code) [touchstone::read [file join $folder sparam_c$code.s2p]]
    }
    runlog::distinct [lmap code $codes {file join $folder sparam_c$code.s2p}]

    # default code 10
    set main $data(10)
    set bandwidth [rf::bandwidth $main]
    set plain [rf::bandwidth $data(00)]
    puts [format "s21_1g_db = %.4f" [rf::s21_db_at $main 1e9]]
    puts [format "bw_ghz = %.4f" [expr {$bandwidth / 1e9}]]
    puts [format "bw00_ghz = %.4f" [expr {$plain / 1e9}]]
    puts [format "bw_boost_pct = %.3f" [expr {100.0 * ($bandwidth / $plain - 1.0)}]]
    puts [format "s11_max_db = %.4f" [rf::worst_db $main s11 0.5e9 10e9]]
    puts [format "s22_max_db = %.4f" [rf::worst_db $main s22 0.5e9 10e9]]
    lassign [rf::group_delays $main] freqs delays
    puts [format "gd_spread_1_15g_ps = %.3f" [expr {1e12 * [rf::spread $freqs $delays 1e9 15e9]}]]

    # stability over every code
    set k {}
    set delta {}
    foreach code $codes {
        lappend k [rf::k_min $data($code)]
        lappend delta [rf::delta_max $data($code)]
        set freqs [dict get $data($code) freq]
        set gains [rf::db_list [dict get $data($code) s21]]
        puts [format "s21_1g_db_c$code = %.4f" [rf::s21_db_at $data($code) 1e9]]
        puts [format "flat_1_15g_db_c$code = %.4f" [rf::spread $freqs $gains 1e9 15e9]]
    }
    puts [format "k_min = %.5f" [tcl::mathfunc::min {*}$k]]
    puts [format "delta_max = %.5f" [tcl::mathfunc::max {*}$delta]]
}

if {[info script] eq $::argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq ""} {
        puts stderr "sparam: no run folder (give one, or set SIGNOFF_DIR)"
        exit 1
    }
    if {[catch {main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
