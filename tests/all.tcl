# Runs every tests/*.test file in its own tclsh and closes with the line
# 'N passed, N failed'. A case named in tests/misses is a listed miss: it is
# printed, and does not fail the run.

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set handle [open [file join $here misses]]
    foreach line [split [read $handle] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line ne ""} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

file mkdir [file join [pwd] build tests]
set passed 0
set failed {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file -tmpdir [file join [pwd] build tests] 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $file]
        continue
    }
    incr passed $pass
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    foreach {line name} $names {
        lappend failed $name
    }
    if {[llength $names] / 2 != $fail || [regexp {Test file error} $output]} {
        lappend broken [file tail $file]
    }
}

foreach name $failed {
    puts [expr {$name in $misses ? "listed miss: $name" : "FAILED: $name"}]
}
foreach file $broken {
    puts "BROKEN: $file did not run to its end"
}
puts "$passed passed, [expr {[llength $failed] + [llength $broken]}] failed"
set unlisted [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]
exit [expr {[llength $unlisted] + [llength $broken] > 0}]
