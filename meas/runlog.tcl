# Check of a bench's ngspice log, shared by every post
#   tclsh meas/runlog.tcl [FOLDER]   checks FOLDER/run.log, for a bench whose deck prints its own figures

namespace eval runlog {
    # ngspice lines that void a run, matched without case. A failed
    # operating point falls back to a transient one, which can report
    # success on a floating or unsettled node, so its start fails the run too.
    variable failures {
        {simulation\(s\) aborted}
        {operating point failed}
        {operating point could not be simulated}
        {solution failed}
        {timestep too small}
        {transient op}
        {^doAnalyses:}
    }
}

# number of analyses in FOLDER/run.log; an error on a failed or missing one
proc runlog::check {folder} {
    variable failures
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "runlog: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set number 0
    foreach line [split $text \n] {
        incr number
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                error "runlog: $path line $number: [string trim $line]"
            }
        }
    }

    # a log cut short or of another program fails as well
    if {![regexp -line {^Circuit: } $text]} {
        error "runlog: $path is not an ngspice log (no Circuit line)"
    }
    set analyses [regexp -all -line {^Doing analysis at TEMP} $text]
    if {!$analyses} {
        error "runlog: $path holds no analysis"
    }
    if {![regexp -line {^Note: Simulation executed from \.control section} $text]} {
        error "runlog: $path ends before the control section did"
    }
    return $analyses
}

# A failed analysis leaves the last plot in place, and wrs2p then writes it
# again under the next code's name. So no two data files of a run may hold
# the same data. Comments after '!' are left out, because wrs2p stamps each
# file with the time.
proc runlog::distinct {paths} {
    set seen {}
    foreach path $paths {
        if {![file exists $path]} {
            error "runlog: no file $path"
        }
        set handle [open $path]
        set data [regsub -all -line {!.*$} [read $handle] ""]
        close $handle
        if {[dict exists $seen $data]} {
            error "runlog: [file tail [dict get $seen $data]] and [file tail $path] hold the same data, so one analysis wrote the other's"
        }
        dict set seen $data $path
    }
}

if {[info script] eq $::argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq ""} {
        puts stderr "runlog: no run folder (give one, or set SIGNOFF_DIR)"
        exit 1
    }
    if {[catch {runlog::check $folder} result]} {
        puts stderr $result
        exit 1
    }
    puts "run.log: $result analyses, none failed"
}
