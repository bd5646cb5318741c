# Tests of tb/logic.tcl: a clean run, and runs that must fail with no figure
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc logic {work args} {
    set code [catch {exec env {*}$args [info nameofexecutable] [file join $::root tb logic.tcl] $work 2>@1} output]
    return [list $code $output]
}

test logic-clean {every bench passes on the RTL and the netlist} -body {
    lassign [logic [file join [temporaryDirectory] logic_clean]] code output
    list $code [regexp -line -all {^trim_decoder\S+: \d+ checks, 0 failures$} $output] [regexp -line {^failures = 0$} $output]
} -result {0 4 1}

test logic-no-kit {cell models that are missing fail with no figure} -body {
    lassign [logic [file join [temporaryDirectory] logic_nokit] PDK_ROOT=/nonexistent/nokit] code output
    list $code [regexp {failures =} $output]
} -result {1 0}

cleanupTests
