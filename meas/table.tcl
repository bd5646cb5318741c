# Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames

namespace eval table {}

# dict: names {time v(a) ...}, columns {list list ...}
proc table::read {path {columns_wanted 0}} {
    if {![file exists $path]} {
        error "table: no file $path"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "table: $path holds [llength $lines] lines, too few for a waveform"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string is double -strict [lindex $names 0]]} {
        error "table: $path has no header line of vector names"
    }
    set width [llength $names]
    if {$columns_wanted && $width != $columns_wanted} {
        error "table: $path has $width columns, not $columns_wanted"
    }
    for {set i 0} {$i < $width} {incr i} {
        set column($i) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "table: $path line $number holds [llength $words] values, not $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set word [lindex $words $i]
            if {![string is double -strict $word]} {
                error "table: $path line $number: '$word' is not a number"
            }
            lappend column($i) $word
        }
    }
    set columns {}
    for {set i 0} {$i < $width} {incr i} {
        lappend columns $column($i)
    }
    return [dict create names $names columns $columns]
}

proc table::column {table index} {
    return [lindex [dict get $table columns] $index]
}
