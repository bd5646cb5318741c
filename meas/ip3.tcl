# Output IP3 from a two-tone transient at 9.95 and 10.05 GHz
#   tclsh meas/ip3.tcl [FOLDER]   reads FOLDER/ip3.dat: time, v(load)

set here [file dirname [file normalize [info script]]]
source [file join $here table.tcl]
source [file join $here dft.tcl]

namespace eval ip3 {
    variable lower 9.95e9
    variable upper 10.05e9
    # Every product m f1 + n f2 is a multiple of 50 MHz, so over whole
    # 20 ns periods the bins are orthogonal, even ones and DC included.
    variable period 20e-9
    variable settle 10e-9
    variable load 50.0
}

proc ip3::dbm {amplitude} {
    variable load
    return [expr {10.0 * log10(max($amplitude, 1e-30) ** 2 / (2.0 * $load) / 1e-3)}]
}

# The window is the whole periods after settling. Its samples must be
# evenly spaced and fine enough for the products near 10 GHz.
proc ip3::window {times} {
    variable period
    variable settle
    variable upper
    set end [lindex $times end]
    set periods [expr {int(($end - $settle) / $period * 1.0001)}]
    if {$periods < 1} {
        error [format "ip3: the run ends at %.3g s, before %.3g s of settling and one %.3g s period" $end $settle $period]
    }
    set from [expr {$end - $periods * $period}]
    set inside 0
    set first {}
    set last {}
    foreach time $times {
        if {$time >= $from - 1e-15} {
            if {$first eq ""} {
                set first $time
            }
            set last $time
            incr inside
        }
    }
    set step [expr {($last - $first) / max($inside - 1, 1)}]
    if {$step * $upper > 0.05} {
        error [format "ip3: a step of %.3g s is coarser than 20 points a carrier period" $step]
    }
    set spacing [lmap time [lrange $times end-[expr {$inside - 1}] end] {expr {$time - $first}}]
    set worst 0.0
    set index 0
    foreach offset $spacing {
        set worst [expr {max($worst, abs($offset - $index * $step))}]
        incr index
    }
    if {$worst > 0.01 * $step} {
        error "ip3: the samples are not evenly spaced (linearize the run)"
    }
    return [list $from $end]
}

# dict of tone and product powers in dBm and OIP3 from each product
proc ip3::measure {times values} {
    variable lower
    variable upper
    lassign [window $times] from to
    set result [dict create]
    foreach {name frequency} [list \
        lower $lower upper $upper \
        im3_lower [expr {2 * $lower - $upper}] im3_upper [expr {2 * $upper - $lower}]] {
        dict set result ${name}_dbm [dbm [dft::amplitude $times $values $frequency $from $to]]
    }
    foreach side {lower upper} {
        set fundamental [dict get $result ${side}_dbm]
        set product [dict get $result im3_${side}_dbm]
        if {$product >= $fundamental - 10.0} {
            error [format "ip3: the %s product at %.2f dBm lies within 10 dB of its tone at %.2f dBm, so the run is not a two-tone test in its third-order range" \
                $side $product $fundamental]
        }
        # the lower product 2 f1 - f2 sits next to f1, the upper next to f2
        dict set result oip3_${side}_dbm [expr {$fundamental + ($fundamental - $product) / 2.0}]
    }
    dict set result oip3_dbm [expr {min([dict get $result oip3_lower_dbm], [dict get $result oip3_upper_dbm])}]
    return $result
}

proc ip3::report {path} {
    set data [table::read $path 2]
    set result [measure [table::column $data 0] [table::column $data 1]]
    foreach name {lower_dbm upper_dbm im3_lower_dbm im3_upper_dbm oip3_lower_dbm oip3_upper_dbm} {
        puts [format "ip3_%s = %.3f" $name [dict get $result $name]]
    }
    puts [format "oip3_dbm = %.3f" [dict get $result oip3_dbm]]
}

if {[info script] eq $::argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq ""} {
        puts stderr "ip3: no run folder (give one, or set SIGNOFF_DIR)"
        exit 1
    }
    if {[catch {ip3::report [file join $folder ip3.dat]} message]} {
        puts stderr $message
        exit 1
    }
}
