# Tests of the noise figure measurement on spectra with known answers
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas noise.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# input-referred density for a noise factor F: 4 k T0 Rs (F - 1)
proc density {factor} {
    expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0 * ($factor - 1.0))}
}

test noise-equal {an amplifier as noisy as the source has a noise factor of 2, 3.01 dB} -body {
    noise::figure_db [density 2.0]
} -match near -result {3.0103 0.0005}

test noise-factor-four {a noise factor of 4 reads 6.02 dB, not 3.01 or 12.04} -body {
    noise::figure_db [density 4.0]
} -match near -result {6.0206 0.0005}

test noise-silent {a noiseless amplifier reads 0 dB} -body {
    noise::figure_db 0.0
} -match near -result {0.0 1e-9}

test noise-log-interpolation {2 GHz lies halfway from 1 to 4 GHz on a log scale} -body {
    noise::at {1e9 4e9} {3.0 5.0} 2e9
} -match near -result {4.0 1e-9}

test noise-outside {a frequency outside the sweep fails} -body {
    noise::at {1e9 4e9} {3.0 5.0} 20e9
} -returnCodes error -match glob -result {*outside the sweep*}

# worst from 1 to 15 GHz, with higher values outside the band that must not count
set freqs {0.5e9 1e9 2e9 5e9 10e9 15e9 20e9}

test noise-worst-rising {a rising figure peaks at the top of the band} -body {
    lassign [noise::worst $::freqs {9.0 3.0 3.5 4.0 4.5 5.0 9.0} 1e9 15e9] value where
    list $value [format %g $where]
} -result {5.0 1.5e+10}

test noise-worst-falling {a falling figure peaks at the bottom of the band} -body {
    noise::worst $::freqs {9.0 5.0 4.5 4.0 3.5 3.0 9.0} 1e9 15e9
} -result {5.0 1e9}

test noise-worst-inside {a peak inside the band is found with its frequency} -body {
    noise::worst $::freqs {9.0 3.0 3.5 6.0 4.5 5.0 9.0} 1e9 15e9
} -result {6.0 5e9}

test noise-worst-edge {the band's ends are interpolated on a log scale, not taken from the nearest points} -body {
    lassign [noise::worst {0.5e9 2e9 12e9 20e9} {8.0 3.0 3.0 8.0} 1e9 15e9] value where
    list [format %.3f $value] [format %g $where]
} -result {5.500 1e+09}

# poly resistor check: onoise times inoise over the ideal resistor's
test noise-resistor-thermal {a thermal resistor matches the ideal one} -body {
    noise::resistor_ratio rsil 1.6576e-20 1.6576e-20
} -result 1.0

test noise-resistor-silent {a kit resistor with no noise fails} -body {
    noise::resistor_ratio rsil 0.0 1.6576e-20
} -returnCodes error -match glob -result {*rsil makes 0.000 times*}

test noise-resistor-double {a resistor with twice the noise power fails} -body {
    noise::resistor_ratio rhigh 3.3152e-20 1.6576e-20
} -returnCodes error -match glob -result {*rhigh makes 2.000 times*}

test noise-garbled {a garbled spectrum fails with its line number} -body {
    noise::spectrum [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*garbled.dat line 3: 'garbage' is not a number}

test noise-missing {a missing run fails} -body {
    noise::main [file join $cases not_there]
} -returnCodes error -match glob -result {*no file*not_there*run.log}

cleanupTests
