# Tests of the two-tone OIP3 measurement on outputs with known answers
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas ip3.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

proc dbm {amplitude} {
    return [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
}

# Output sampled every step from 0 to end; body maps the two tones' sum x
# and the time t to the output.
proc two_tone {body {end 30e-9} {step 1e-12} {amplitude 0.01}} {
    set w1 [expr {2 * acos(-1) * 9.95e9}]
    set w2 [expr {2 * acos(-1) * 10.05e9}]
    set times {}
    set values {}
    set count [expr {round($end / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set x [expr {$amplitude * (cos($w1 * $t) + cos($w2 * $t))}]
        lappend times $t
        lappend values [apply [list {x t} $body] $x $t]
    }
    return [list $times $values]
}

# output as tones and products with their own amplitudes
proc spectrum {lower upper im3_lower im3_upper} {
    two_tone [format {expr {%s * cos(2 * acos(-1) * 9.95e9 * $t) + %s * cos(2 * acos(-1) * 10.05e9 * $t + 0.3)
        + %s * cos(2 * acos(-1) * 9.85e9 * $t + 1.1) + %s * cos(2 * acos(-1) * 10.15e9 * $t - 0.7)}} \
        $lower $upper $im3_lower $im3_upper]
}

# y = a x - c x^3 of two tones of amplitude A: each tone comes out at
# a A - (9/4) c A^3 and each product at (3/4) c A^3. With a = 3 and c = 114
# the intercept a sqrt(4 a / (3 c)) lies near +5 dBm.
set a 3.0
set c 114.0
set amplitude 0.01
set fundamental [expr {$a * $amplitude - 2.25 * $c * $amplitude ** 3}]
set product [expr {0.75 * $c * $amplitude ** 3}]
set expected [expr {[dbm $fundamental] + ([dbm $fundamental] - [dbm $product]) / 2.0}]

test ip3-cubic {OIP3 of a cubic from its tones and products} -body {
    lassign [two_tone "expr {$a * \$x - $c * \$x * \$x * \$x}"] times values
    dict get [ip3::measure $times $values] oip3_dbm
} -match near -result [list $expected 0.01]

# The tone's own compression puts the two-tone figure 0.11 dB under the
# small-signal intercept at this level.
test ip3-cubic-intercept {the cubic's OIP3 lies within 0.15 dB of its intercept a sqrt(4a/3c)} -body {
    lassign [two_tone "expr {$a * \$x - $c * \$x * \$x * \$x}"] times values
    dict get [ip3::measure $times $values] oip3_dbm
} -match near -result [list [dbm [expr {$a * sqrt(4 * $a / (3 * $c))}]] 0.15]

test ip3-cubic-powers {tone and product powers of the cubic} -body {
    lassign [two_tone "expr {$a * \$x - $c * \$x * \$x * \$x}"] times values
    set result [ip3::measure $times $values]
    lmap name {lower_dbm upper_dbm im3_lower_dbm im3_upper_dbm} {format %.3f [dict get $result $name]}
} -result [list [format %.3f [dbm $fundamental]] [format %.3f [dbm $fundamental]] \
    [format %.3f [dbm $product]] [format %.3f [dbm $product]]]

test ip3-even-order {a square term and DC change nothing, over whole 20 ns periods} -body {
    lassign [two_tone "expr {0.2 + $a * \$x + 40.0 * \$x * \$x - $c * \$x * \$x * \$x}"] times values
    dict get [ip3::measure $times $values] oip3_dbm
} -match near -result [list $expected 0.01]

# each side from its own tone and product, worst reported, in both orders
test ip3-lower-worse {a stronger lower product sets the figure} -body {
    lassign [spectrum 0.03 0.025 2e-4 1e-4] times values
    set result [ip3::measure $times $values]
    list [format %.3f [dict get $result oip3_lower_dbm]] [format %.3f [dict get $result oip3_upper_dbm]] \
        [format %.3f [dict get $result oip3_dbm]]
} -result [list [format %.3f [expr {1.5 * [dbm 0.03] - 0.5 * [dbm 2e-4]}]] \
    [format %.3f [expr {1.5 * [dbm 0.025] - 0.5 * [dbm 1e-4]}]] \
    [format %.3f [expr {1.5 * [dbm 0.03] - 0.5 * [dbm 2e-4]}]]]

test ip3-upper-worse {a stronger upper product sets the figure} -body {
    lassign [spectrum 0.025 0.03 1e-4 2e-4] times values
    set result [ip3::measure $times $values]
    list [format %.3f [dict get $result oip3_lower_dbm]] [format %.3f [dict get $result oip3_upper_dbm]] \
        [format %.3f [dict get $result oip3_dbm]]
} -result [list [format %.3f [expr {1.5 * [dbm 0.025] - 0.5 * [dbm 1e-4]}]] \
    [format %.3f [expr {1.5 * [dbm 0.03] - 0.5 * [dbm 2e-4]}]] \
    [format %.3f [expr {1.5 * [dbm 0.03] - 0.5 * [dbm 2e-4]}]]]

# runs that must fail
test ip3-no-products {products within 10 dB of the tones are no third-order test} -body {
    lassign [spectrum 0.03 0.03 0.02 0.02] times values
    ip3::measure $times $values
} -returnCodes error -match glob -result {*within 10 dB*}

test ip3-short {a run that ends before settling and one period fails} -body {
    lassign [two_tone {expr {$x}} 25e-9] times values
    ip3::measure $times $values
} -returnCodes error -match glob -result {*before*settling*}

test ip3-coarse {a 10 ps step fails} -body {
    lassign [two_tone {expr {$x}} 30e-9 10e-12] times values
    ip3::measure $times $values
} -returnCodes error -match glob -result {*coarser*}

test ip3-uneven {samples that are not evenly spaced fail} -body {
    lassign [two_tone "expr {$a * \$x - $c * \$x * \$x * \$x}"] times values
    set times [lmap time $times {expr {$time > 15e-9 && $time < 16e-9 ? $time + 0.3e-12 : $time}}]
    ip3::measure $times $values
} -returnCodes error -match glob -result {*not evenly spaced*}

test ip3-garbled {a garbled table fails with its line number} -body {
    ip3::report [file join $cases ip3_garbled.dat]
} -returnCodes error -match glob -result {*line 4: 'nan?' is not a number}

test ip3-missing {a missing table fails} -body {
    ip3::report [file join $cases ip3_none.dat]
} -returnCodes error -match glob -result {*no file*}

cleanupTests
