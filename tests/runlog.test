# Tests of the run-log check that every post makes
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas runlog.tcl]

# The logs are ngspice's output on this machine with the OSDI debug lines
# left out:
#   run_gmin.log      sparam, tt, extracted: four sp analyses, each with a
#                     gmin-stepped operating point
#   run_newton.log    gain_cell, tt, schematic: an op and three ac analyses,
#                     each operating point by Newton alone
#   run_failed.log    a copy of the gain_cell run with a node that has no
#                     consistent solution from the second ac on, so that both
#                     later ac analyses fail
#   run_fallback.log  a copy of the sparam run, tt, extracted, given 'optran 0
#                     0 0 1n 10n 0' from code 01 on: codes 01 to 11 take the
#                     transient operating point, which ends after 10 ns with
#                     the amplifier not yet biased (S21 at 1 GHz of -43.7 dB)

proc log_folder {name {text {}}} {
    set folder [makeDirectory $name]
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# the lines of the failed run that fail a log on their own
proc failure_lines {} {
    set lines {}
    foreach line [split [case_text run_failed.log] \n] {
        foreach pattern $::runlog::failures {
            if {[regexp -nocase -- $pattern $line] && $line ni $lines} {
                lappend lines $line
            }
        }
    }
    return $lines
}

# exit status of a post run as signoff runs it, and the figures that it printed
proc post {script folder} {
    set command [list [info nameofexecutable] [file join $::root meas $script] $folder 2> [file join $folder post.err]]
    set status [catch {exec {*}$command} output]
    set figures [regexp -all -inline -line {^\w+ = \S+$} $output]
    return [list [expr {$status ? "fails" : "passes"}] [llength $figures]]
}

test runlog-gmin {a gmin-stepped operating point passes, and the four analyses are counted} -setup {
    set folder [log_folder gmin [case_text run_gmin.log]]
} -body {
    runlog::check $folder
} -cleanup {
    removeDirectory gmin
} -result 4

test runlog-newton {an operating point found by Newton alone passes} -setup {
    set folder [log_folder newton [case_text run_newton.log]]
} -body {
    expr {[runlog::check $folder] > 0}
} -cleanup {
    removeDirectory newton
} -result 1

test runlog-failed {a failed ac analysis fails at the fallback's first line} -setup {
    set folder [log_folder failed [case_text run_failed.log]]
} -body {
    runlog::check $folder
} -cleanup {
    removeDirectory failed
} -returnCodes error -match glob -result {*line *: Note: Transient op started}

test runlog-failed-lines {each failure line of the failed run fails a clean log on its own} -body {
    set verdicts {}
    foreach line [failure_lines] {
        set folder [log_folder one_line "[case_text run_gmin.log]$line\n"]
        lappend verdicts [catch {runlog::check $folder}]
        removeDirectory one_line
    }
    list [expr {[llength $verdicts] >= 5}] [lsort -unique $verdicts]
} -result {1 1}

test runlog-failed-reported {the failed run holds the lines that the post names} -body {
    set text [case_text run_failed.log]
    lmap phrase {{Transient op failed, timestep too small} {AC operating point failed} {ac simulation(s) aborted}} {
        expr {[string first $phrase $text] >= 0}
    }
} -result {1 1 1}

test runlog-fallback {an operating point that converged only by the transient fallback fails} -setup {
    set folder [log_folder fallback [case_text run_fallback.log]]
} -body {
    runlog::check $folder
} -cleanup {
    removeDirectory fallback
} -returnCodes error -match glob -result {*Transient op started}

test runlog-missing {a run folder with no log fails} -setup {
    set folder [makeDirectory no_log]
} -body {
    runlog::check $folder
} -cleanup {
    removeDirectory no_log
} -returnCodes error -match glob -result {*no file*run.log}

test runlog-garbled {a log of no ngspice run fails} -setup {
    set folder [log_folder garbled [case_text garbled.dat]]
} -body {
    runlog::check $folder
} -cleanup {
    removeDirectory garbled
} -returnCodes error -match glob -result {*not an ngspice log*}

test runlog-cut {a log that ends inside the control section fails} -setup {
    set text [case_text run_gmin.log]
    set folder [log_folder cut [string range $text 0 [string last "No. of Data Rows" $text]-1]]
} -body {
    runlog::check $folder
} -cleanup {
    removeDirectory cut
} -returnCodes error -match glob -result {*ends before the control section did}

test runlog-no-analysis {a log with no analysis fails} -setup {
    set folder [log_folder idle "\nCircuit: * idle\n\nNote: Simulation executed from .control section \n"]
} -body {
    runlog::check $folder
} -cleanup {
    removeDirectory idle
} -returnCodes error -match glob -result {*holds no analysis}

# two codes' data files
test distinct-identical {two codes' files with the same data fail, though wrs2p stamped them at different times} -setup {
    set folder [makeDirectory identical]
    set text [case_text lowpass.s2p]
    foreach code {00 01} {
        set handle [open [file join $folder sparam_c$code.s2p] w]
        puts $handle "!Generated by ngspice at 17:08:3$code\n$text"
        close $handle
    }
    file copy -force [file join $cases line.s2p] [file join $folder sparam_c10.s2p]
} -body {
    runlog::distinct [lmap code {10 00 01} {file join $folder sparam_c$code.s2p}]
} -cleanup {
    removeDirectory identical
} -returnCodes error -match glob -result {runlog: sparam_c00.s2p and sparam_c01.s2p hold the same data*}

test distinct-different {files that differ pass} -body {
    runlog::distinct [lmap name {lowpass.s2p lowpass_8g.s2p line.s2p unstable.s2p} {file join $cases $name}]
} -result {}

# the posts as signoff runs them
proc sparam_folder {name log files} {
    set folder [log_folder $name [case_text $log]]
    foreach code {00 01 10 11} file $files {
        file copy -force [file join $::cases $file] [file join $folder sparam_c$code.s2p]
    }
    return $folder
}

test post-sparam-clean {the sparam post prints its figures after a clean run} -setup {
    set folder [sparam_folder clean run_gmin.log {lowpass.s2p line.s2p lowpass_8g.s2p unstable.s2p}]
} -body {
    post sparam.tcl $folder
} -cleanup {
    removeDirectory clean
} -result {passes 17}

test post-sparam-failed {after a failed analysis the sparam post fails and prints no figure} -setup {
    set folder [sparam_folder failed run_failed.log {lowpass.s2p line.s2p lowpass_8g.s2p unstable.s2p}]
} -body {
    post sparam.tcl $folder
} -cleanup {
    removeDirectory failed
} -result {fails 0}

test post-sparam-identical {two codes' identical files fail the sparam post, which prints no figure} -setup {
    set folder [sparam_folder identical run_gmin.log {lowpass.s2p lowpass.s2p lowpass_8g.s2p unstable.s2p}]
} -body {
    post sparam.tcl $folder
} -cleanup {
    removeDirectory identical
} -result {fails 0}

test post-every {every post fails on the failed run and on the fallback, and prints no figure} -setup {
    set saved [array get ::env SIGNOFF_VDD]
    set ::env(SIGNOFF_VDD) 1.2
} -body {
    set verdicts {}
    foreach log {run_failed.log run_fallback.log} {
        foreach script {sparam.tcl p1db.tcl eye.tcl startup.tcl op.tcl noise.tcl overdrive.tcl runlog.tcl} {
            set folder [log_folder every [case_text $log]]
            lappend verdicts [post $script $folder]
            removeDirectory every
        }
    }
    lsort -unique $verdicts
} -cleanup {
    unset ::env(SIGNOFF_VDD)
    array set ::env $saved
} -result {{fails 0}}

test post-runlog-clean {the check alone passes a clean run and prints no figure} -setup {
    set folder [log_folder alone [case_text run_newton.log]]
} -body {
    post runlog.tcl $folder
} -cleanup {
    removeDirectory alone
} -result {passes 0}

cleanupTests
