# Tests of the finger joiner on a small cell with known answers
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cell [file join $root tests cases join]
source [file join $root scripts join_fingers.tcl]

proc text {name} {
    return [join::slurp [file join $::cell $name]]
}

# the joiner on the test cell, with string maps applied to one input
proc joined {{which {}} {map {}}} {
    set inputs [dict create ext magic_ext.txt log extract.log magic flat.spice final netlist.spice table devices.txt]
    dict for {key name} $inputs {
        set value [text $name]
        if {$key in $which} {
            set value [string map $map $value]
        }
        dict set inputs $key $value
    }
    dict with inputs {
        return [join::run $ext $log $magic $final $table]
    }
}

proc mos {text} {
    return [lmap line [split $text \n] {expr {[string match "*sg13_lv_*" $line] ? $line : [continue]}}]
}

# the instance line whose nodes are these, as a dict with nodes and model
proc line_at {text nodes} {
    foreach line [mos $text] {
        if {[lrange $line 1 4] eq $nodes} {
            set result [dict create model [lindex $line 5]]
            foreach word [lrange $line 6 end] {
                lassign [split $word =] key value
                dict set result $key $value
            }
            return $result
        }
    }
    error "no line on $nodes"
}

proc total {text key} {
    set sum 0.0
    foreach line [mos $text] {
        set fields [dict create]
        foreach word [lrange $line 6 end] {
            lassign [split $word =] name value
            dict set fields $name [join::number $value]
        }
        set m [expr {[dict exists $fields m] ? [dict get $fields m] : 1}]
        set sum [expr {$sum + $m * [dict get $fields $key]}]
    }
    return $sum
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}}

# Known answers
test join-alternating {four fingers of alternating orientation give one ng=4 device with its drain sides summed} -body {
    set device [line_at [lindex [joined] 0] {out in VSS VSS}]
    list [dict get $device ng] [dict get $device m] [dict get $device w] [dict get $device ad] [dict get $device as] \
        [dict get $device pd] [dict get $device ps] [dict get $device rfmode]
} -result {4 1 4e-06 1.4e-12 6e-13 1.08e-05 5.2e-06 1}

test join-identical {three alike drawn devices of two fingers on one set of nets give m=3} -body {
    set device [line_at [lindex [joined] 0] {tail bias VSS VSS}]
    list [dict get $device ng] [dict get $device m] [dict get $device w] [dict get $device ad]
} -result {2 3 4e-06 8e-13}

test join-different-ng {devices of 2 and 3 fingers on one set of nets stay two instances} -body {
    lsort [lmap line [mos [lindex [joined] 0]] {
        expr {[lindex $line 2] eq "g2" ? [lindex [regexp -inline {ng=\d+ m=\d+} $line] 0] : [continue]}
    }]
} -result {{ng=2 m=1} {ng=3 m=1}}

test join-dummy {a dummy with one side on a signal net stays apart from the signal device} -body {
    set device [line_at [lindex [joined] 0] {out VSS VSS VSS}]
    list [dict get $device ng] [dict get $device m] [dict exists $device rfmode]
} -result {1 1 0}

test join-shorted {shorted dummies join into one instance with m} -body {
    set device [line_at [lindex [joined] 0] {VSS VSS VSS VSS}]
    list [dict get $device ng] [dict get $device m]
} -result {1 2}

test join-rfmode {a bias device on a radio net keeps rfmode=1} -body {
    set device [line_at [lindex [joined] 0] {bias bias VDD VDD}]
    list [dict get $device model] [dict get $device ng] [dict get $device rfmode] [dict get $device ad] [dict get $device as]
} -result {sg13_lv_pmos 2 1 4e-13 6e-13}

test join-count {seven MOS instances from twenty fingers, and the rest of the netlist kept} -body {
    set text [lindex [joined] 0]
    list [llength [mos $text]] [regexp -line {^X20 out VDD VSS rppd l=2u w=0.5u$} $text] \
        [regexp -line {^Cw0 out VSS 1e-15$} $text] [regexp -line {^\.subckt cell out in bias tail VDD VSS$} $text]
} -result {7 1 1 1}

test join-bound {the bound has every finger its own instance, identical fingers sharing a line} -body {
    lsort [lmap line [mos [lindex [joined] 1]] {
        expr {[lrange $line 1 4] eq {out in VSS VSS}
            ? [join [regexp -all -inline {(?:ad|w|l|ng|m)=\S+} $line]] : [continue]}
    }]
} -result {{ad=3e-13 w=1e-06 l=1.3e-07 ng=1 m=2} {ad=4e-13 w=1e-06 l=1.3e-07 ng=1 m=2}}

test join-bound-names {every instance of the bound has its own name} -body {
    set names [lmap line [mos [lindex [joined] 1]] {lindex $line 0}]
    expr {[llength $names] == [llength [lsort -unique $names]]}
} -result 1

# the fingers hold 28 um of gate, 9.4 um2 of junction area and 89.4 um of
# junction perimeter
foreach view {0 1} name {joined bound} {
    foreach keys {w {ad as} {pd ps}} want {28e-6 9.4e-12 89.4e-6} {
        test join-total-$name-[join $keys -] "the $name netlist keeps the fingers' total $keys" -body {
            set sum 0.0
            foreach key $keys {
                set sum [expr {$sum + [total [lindex [joined] $view] $key]}]
            }
            set sum
        } -match near -result [list $want 1e-9]
    }
}

# Inputs that must fail
test join-unclaimed {a finger outside every gate box fails} -body {
    joined table {{4 /MA 0 0 0.13 1 1 0 1.13 1 2 0 2.13 1 3 0 3.13 1} {3 /MA 0 0 0.13 1 1 0 1.13 1 2 0 2.13 1}}
} -returnCodes error -match glob -result {*no drawn device claims the finger at 3.0 0.0*}

test join-count-mismatch {a drawn device whose boxes hold fewer fingers than its ng fails} -body {
    joined table {{3 /MQ 70 0 70.13 1 71 0 71.13 1 72 0 72.13 1} {4 /MQ 70 0 70.13 1 71 0 71.13 1 72 0 72.13 1 73 0 73.13 1}}
} -returnCodes error -match glob -result {*/MQ has 4 fingers drawn and 3 in the netlist*}

test join-two-owners {boxes of two devices over one finger fail} -body {
    joined table {{/MD 5 0 5.13 1} {/MD 3 0 3.13 1}}
} -returnCodes error -match glob -result {*lies in two drawn devices*}

test join-mixed-w {a device whose fingers differ in w fails} -body {
    joined table {{sg13_lv_nmos 1.000 0.130 4 /MA} {sg13_lv_nmos 1.500 0.130 4 /MA}}
} -returnCodes error -match glob -result {*/MA has fingers of 1.500 by 0.130 um in the GDS*}

test join-mixed-l {a device whose fingers differ in l fails} -body {
    joined table {{sg13_lv_nmos 2.000 0.500 2 /MB2} {sg13_lv_nmos 2.000 0.400 2 /MB2}}
} -returnCodes error -match glob -result {*/MB2 has fingers of 2.000 by 0.400 um*}

test join-mixed-flags {a device whose fingers differ in their flags fails} -body {
    joined {magic final} {{X2 out in VSS VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0 rfmode=1}
        {X2 out in VSS VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0}
        {X2 a_10_10# label1x label0x label0x sg13_lv_nmos ad=0.3p pd=2.6u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0 rfmode=1}
        {X2 a_10_10# label1x label0x label0x sg13_lv_nmos ad=0.3p pd=2.6u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0}}
} -returnCodes error -match glob -result {*/MA mixes instance flags*}

test join-model {a device drawn as the other type fails} -body {
    joined table {{sg13_lv_pmos 2.000 0.500 2 /MR} {sg13_lv_nmos 2.000 0.500 2 /MR}}
} -returnCodes error -match glob -result {*/MR is sg13_lv_nmos in the GDS and sg13_lv_pmos in the netlist*}

test join-no-unit {a log without Magic's unit fails} -body {
    joined log {UNIT NONE}
} -returnCodes error -match glob -result {*no UNIT line*}

test join-garbled-table {a garbled device line fails} -body {
    joined table {{/MD 5 0 5.13 1} {/MD 5 0 5.13}}
} -returnCodes error -match glob -result {*garbled device line*}

test join-empty-table {a table with no device fails} -body {
    join::run [text magic_ext.txt] [text extract.log] [text flat.spice] [text netlist.spice] "# nothing\n"
} -returnCodes error -match glob -result {*lists no device*}

test join-order {a netlist whose instances are not Magic's fails} -body {
    joined final {X21 X22}
} -returnCodes error -match glob -result {*instance X21 of flat.spice is not X22 of the netlist*}

test join-ext-short {an .ext with a finger missing fails} -body {
    joined ext {{device msubckt sg13_lv_nmos 8400 0} {bogus msubckt sg13_lv_nmos 8400 0}}
} -returnCodes error -match glob -result {*no point in the .ext*}

test join-missing {a missing input file fails} -body {
    set folder [file join [temporaryDirectory] magic]
    file mkdir $folder
    file copy -force [file join $cell magic_ext.txt] [file join $folder flat.ext]
    foreach name {flat.spice extract.log} {
        file copy -force [file join $cell $name] [file join $folder $name]
    }
    join::main [list $folder [file join $cell none.spice] [file join $cell devices.txt] \
        [file join [temporaryDirectory] joined.spice] [file join [temporaryDirectory] bound.spice]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] magic]
} -returnCodes error -match glob -result {*cannot read*none.spice*}

test join-garbled-netlist {an unparsed instance line fails} -body {
    joined final {{X10 out VSS} {X10 out = VSS}}
} -returnCodes error -match glob -result {*unparsed word '=' in: X10 out = VSS*}

cleanupTests
