# Tests of the overdrive measurement on synthetic runs with known answers
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas overdrive.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Synthetic run at 10 GHz, four 2 ns steps of -30, -20, -10 and 0 dBm,
# sampled every 25 ps so that the samples land on the carrier's peaks. With
# a step's drain swing A, the voltages are
#   D5 = 1.25 + A s, S2 = 0.65 + 0.3 A s, VCAS = 1.32, G5 = 0.78 - 0.4 A s
# so the peaks are M2 ds 0.6 + 0.7 A, M2 dg 0.07 + A, M2 gs 0.67 + 0.3 A,
# M1 ds 0.65 + 0.3 A, M1 dg 0.13 + 0.7 A and M1 gs 0.78 + 0.4 A.
proc synthetic_run {levels swings} {
    set omega [expr {2 * acos(-1) * 10e9}]
    set last [expr {[llength $levels] - 1}]
    set columns [lrepeat 7 {}]
    for {set i 0} {$i <= 80 * [llength $levels]} {incr i} {
        set time [expr {$i * 25e-12}]
        set k [expr {min($i / 80, $last)}]
        set amplitude [expr {sqrt(0.4 * pow(10.0, [lindex $levels $k] / 10.0))}]
        set swing [lindex $swings $k]
        set s [expr {sin($omega * $time)}]
        set row [list $time [expr {$amplitude * $s}] [expr {0.1 * $amplitude * $s}] \
                     [expr {1.25 + $swing * $s}] [expr {0.65 + 0.3 * $swing * $s}] 1.32 \
                     [expr {0.78 - 0.4 * $swing * $s}]]
        set columns [lmap column $columns value $row {linsert $column end $value}]
    }
    return [dict create names {time source load d5 s2 vcas g5} columns $columns]
}

set levels {-30 -20 -10 0}

test overdrive-power {input power of each step from the source's open-circuit wave} -body {
    lmap step [overdrive::steps [synthetic_run $levels {0.1 0.4 0.8 1.6}]] {
        format %.2f [lindex $step 0]
    }
} -result {-30.00 -20.00 -10.00 0.00}

test overdrive-peaks {peak magnitudes of the six voltages at the top step} -body {
    set peaks [lindex [overdrive::steps [synthetic_run $levels {0.1 0.4 0.8 1.6}]] end 1]
    lmap {name peak} $peaks {format "%s %.3f" $name $peak}
} -result {{m2_ds 1.720} {m2_dg 1.670} {m2_gs 1.150} {m1_ds 1.130} {m1_dg 1.250} {m1_gs 1.420}}

test overdrive-known {M2's drain-source voltage passes 1.5 V at 0 dBm, so -10 dBm is the highest} -body {
    set limit [overdrive::limit [overdrive::steps [synthetic_run $levels {0.1 0.4 0.8 1.6}]] 1.5]
    list [format %.2f [dict get $limit pin_max_dbm]] [format %.2f [dict get $limit over_dbm]] \
        [dict get $limit voltage] [format %.3f [dict get $limit peak]]
} -result {-10.00 0.00 m2_ds 1.720}

test overdrive-gate-first {at small swings M1's gate-source voltage is the highest and sets the limit} -body {
    set limit [overdrive::limit [overdrive::steps [synthetic_run $levels {0.1 0.4 0.5 1.6}]] 0.96]
    list [format %.2f [dict get $limit pin_max_dbm]] [dict get $limit voltage] [format %.3f [dict get $limit peak]]
} -result {-20.00 m1_gs 0.980}

test overdrive-worst-order {the worst voltage is named whichever order the voltages and steps come in} -body {
    set steps {
        {-20.0 {a 1.0 b 1.1}}
        {-10.0 {a 1.6 b 1.8}}
        {-15.0 {a 1.2 b 1.3}}
    }
    set swapped {
        {-10.0 {b 1.8 a 1.6}}
        {-15.0 {b 1.3 a 1.2}}
        {-20.0 {b 1.1 a 1.0}}
    }
    set other {
        {-20.0 {a 1.0 b 1.1}}
        {-10.0 {a 1.9 b 1.7}}
        {-15.0 {a 1.2 b 1.3}}
    }
    lmap case [list $steps $swapped $other] {
        set limit [overdrive::limit $case 1.5]
        list [dict get $limit pin_max_dbm] [dict get $limit voltage]
    }
} -result {{-15.0 b} {-15.0 b} {-15.0 a}}

test overdrive-lowest-step {a voltage over the rating at the lowest step fails} -body {
    overdrive::limit {{-30.0 {a 1.6}} {-20.0 {a 1.7}}} 1.5
} -returnCodes error -match glob -result {*reaches 1.600 V at the lowest step*}

test overdrive-never {a sweep that never reaches the rating fails} -body {
    overdrive::limit [overdrive::steps [synthetic_run $levels {0.1 0.2 0.3 0.4}]] 1.5
} -returnCodes error -match glob -result {*sweep ends too low*}

test overdrive-garbled {a truncated row fails with its line number} -body {
    overdrive::read [file join $cases overdrive_garbled.dat]
} -returnCodes error -match glob -result {*overdrive_garbled.dat line 5 holds 5 values, not 7}

test overdrive-columns {a table of the p1db bench's three columns fails} -body {
    overdrive::read [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*has 3 columns, not 7}

test overdrive-missing {a missing run fails} -body {
    overdrive::main [file join $cases not_there]
} -returnCodes error -match glob -result {*no file*not_there*run.log}

cleanupTests
