# Shortest benches at the specification's crossings, written to doc/crossings.rst
#   tclsh scripts/crossings.tcl   (from the project's root, after make views)

set config signoff/crossings/ridgeline.toml
set crossings {slow_cold_high fast_hot_low fast_wcs slow_bcs}
set benches {gain_cell comp_cell bias_gen term_servo termination sparam kick}
set output doc/crossings.rst
set runs build/crossings

proc command_line {bench crossing} {
    global config runs
    return [list signoff sim $config $bench --corner $crossing --samples 0 -j 1 --out $runs/$crossing/$bench]
}

# dict: figures {name value ...}, failure TEXT, missed {row ...}, view TEXT, corner TEXT
proc run {bench crossing} {
    global runs
    set result [dict create figures {} failure "" missed {} view "" corner ""]
    set log [file join $runs $crossing $bench.log]
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    } else {
        set text "no log $log"
    }
    puts $text

    foreach line [split $text \n] {
        if {[regexp "^$bench $crossing: (.*)$" $line -> rest]} {
            set pairs [split [string map {", " \x1f} $rest] \x1f]
            if {[llength [lsearch -all -not -regexp $pairs {^[A-Za-z0-9_]+=\S+$}]]} {
                dict set result failure $rest
            } else {
                foreach pair $pairs {
                    lassign [split $pair =] name value
                    dict set result figures $name $value
                }
            }
        } elseif {[regexp {^row (\S+), (.*)$} $line -> row verdict] && ![string match "met *" $verdict]} {
            if {[regexp {^missed on the \S+: (.*) at \S+$} $verdict -> value]} {
                dict lappend result missed "$row $value"
            } else {
                dict lappend result missed "$row ($verdict)"
            }
        } elseif {[regexp {^Not a sign-off\. (.*); runs in } $line -> view]} {
            dict set result view $view
        }
    }
    if {[dict get $result figures] eq "" && [dict get $result failure] eq ""} {
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
        dict set result failure "no figures, and signoff said: [lindex $lines end]"
    }

    # signoff's deck opens with the corner as it ran
    set deck [file join $runs $crossing $bench spec $bench $crossing run.sp]
    if {[file exists $deck]} {
        set handle [open $deck]
        gets $handle first
        close $handle
        regexp {^\* run at (.*)$} $first -> corner
        dict set result corner $corner
    }
    return $result
}

proc rst_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

# runs, six at a time, one ngspice thread each
set jobs {}
foreach bench $benches {
    foreach crossing $crossings {
        file mkdir [file join $runs $crossing]
        lappend jobs "[join [command_line $bench $crossing]] > [file join $runs $crossing $bench.log] 2>&1"
    }
}
set handle [open [file join $runs jobs] w]
puts $handle [join $jobs \n]
close $handle
catch {exec xargs -P 6 -d \n -n 1 sh -c < [file join $runs jobs]}

set results [dict create]
set failures 0
foreach bench $benches {
    foreach crossing $crossings {
        puts "== [command_line $bench $crossing]"
        set result [run $bench $crossing]
        dict set results $bench $crossing $result
        if {[dict get $result failure] ne ""} {
            incr failures
        }
    }
}

# page
if {[catch {exec git describe --always --dirty} revision]} {
    set revision "unknown"
}
set text {}
lappend text "Crossings" "=========" ""
lappend text "CI runs every row at the four corners of the locked limits. The specification's\
ranges also allow corners that those four do not cross, so each block's\
shortest bench and the whole amplifier's S-parameter and kick benches are\
run once at each of them, outside CI, by ``make crossings``. This page is\
written by that run (scripts/crossings.tcl) from the circuit at revision\
``$revision``. The corners are defined in ``signoff/crossings/ridgeline.toml``,\
which is not among CI's configurations." ""
lappend text "Each table gives the figures that the bench prints, and a range a..b\
is the spread over the trim codes. A row that signoff judges at a crossing\
is listed where it is missed. Rows that the limits set at fewer corners\
(bw_boost, power, the compensation cell's rows, the stretch rows) are judged\
here too, as information. A run that gives no figures is written below its\
table and fails the target, and a missed row does not." ""
lappend text "The block benches (gain_cell, comp_cell, bias_gen) simulate the leaf\
schematics, and term_servo its own. termination, sparam and kick simulate\
the whole amplifier with the project's extraction of da_core (each drawn\
device one instance, capacitance only, make joined), and the trim decoder as\
kit standard-cell transistors. signoff's own line\
below each table names only the cells that it simulated from SPICE." ""

set corner_rows {}
foreach crossing $crossings {
    set corner "not run"
    foreach bench $benches {
        set seen [dict get $results $bench $crossing corner]
        if {$seen ne ""} {
            set corner $seen
            break
        }
    }
    lappend corner_rows [list $crossing $corner]
}
lappend text [rst_table {Crossing {Process, VDD, temperature and passives as run}} $corner_rows] ""

foreach bench $benches {
    lappend text $bench [string repeat - [string length $bench]] ""
    set view ""
    foreach crossing $crossings {
        set seen [dict get $results $bench $crossing view]
        if {$seen ne ""} {
            set view $seen
        }
    }
    set sentence "Each crossing ran ``[string map [list [lindex $crossings 0] CROSSING] [command_line $bench [lindex $crossings 0]]]``."
    if {$view ne ""} {
        append sentence " Netlists, as signoff reports them: [string tolower $view 0 0]."
    }
    lappend text $sentence ""

    set names {}
    foreach crossing $crossings {
        foreach name [dict keys [dict get $results $bench $crossing figures]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set rows {}
    foreach name $names {
        set row [list "``$name``"]
        foreach crossing $crossings {
            set figures [dict get $results $bench $crossing figures]
            lappend row [expr {[dict exists $figures $name] ? [dict get $figures $name] : "--"}]
        }
        lappend rows $row
    }
    set row [list "Rows missed"]
    foreach crossing $crossings {
        set missed [dict get $results $bench $crossing missed]
        lappend row [expr {$missed eq "" ? "none" : [join $missed ", "]}]
    }
    lappend rows $row
    lappend text [rst_table [list Figure {*}$crossings] $rows] ""

    foreach crossing $crossings {
        set failure [dict get $results $bench $crossing failure]
        if {$failure ne ""} {
            lappend text "At $crossing the run failed: $failure" ""
        }
    }
}

set handle [open $output w]
puts -nonewline $handle [join $text \n]
close $handle
puts "crossings: [expr {[llength $benches] * [llength $crossings]}] runs, $failures failed; written to $output"
exit [expr {$failures > 0}]
