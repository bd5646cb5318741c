# Two-port Touchstone reader (version 1 files, as ngspice's wrs2p writes them)

namespace eval touchstone {
    namespace export read
}

proc touchstone::read {path} {
    if {![file exists $path]} {
        error "touchstone: no file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set scale 1e9
    set format ma
    set options_seen 0
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            lassign [options [string range $line 1 end] $path $number] scale format
            set options_seen 1
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 9} {
            error "touchstone: $path line $number holds [llength $words] numbers, not the 9 of a two-port"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "touchstone: $path line $number: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {!$options_seen} {
        error "touchstone: $path has no option line (# ...)"
    }
    if {[llength $rows] < 2} {
        error "touchstone: $path holds [llength $rows] frequency points"
    }

    # Touchstone orders a two-port as S11 S21 S12 S22
    set result [dict create freq {} s11 {} s21 {} s12 {} s22 {}]
    set last -1
    foreach row $rows {
        set frequency [expr {[lindex $row 0] * $scale}]
        if {$frequency <= $last} {
            error "touchstone: $path: frequencies do not rise at [lindex $row 0]"
        }
        set last $frequency
        dict lappend result freq $frequency
        foreach name {s11 s21 s12 s22} index {1 3 5 7} {
            dict lappend result $name [pair $format [lindex $row $index] [lindex $row $index+1]]
        }
    }
    return $result
}

proc touchstone::options {line path number} {
    set scale 1e9
    set format ma
    set words [string tolower [regexp -all -inline {\S+} $line]]
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        switch -- $word {
            hz {set scale 1.0}
            khz {set scale 1e3}
            mhz {set scale 1e6}
            ghz {set scale 1e9}
            s {}
            ri - ma - db {set format $word}
            r {
                set reference [lindex $words [incr i]]
                if {![string is double -strict $reference] || $reference != 50} {
                    error "touchstone: $path line $number: reference of $reference ohm, not 50"
                }
            }
            default {
                error "touchstone: $path line $number: option '$word' is not read (only S-parameters in RI, MA or DB)"
            }
        }
    }
    return [list $scale $format]
}

# one complex number {re im}
proc touchstone::pair {format a b} {
    switch -- $format {
        ri {return [list [expr {double($a)}] [expr {double($b)}]]}
        ma {set magnitude $a}
        db {set magnitude [expr {pow(10.0, $a / 20.0)}]}
    }
    set angle [expr {$b * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}
