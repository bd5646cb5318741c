# Tests of flow/figures.tcl on flow folders written here
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc corner_report {corner setup hold} {
    return "corner $corner\nsetup_slack_ns $setup\nhold_slack_ns $hold\nStartpoint: TRIM1\nPath Type: max\n\nStartpoint: TRIM0\nPath Type: min\n"
}

proc drc_database {rules} {
    set text "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n"
    append text "  <category>\n   <name>M1.b</name>\n   <description>Min. Metal1 space or notch = 0.18</description>\n  </category>\n"
    append text "  <category>\n   <name>M1.j</name>\n   <description>Min. global Metal1 density \[%\] = 35.00</description>\n  </category>\n"
    append text "  <category>\n   <name>AFil.g2/g3</name>\n   <description>Activ coverage ratio for any 800 x 800 um2 chip area \[%\] = 25.00 .. 65.00</description>\n  </category>\n"
    append text " </categories>\n <items>\n"
    foreach rule $rules {
        append text "  <item>\n   <category>'$rule'</category>\n   <cell>trim_decoder</cell>\n  </item>\n"
    }
    append text " </items>\n</report-database>\n"
    return $text
}

# a flow folder: dict of slack and violations, then files to drop or garble
proc flow_folder {name args} {
    set options [dict merge {slow {1.5 2.5} fast {3.0 0.7} route 0 drc {M1.j AFil.g2/g3}} $args]
    set work [file join [temporaryDirectory] $name]
    file delete -force $work
    set reports $work/reports/ihp-sg13g2/trim_decoder/base
    set logs $work/logs/ihp-sg13g2/trim_decoder/base
    foreach corner {slow fast} {
        write $reports/6_finish_$corner.rpt [corner_report $corner {*}[dict get $options $corner]]
    }
    write $logs/5_2_route.json "{\n\t\"detailedroute__route__net\": 11,\n\t\"detailedroute__route__drc_errors\": [dict get $options route]\n}\n"
    write $reports/6_drc.lyrdb [drc_database [dict get $options drc]]
    return $work
}

proc figures {work} {
    set code [catch {exec [info nameofexecutable] [file join $::root flow figures.tcl] $work 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

test flow-met {worst of setup and hold at each corner, density markers left out} -body {
    lassign [figures [flow_folder met]] code output
    list $code [figure $output slack_slow_ns] [figure $output slack_fast_ns] [figure $output violations]
} -result {0 1.5000 0.7000 0}

test flow-order {the worse of setup and hold is taken in either order} -body {
    lassign [figures [flow_folder order slow {2.5 1.5} fast {0.7 3.0}]] code output
    list $code [figure $output slack_slow_ns] [figure $output slack_fast_ns]
} -result {0 1.5000 0.7000}

test flow-negative {a negative slack is printed as it is} -body {
    lassign [figures [flow_folder negative fast {0.4 -0.0123}]] code output
    list $code [figure $output slack_fast_ns]
} -result {0 -0.0123}

test flow-violations {router errors and rule markers add up} -body {
    lassign [figures [flow_folder violations route 2 drc {M1.b M1.j M1.b}]] code output
    list $code [figure $output violations]
} -result {0 4}

test flow-missing-report {a missing corner report fails} -body {
    set work [flow_folder missing]
    file delete $work/reports/ihp-sg13g2/trim_decoder/base/6_finish_fast.rpt
    lassign [figures $work] code output
    list $code [regexp {slack_slow_ns =} $output]
} -result {1 0}

test flow-garbled-slack {a slack that is no number fails} -body {
    lassign [figures [flow_folder garbled slow {abc 2.5}]] code output
    set code
} -result 1

test flow-unconstrained {a report with no timed path fails} -body {
    set work [flow_folder unconstrained]
    write $work/reports/ihp-sg13g2/trim_decoder/base/6_finish_slow.rpt "corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 1.0\nNo paths found.\n"
    lassign [figures $work] code output
    set code
} -result 1

test flow-garbled-route {a router log with no violation count fails} -body {
    set work [flow_folder route]
    write $work/logs/ihp-sg13g2/trim_decoder/base/5_2_route.json "\{\"detailedroute__route__net\": 11"
    lassign [figures $work] code output
    set code
} -result 1

test flow-truncated-drc {a DRC report cut short fails} -body {
    set work [flow_folder truncated]
    set path $work/reports/ihp-sg13g2/trim_decoder/base/6_drc.lyrdb
    set text [drc_database {M1.b}]
    write $path [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [figures $work] code output
    set code
} -result 1

cleanupTests
