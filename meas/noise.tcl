# Noise figure from the .noise bench
#   tclsh meas/noise.tcl [FOLDER]   reads FOLDER/run.log, FOLDER/noise.dat and FOLDER/resistor_*.dat

set here [file dirname [file normalize [info script]]]
source [file join $here table.tcl]
source [file join $here rf.tcl]
source [file join $here runlog.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
    variable source_ohm 50.0
    variable band {1e9 15e9}
    # a poly resistor's onoise times inoise must match the ideal one's this closely
    variable resistor_tolerance 0.05
}

# The bench's source and load are noiseless, so inoise is the amplifier's
# own noise referred to the source voltage. The source adds 4 k T0 Rs.
proc noise::figure_db {inoise} {
    variable boltzmann
    variable reference_kelvin
    variable source_ohm
    set source [expr {4.0 * $boltzmann * $reference_kelvin * $source_ohm}]
    return [expr {10.0 * log10(1.0 + $inoise * $inoise / $source)}]
}

# linear in log frequency, within the sweep
proc noise::at {freqs values frequency} {
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$frequency < $first || $frequency > $last} {
        error "noise: [format %g $frequency] Hz lies outside the sweep [format %g $first] to [format %g $last] Hz"
    }
    return [rf::at [lmap f $freqs {expr {log($f)}}] $values [expr {log($frequency)}]]
}

# {value frequency} of the highest value from low to high, ends included
proc noise::worst {freqs values low high} {
    set worst [list [at $freqs $values $low] $low]
    foreach f $freqs value $values {
        if {$f > $low && $f < $high && $value > [lindex $worst 0]} {
            set worst [list $value $f]
        }
    }
    set end [at $freqs $values $high]
    if {$end > [lindex $worst 0]} {
        set worst [list $end $high]
    }
    return $worst
}

# dict: freq {..}, nf_db {..}
proc noise::spectrum {path} {
    set data [table::read $path 3]
    set freqs [table::column $data 0]
    set last 0.0
    foreach f $freqs {
        if {$f <= $last} {
            error "noise: $path: frequencies do not rise at $f"
        }
        set last $f
    }
    set figures [lmap value [table::column $data 1] {figure_db $value}]
    return [dict create freq $freqs nf_db $figures]
}

# onoise times inoise of a current-driven resistor, at the first frequency
proc noise::product {path} {
    set data [table::read $path 3]
    return [expr {[lindex [table::column $data 1] 0] * [lindex [table::column $data 2] 0]}]
}

# a kit resistor's product over an ideal resistor's, which must be 1
proc noise::resistor_ratio {kind product ideal} {
    variable resistor_tolerance
    if {$ideal <= 0} {
        error "noise: the ideal probe resistor shows no noise"
    }
    set ratio [expr {$product / $ideal}]
    if {abs($ratio - 1.0) > $resistor_tolerance} {
        error [format "noise: the kit's %s makes %.3f times the thermal noise of an ideal resistor, not 1" $kind $ratio]
    }
    return $ratio
}

proc noise::main {folder} {
    variable band
    runlog::check $folder

    # kit resistors must make thermal noise, or the figure reads low
    set ideal [product [file join $folder resistor_ideal.dat]]
    foreach kind {rsil rppd rhigh} {
        set ratio [resistor_ratio $kind [product [file join $folder resistor_$kind.dat]] $ideal]
        puts [format "%s_noise_ratio = %.4f" $kind $ratio]
    }

    set result [spectrum [file join $folder noise.dat]]
    set freqs [dict get $result freq]
    set figures [dict get $result nf_db]
    lassign $band low high
    lassign [worst $freqs $figures $low $high] highest where
    puts [format "nf_1g_db = %.3f" [at $freqs $figures 1e9]]
    puts [format "nf_10g_db = %.3f" [at $freqs $figures 10e9]]
    puts [format "nf_max_1_15g_db = %.3f" $highest]
    puts [format "nf_max_at_ghz = %.3f" [expr {$where / 1e9}]]
}

if {[info script] eq $::argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq ""} {
        puts stderr "noise: no run folder (give one, or set SIGNOFF_DIR)"
        exit 1
    }
    if {[catch {noise::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
