# Slack at each corner and violations of the routed decoder, read from the
# flow's own reports: tclsh flow/figures.tcl [WORK_FOLDER]
package require json

proc fail {message} {
    puts stderr "flow figures: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/flow"}]]
set reports $work/reports/ihp-sg13g2/trim_decoder/base
set logs $work/logs/ihp-sg13g2/trim_decoder/base

# worst of setup and hold at each corner
foreach corner {slow fast} {
    set text [read_text $reports/6_finish_$corner.rpt]
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack_ns (-?\\d+\\.\\d+)$" $text -> value($check)]} {
            fail "no $check slack in $reports/6_finish_$corner.rpt"
        }
    }
    # An unconstrained design would report no path and an infinite slack.
    foreach type {max min} {
        if {![regexp -line "^Path Type: $type$" $text]} {
            fail "no timed $type path in $reports/6_finish_$corner.rpt"
        }
    }
    set slack($corner) [expr {min($value(setup), $value(hold))}]
}

# detailed router
set metrics [read_text $logs/5_2_route.json]
if {[catch {json::json2dict $metrics} route]} {
    fail "cannot parse $logs/5_2_route.json"
}
if {![dict exists $route detailedroute__route__drc_errors]} {
    fail "no violation count in $logs/5_2_route.json"
}
set router_violations [dict get $route detailedroute__route__drc_errors]
if {![string is integer -strict $router_violations]} {
    fail "violation count '$router_violations' is not a number"
}

# KLayout DRC of the final GDS
# The global density and coverage rules are left out, because they hold for
# a whole chip after fill, never for a 96 um block.
set database [read_text $reports/6_drc.lyrdb]
if {![regexp {<report-database>} $database] || ![regexp {</report-database>} $database]} {
    fail "$reports/6_drc.lyrdb is not a complete KLayout report"
}
set density_rules {}
foreach {- name description} [regexp -all -inline {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $database] {
    if {[regexp -nocase {density|coverage ratio} $description]} {
        lappend density_rules $name
    }
}
set drc_markers 0
set density_markers 0
foreach item [lrange [split [string map {<item> \x01} $database] \x01] 1 end] {
    if {![regexp {<category>'([^']*)'</category>} $item -> rule]} {
        fail "a marker in $reports/6_drc.lyrdb has no rule"
    }
    if {$rule in $density_rules} {
        incr density_markers
    } else {
        incr drc_markers
    }
}

puts "note: $density_markers markers of the chip-level density rules are not counted"
puts [format "slack_slow_ns = %.4f" $slack(slow)]
puts [format "slack_fast_ns = %.4f" $slack(fast)]
puts "violations = [expr {$router_violations + $drc_markers}]"
