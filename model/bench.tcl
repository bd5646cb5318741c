# ridgeline-amp model bench: block runs, the Verilog-A amplifier and the extracted core
#   tclsh model/bench.tcl   (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {runlog touchstone rf table p1db ip3} {
    source [file join $root meas $file.tcl]
}

namespace eval bench {
    variable root $::root
    variable codes {00 01 10 11}
    variable jobs_at_once 2
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    variable osdi [file join $::root build model ridgeline_stage.osdi]
    # 1 dB of compression as an amplitude ratio
    variable one_db [expr {pow(10.0, -0.05)}]
    # fit steps at the taps; the second moves no capacitance by 0.1 fF
    variable fit_steps 2
    variable state
}

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model bench: $name is not set (run it through signoff sim)"
    }
    return $::env($name)
}

proc bench::read_text {path} {
    if {![file exists $path]} {
        error "model bench: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc bench::figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

# Setup

proc bench::spiceinit {folder} {
    variable kit
    variable osdi
    if {![file exists $osdi]} {
        error "model bench: no $osdi (make views builds it)"
    }
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi [file join $kit libs.tech ngspice osdi $name.osdi]"
    }
    lappend lines "osdi $osdi"
    write_text [file join $folder .spiceinit] "[join $lines \n]\n"
    set ::env(SPICE_USERINIT_DIR) $folder
}

# The top netlist by text: its own includes made absolute, da_core's left
# out (the extracted one comes with the signoff netlist), and for the model
# the core instance pointed at model_core.
proc bench::amplifier {core} {
    variable root
    set folder [file join $root netlist]
    set lines {}
    set found 0
    foreach line [split [read_text [file join $folder ridgeline_da.spice]] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            if {[file tail $path] eq "da_core.spice"} {
                continue
            }
            set line ".include [file normalize [file join $folder $path]]"
        } elseif {[regexp {^Xcore\s.*\sda_core\s*$} $line]} {
            regsub {da_core\s*$} $line $core line
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        error "model bench: netlist/ridgeline_da.spice has no Xcore line ending in da_core"
    }
    return "[join $lines \n]\n"
}

# a bench deck with its amplifier and fixture includes pointed at this run
proc bench::deck {source} {
    variable root
    set text [read_text $source]
    set map [list \
        ".include ../netlist/ridgeline_da.spice" ".include circuit.spice" \
        ".include fixture.inc" ".include [file join $root benches fixture.inc]"]
    set result [string map $map $text]
    if {[string first ".include circuit.spice" $result] < 0 || [string first "benches/fixture.inc" $result] < 0} {
        error "model bench: $source does not include the amplifier and fixture.inc as expected"
    }
    return $result
}

proc bench::folder {name circuit deck_name deck_text} {
    set folder [file join [setting SIGNOFF_DIR] $name]
    file mkdir $folder
    write_text [file join $folder circuit.spice] "[join [lmap path $circuit {string cat ".include " $path}] \n]\n"
    write_text [file join $folder $deck_name] $deck_text
    return $folder
}

# Runs: at most two ngspice at once, each in its own folder

proc bench::start {job} {
    variable running
    set folder [dict get $job folder]
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b [dict get $job deck] 2>@1] r]
    set log [open run.log w]
    cd $here
    fconfigure $channel -blocking 0
    dict set running [dict get $job name] [dict create channel $channel log $log job $job started [clock seconds]]
    fileevent $channel readable [list bench::finished [dict get $job name]]
}

proc bench::finished {name} {
    variable running
    variable done
    variable failures
    set entry [dict get $running $name]
    set channel [dict get $entry channel]
    puts -nonewline [dict get $entry log] [read $channel]
    if {![eof $channel]} {
        return
    }
    close [dict get $entry log]
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict unset running $name
    set job [dict get $entry job]
    set log [file join [dict get $job folder] run.log]
    set problem [log_problem [dict get $job folder]]
    if {$status && $problem eq ""} {
        set problem "ngspice ended with: $message"
    }
    if {$problem ne ""} {
        lappend failures "$name: $problem (see $log)"
    } else {
        puts stderr [format "model bench: %s took %d s" $name [expr {[clock seconds] - [dict get $entry started]}]]
        if {[dict exists $job then] && [catch {uplevel #0 [dict get $job then]} message]} {
            lappend failures "$name: $message"
        } else {
            lappend done $name
        }
    }
    pump
}

# The shared check rejects a failed or missing analysis and the transient
# operating point. ngspice also carries on after an error in the control
# section, so those lines are read here as well.
proc bench::log_problem {folder} {
    if {[catch {runlog::check $folder} message]} {
        return $message
    }
    foreach line [split [read_text [file join $folder run.log]] \n] {
        if {[regexp -nocase {^\s*error\b|no simulations run|simulation interrupted} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc bench::pump {} {
    variable queue
    variable running
    variable done
    variable failures
    variable jobs_at_once
    if {[llength $failures]} {
        if {![dict size $running]} {
            set ::bench::over 1
        }
        return
    }
    set waiting {}
    foreach job $queue {
        set ready 1
        foreach before [expr {[dict exists $job after] ? [dict get $job after] : {}}] {
            if {$before ni $done} {
                set ready 0
            }
        }
        if {$ready && [dict size $running] < $jobs_at_once} {
            start $job
        } else {
            lappend waiting $job
        }
    }
    set queue $waiting
    if {![dict size $running]} {
        if {[llength $queue]} {
            lappend failures "jobs [lmap job $queue {dict get $job name}] could not start"
        }
        set ::bench::over 1
    }
}

proc bench::run_all {jobs} {
    variable queue $jobs
    variable running [dict create]
    variable done {}
    variable failures {}
    set ::bench::over 0
    pump
    if {!$::bench::over} {
        vwait ::bench::over
    }
    if {[llength $failures]} {
        error "model bench: [join $failures "; "]"
    }
}

# Block runs

proc bench::log_values {log} {
    set values [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc bench::value {values name} {
    if {![dict exists $values $name]} {
        error "model bench: the block run printed no $name"
    }
    return [dict get $values $name]
}

# fundamental of tanh(x sin(theta)) over one period
proc bench::tanh_fundamental {x} {
    set count 256
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2 * acos(-1) * ($k + 0.5) / $count}]
        set sum [expr {$sum + tanh($x * sin($angle)) * sin($angle)}]
    }
    return [expr {2.0 * $sum / $count}]
}

# x where the fundamental of tanh(x sin) falls 1 dB below x
proc bench::tanh_one_db {} {
    variable one_db
    set low 1e-3
    set high 10.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[tanh_fundamental $middle] / $middle > $one_db} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Isat puts the model's 1 dB point where the gain cell's own is, in the
# stepped 10 GHz run with its drain on the line's load: list of Isat and
# the gate swing at 1 dB
proc bench::saturation_current {folder gm} {
    variable one_db
    set data [table::read [file join $folder swing.dat] 3]
    set times [table::column $data 0]
    set gains {}
    set swings {}
    for {set step 1} {$step <= 12} {incr step} {
        set from [expr {$step * 2e-9 - 1e-9}]
        set swing [p1db::amplitude $times [table::column $data 1] $from]
        set current [expr {[p1db::amplitude $times [table::column $data 2] $from] / 125.0}]
        lappend swings $swing
        lappend gains [expr {$current / $swing}]
    }
    set reference [lindex $gains 0]
    if {abs([lindex $gains 1] / $reference - 1) > 0.02} {
        error "model bench: the gain cell's two lowest steps differ by more than 2 %, so the first is no small-signal reference"
    }
    for {set i 1} {$i < 12} {incr i} {
        set ratio [expr {[lindex $gains $i] / $reference}]
        if {$ratio <= $one_db} {
            set previous [expr {[lindex $gains $i-1] / $reference}]
            set share [expr {($previous - $one_db) / ($previous - $ratio)}]
            set low [lindex $swings $i-1]
            set swing [expr {$low * pow([lindex $swings $i] / $low, $share)}]
            return [list [expr {$gm * $swing / [tanh_one_db]}] $swing]
        }
    }
    error [format "model bench: the gain cell compresses by less than 1 dB up to %.2f V of gate swing" [lindex $swings end]]
}

# Cells as drawn

# a SPICE number with its scale suffix
proc bench::si {word} {
    set scale [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    if {[string is double -strict $word]} {
        return $word
    }
    if {[regexp -nocase {^([-+0-9.e]+)(meg|[afpnumkg])$} $word -> number unit] && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    error "model bench: '$word' is not a number"
}

proc bench::subckt_body {text name} {
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> pins]} {
            set inside 1
            set header $pins
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return [list $header $body]
        }
        if {$inside} {
            lappend body $line
        }
    }
    error "model bench: no subcircuit $name in the netlist"
}

proc bench::device_parameters {words} {
    set result [dict create]
    foreach word $words {
        if {[regexp {^(\w+)=(\S+)$} $word -> name value]} {
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

# a net of the cell by its name in the extracted core: pins as mapped, the
# rest as the extraction flattens them (xgain3_s2)
proc bench::core_net {map prefix index net} {
    set net [string tolower $net]
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return x$prefix${index}_$net
}

# The RF model adds its gate offset resistance (rgo, 40 ohm) once per
# instance, so the block runs use each cell as drawn: every RF device of the
# schematic becomes the instances that the project's extraction (one
# instance a drawn device, with its ng and m, from the GDS's device table)
# has on the same nets in cell number index of the core, with their junction
# areas and pre_layout=0. An instance drawn reversed has its drain and
# source areas swapped back. Other devices are kept as the schematic has them.
proc bench::drawn_cell {netlist cell prefix index pins} {
    set text [read_text $netlist]
    lassign [subckt_body $text $cell] header body
    lassign [subckt_body $text da_core] -> core

    set map [dict create]
    foreach {pin net} $pins {
        dict set map [string tolower $pin] [string tolower $net]
    }
    set lines [list "* $cell as drawn, from [file tail $netlist]" ".subckt ${cell}_drawn $header"]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set parameters [device_parameters [lrange $words 6 end]]
        if {![regexp -nocase {^x} [lindex $words 0]] || ![string match -nocase sg13_*_?mos [lindex $words 5]]
                || ![dict exists $parameters rfmode] || [dict get $parameters rfmode] != 1} {
            lappend lines $line
            continue
        }
        lassign [lrange $words 0 5] name drain gate source bulk model
        lassign [lmap net [list $drain $gate $source $bulk] {core_net $map $prefix $index $net}] core_drain core_gate core_source core_bulk
        set copies [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        set width [expr {[si [dict get $parameters w]] * $copies}]
        set fingers [expr {[dict get $parameters ng] * $copies}]

        # the instances on these nets, which must agree in ng and w
        set count 0
        set copies_drawn 0
        set shape ""
        set areas [dict create as 0.0 ad 0.0 ps 0.0 pd 0.0]
        foreach core_line $core {
            set found [regexp -inline -all {\S+} $core_line]
            if {[llength $found] < 6 || ![string equal -nocase [lindex $found 5] $model]} {
                continue
            }
            lassign [lmap word [lrange $found 1 4] {string tolower $word}] d g s b
            if {$g ne $core_gate || $b ne $core_bulk} {
                continue
            }
            if {$d eq $core_drain && $s eq $core_source} {
                set flip 0
            } elseif {$d eq $core_source && $s eq $core_drain} {
                set flip 1
            } else {
                continue
            }
            set instance [device_parameters [lrange $found 6 end]]
            if {abs([si [dict get $instance l]] - [si [dict get $parameters l]]) > 1e-9} {
                continue
            }
            foreach key {ng m} {
                if {![dict exists $instance $key]} {
                    error "model bench: the core's $core_line has no $key, so it is no joined extraction"
                }
            }
            set this [list [dict get $instance ng] [format %.6g [si [dict get $instance w]]]]
            if {$shape ne "" && $this ne $shape} {
                error "model bench: $name of $cell is drawn as devices of [lindex $shape 0] and [lindex $this 0] fingers in cell $index, which one instance cannot stand for"
            }
            set shape $this
            set instance_m [dict get $instance m]
            incr count [expr {[dict get $instance ng] * $instance_m}]
            incr copies_drawn $instance_m
            foreach key {as ad ps pd} {
                set taken [expr {$flip ? [dict get {as ad ad as ps pd pd ps} $key] : $key}]
                dict set areas $key [expr {[dict get $areas $key] + $instance_m * [si [dict get $instance $taken]]}]
            }
        }
        if {$count != $fingers || ($count && abs($copies_drawn * [lindex $shape 1] - $width) > 1e-9)} {
            error "model bench: $name of $cell has $fingers fingers in the schematic, but cell $index of the extraction has $count of its gate, drain and source"
        }

        # one instance keeps the schematic's name, which the block runs
        # probe; drawn devices whose junction areas differ share the mean
        set values {}
        foreach key {as ad ps pd} {
            lappend values [format "%s=%.6g" $key [expr {[dict get $areas $key] / $copies_drawn}]]
        }
        lappend lines [format "%s %s %s %s %s %s w=%s l=%s ng=%d m=%d %s pre_layout=0 rfmode=1" \
            $name $drain $gate $source $bulk $model [lindex $shape 1] [dict get $parameters l] \
            [lindex $shape 0] $copies_drawn [join $values]]
    }
    lappend lines ".ends ${cell}_drawn"
    return "[join $lines \n]\n"
}

# Wiring of the extracted core

proc bench::farads {word} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18]
    if {[string is double -strict $word]} {
        return $word
    }
    if {[regexp -nocase {^([-+0-9.e]+)([fpnua])f?$} $word -> number unit] && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    error "model bench: capacitor value '$word' is not a number"
}

proc bench::role {net} {
    set net [string tolower $net]
    if {[regexp {^([gd])([1-5])$} $net -> kind tap]} {
        return [list $kind $tap]
    }
    if {[regexp {^xgain([1-5])_s2$} $net -> tap]} {
        return [list x $tap]
    }
    if {[regexp {^xcomp([2-5])_(gate|drain|source)$} $net -> cell node]} {
        return [list $node $cell]
    }
    if {$net eq "vcas"} {
        return c
    }
    return quiet
}

# dict of farads: g1..x5 and c (VCAS) to the quiet nets; gd1.., gx1..,
# dx1.. within a tap, and gc1.., dc1.., xc1.. to VCAS; comp nodes as the mean
# over the cells: comp_gate, comp_drain, comp_source, comp_gs, comp_gd
proc bench::wiring {netlist} {
    set wires [dict create c 0.0]
    foreach tap {1 2 3 4 5} {
        foreach name {g d x gd gx dx gc dc xc} {
            dict set wires $name$tap 0.0
        }
    }
    foreach name {comp_gate comp_drain comp_source comp_gs comp_gd} {
        dict set wires $name 0.0
    }
    set inside 0
    set cells {}
    foreach line [split [read_text $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+da_core\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {!$inside || ![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b word]} {
            continue
        }
        set farads [farads $word]
        lassign [role $a] kind_a index_a
        lassign [role $b] kind_b index_b
        if {"c" in [list $kind_a $kind_b] && [lsort [list $kind_a $kind_b]] in {{c g} {c d} {c x}}} {
            set kind [expr {$kind_a eq "c" ? $kind_b : $kind_a}]
            set index [expr {$kind_a eq "c" ? $index_b : $index_a}]
            dict set wires ${kind}c$index [expr {[dict get $wires ${kind}c$index] + $farads}]
            continue
        }
        set same [expr {$index_a ne "" && $index_a eq $index_b}]
        set pair [coupling $kind_a $kind_b]
        if {$same && $pair ne ""} {
            if {[string match comp_* $pair]} {
                dict set wires $pair [expr {[dict get $wires $pair] + $farads}]
                lappend cells $index_a
            } else {
                dict set wires $pair$index_a [expr {[dict get $wires $pair$index_a] + $farads}]
            }
            continue
        }
        foreach kind [list $kind_a $kind_b] index [list $index_a $index_b] {
            switch -- $kind {
                g - d - x - c {
                    dict set wires $kind$index [expr {[dict get $wires $kind$index] + $farads}]
                }
                gate - drain - source {
                    dict set wires comp_$kind [expr {[dict get $wires comp_$kind] + $farads}]
                    lappend cells $index
                }
            }
        }
    }
    set count [llength [lsort -unique $cells]]
    if {$count} {
        foreach name {comp_gate comp_drain comp_source comp_gs comp_gd} {
            dict set wires $name [expr {[dict get $wires $name] / $count}]
        }
    }
    return $wires
}

# name of a coupling kept as such: gd, gx, dx on a tap, comp_gs, comp_gd in a cell
proc bench::coupling {a b} {
    foreach {name kinds} {gd {d g} gx {g x} dx {d x} comp_gs {gate source} comp_gd {drain gate}} {
        if {[lsort [list $a $b]] eq $kinds} {
            return $name
        }
    }
    return ""
}

# Model parameters

# complex numbers as {re im}
proc bench::complex {re im} {
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc bench::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc bench::ratio {values name frequency} {
    return [complex [value $values gain_${name}_re_$frequency] [value $values gain_${name}_im_$frequency]]
}

proc bench::add {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        set re [expr {$re + [lindex $z 0]}]
        set im [expr {$im + [lindex $z 1]}]
    }
    return [list $re $im]
}

proc bench::scale {factor z} {
    return [list [expr {$factor * [lindex $z 0]}] [expr {$factor * [lindex $z 1]}]]
}

# j omega c z
proc bench::reactive {omega c z} {
    return [rf::multiply [complex 0 [expr {$omega * $c}]] $z]
}

# conductance of the Closs-Rloss branch, and its admittance
proc bench::loss {omega closs rloss} {
    set tau [expr {$omega * $closs * $rloss}]
    return [expr {$omega * $closs * $tau / (1.0 + $tau * $tau)}]
}

proc bench::loss_branch {omega closs rloss} {
    return [divide [complex 0 [expr {$omega * $closs}]] [complex 1 [expr {$omega * $closs * $rloss}]]]
}

# x of a x = b for a square complex matrix, by elimination with pivoting
proc bench::solve {matrix vector} {
    set size [llength $vector]
    set matrix_rows {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix_rows [concat [lindex $matrix $row] [list [lindex $vector $row]]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[rf::magnitude [lindex $matrix_rows $row $column]] > [rf::magnitude [lindex $matrix_rows $pivot $column]]} {
                set pivot $row
            }
        }
        set swap [lindex $matrix_rows $pivot]
        lset matrix_rows $pivot [lindex $matrix_rows $column]
        lset matrix_rows $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [divide [lindex $matrix_rows $row $column] [lindex $matrix_rows $column $column]]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix_rows $row $k [rf::subtract [lindex $matrix_rows $row $k] [rf::multiply $factor [lindex $matrix_rows $column $k]]]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [divide [lindex $matrix_rows $row $size] [lindex $matrix_rows $row $row]]
    }
    return $result
}

# M2's own gate behind its gate resistance, from the voltages of VCAS, the
# inner node and the drain: (c/r + j w (cgs x + cgd d)) / (1/r + j w (cgs + cgd))
proc bench::cascode_gate {omega rgcas cgscas cgdcas vcas inner drain} {
    set numerator [add [scale [expr {1.0 / $rgcas}] $vcas] [reactive $omega $cgscas $inner] [reactive $omega $cgdcas $drain]]
    return [divide $numerator [complex [expr {1.0 / $rgcas}] [expr {$omega * ($cgscas + $cgdcas)}]]]
}

# The gain stage from the cell's block run. The conductances of M1 and M2,
# M2's capacitances and its gate resistance come from their operating
# points. The rest comes from the admittances and node ratios of the gate,
# drain, inner-node and VCAS runs, each taken through the stage's own node
# equations, in which M2 is driven from its own gate ci and not from VCAS:
# y12 gives the small Cgd, y11 less Cgd the series Cgs and its loss, the
# inner-node run Cinner, the VCAS run the decoupling, the inner node in the
# gate run gm, and what y22 holds beyond the stage's own cascode at 1, 10
# and 20 GHz the drain's conductance, capacitance and loss branch.
proc bench::gain_parameters {values} {
    set pi [expr {acos(-1)}]
    foreach frequency {1g 10g 20g} hertz {1e9 10e9 20e9} {
        set w($frequency) [expr {2 * $pi * $hertz}]
    }
    set gmcas [expr {[value $values gain_gmcas_ms] * 1e-3}]
    set gdscas [expr {[value $values gain_gdscas_ms] * 1e-3}]
    set gcas [expr {[value $values gain_gcas_ms] * 1e-3}]
    set ginner [expr {[value $values gain_ginner_ms] * 1e-3}]
    set cgscas [expr {[value $values gain_cgscas_ff] * 1e-15}]
    set cgdcas [expr {[value $values gain_cgdcas_ff] * 1e-15}]
    set rgcas [value $values gain_rgcas_ohm]
    set rcas [expr {[value $values bias_rcas_kohm] * 1e3}]

    set cgd [expr {max(-[lindex [ratio $values y12 10g] 1] / $w(10g), 0.0)}]
    set input [rf::subtract [ratio $values y11 10g] [complex 0 [expr {$w(10g) * $cgd}]]]
    lassign [divide {1 0} $input] rgate reactance
    set cgs [expr {-1.0 / ($w(10g) * $reactance)}]
    if {$rgate <= 0 || $cgs <= 0} {
        error "model bench: the gain cell's input gives Rgate [format %.3g $rgate] ohm and Cgs [format %.3g $cgs] F"
    }

    # inner node: j w cinner = yx - gcas - ginner + gmcas ci - j w cgscas (1 - ci);
    # its real part is left as a check of M1's and M2's conductances
    foreach frequency {1g 10g} {
        set ci [cascode_gate $w($frequency) $rgcas $cgscas $cgdcas [ratio $values cx $frequency] {1 0} {0 0}]
        set inner($frequency) [add [ratio $values yx $frequency] [complex [expr {-$gcas - $ginner}] 0] [scale $gmcas $ci] \
            [scale -1 [reactive $w($frequency) $cgscas [rf::subtract {1 0} $ci]]]]
    }
    set cinner [expr {max([lindex $inner(10g) 1] / $w(10g), 0.0)}]
    set inner_check [lindex $inner(1g) 0]

    # VCAS: j w ccas = yc - 1/rcas - (1 - ci)/rgcas
    set ci [cascode_gate $w(10g) $rgcas $cgscas $cgdcas {1 0} [ratio $values xc 10g] {0 0}]
    set decoupling [rf::subtract [ratio $values yc 10g] \
        [add [complex [expr {1.0 / $rcas}] 0] [scale [expr {1.0 / $rgcas}] [rf::subtract {1 0} $ci]]]]
    set ccas [expr {max([lindex $decoupling 1] / $w(10g), 0.0)}]

    # gm (Vgi/Vg) = gmcas ci - (gcas + ginner + j w cinner) xg + j w cgscas (ci - xg)
    set xg [ratio $values xg 1g]
    set ci [cascode_gate $w(1g) $rgcas $cgscas $cgdcas [ratio $values cg 1g] $xg {0 0}]
    set current [add [scale $gmcas $ci] [scale -1 [rf::multiply [complex [expr {$gcas + $ginner}] [expr {$w(1g) * $cinner}]] $xg]] \
        [reactive $w(1g) $cgscas [rf::subtract $ci $xg]]]
    set drive [divide {1 0} [complex 1 [expr {$w(1g) * $rgate * $cgs}]]]
    set gm [expr {[rf::magnitude $current] / [rf::magnitude $drive]}]

    # drain: what y22 holds beyond the cascode as the stage's own equations
    # give it, with the drain driven, the gate where the run puts it (gd) and
    # VCAS loaded by the other cells' decoupling (ycas), solved for the inner
    # node x, M2's gate ci and VCAS c:
    #   (ginner + gcas + j w (cinner + cgscas)) x - (gmcas + j w cgscas) ci = gdscas - gm gd / (1 + j w rgate cgs)
    #   -j w cgscas x + (1/rgcas + j w (cgscas + cgdcas)) ci - c/rgcas = j w cgdcas
    #   -ci/rgcas + (1/rgcas + 1/rcas + j w ccas + ycas) c = 0
    #   Ycascode = gmcas ci - gcas x + gdscas + j w cgdcas (1 - ci) + j w cgd (1 - gd)
    set r [expr {1.0 / $rgcas}]
    foreach frequency {1g 10g 20g} {
        set omega $w($frequency)
        set gd [ratio $values gd $frequency]
        set inner_drive [rf::multiply [complex $gm 0] [divide $gd [complex 1 [expr {$omega * $rgate * $cgs}]]]]
        set matrix [list \
            [list [complex [expr {$ginner + $gcas}] [expr {$omega * ($cinner + $cgscas)}]] [complex -$gmcas [expr {-$omega * $cgscas}]] {0.0 0.0}] \
            [list [complex 0 [expr {-$omega * $cgscas}]] [complex $r [expr {$omega * ($cgscas + $cgdcas)}]] [complex -$r 0]] \
            [list {0.0 0.0} [complex -$r 0] [add [complex [expr {$r + 1.0 / $rcas}] [expr {$omega * $ccas}]] [ratio $values ycas $frequency]]]]
        set vector [list [rf::subtract [complex $gdscas 0] $inner_drive] [complex 0 [expr {$omega * $cgdcas}]] {0.0 0.0}]
        lassign [solve $matrix $vector] x ci
        set cascode [add [scale $gmcas $ci] [scale -$gcas $x] [complex $gdscas 0] \
            [reactive $omega $cgdcas [rf::subtract {1 0} $ci]] [reactive $omega $cgd [rf::subtract {1 0} $gd]]]
        set out($frequency) [rf::subtract [ratio $values y22 $frequency] $cascode]
    }

    # What remains is M2's drain junction behind its series resistance with
    # a little conductance: the remainder at 10 GHz, less the conductance at
    # 1 GHz, is taken as one series Closs-Rloss branch, and what the branch
    # leaves of the capacitance at 1 GHz is Cdrain. The branch's conductance
    # at 20 GHz against the remainder's is left as a check.
    set gds [expr {max([lindex $out(1g) 0], 0.0)}]
    set closs 0.0
    set rloss 1.0
    lassign [divide {1.0 0.0} [rf::subtract $out(10g) [complex $gds 0]]] resistance reactance
    if {$resistance > 0 && $reactance < 0} {
        set closs [expr {-1.0 / ($w(10g) * $reactance)}]
        set rloss $resistance
    }
    set cdrain [expr {max(([lindex $out(1g) 1] - [lindex [loss_branch $w(1g) $closs $rloss] 1]) / $w(1g), 0.0)}]
    set drain_check [expr {[lindex $out(20g) 0] - $gds - [loss $w(20g) $closs $rloss]}]

    set p [dict create]
    dict set p gain_cgd_ff [expr {$cgd * 1e15}]
    dict set p gain_rgate_ohm $rgate
    dict set p gain_cgs_ff [expr {$cgs * 1e15}]
    dict set p gain_gm_ms [expr {$gm * 1e3}]
    dict set p gain_cinner_ff [expr {$cinner * 1e15}]
    dict set p gain_inner_check_ms [expr {$inner_check * 1e3}]
    dict set p gain_ccas_ff [expr {$ccas * 1e15}]
    dict set p gain_gds_ms [expr {$gds * 1e3}]
    dict set p gain_cdrain_ff [expr {$cdrain * 1e15}]
    dict set p gain_closs_ff [expr {$closs * 1e15}]
    dict set p gain_rloss_ohm $rloss
    dict set p gain_drain_check_ms [expr {$drain_check * 1e3}]
    return $p
}

proc bench::parameters {blocks swing wires} {
    variable codes
    set values [log_values [file join $blocks run.log]]
    set p [dict create]
    foreach name {gain_ibias_ma gain_vgate_v gain_vinner_v gain_vdrain_v gain_vcas_v gain_ginner_ms gain_gmcas_ms gain_gcas_ms gain_gdscas_ms gain_cgscas_ff gain_cgdcas_ff
                  gain_rgm1_ohm gain_rgcas_ohm
                  bias_iref_v bias_rgt_kohm bias_rcas_kohm servo_vtrimg_v servo_vtrimd_v
                  comp_cc1_ff comp_rg_ohm comp_cc2_ff comp_rd_ohm comp_rs_ohm comp_cs_ff comp_cgd_ff comp_cdrain_ff comp_csense_ff comp_rgate_ohm} {
        dict set p $name [value $values $name]
    }
    foreach code $codes {
        foreach name {ic_ua gm_ms gmb_ms gds_ms cgs_ff rdc_kohm gm_re_2g_ms gm_re_10g_ms gm_re_20g_ms gm_im_10g_ms} {
            dict set p comp_${name}_c$code [value $values comp_${name}_c$code]
        }
    }
    set p [dict merge $p [gain_parameters $values]]
    lassign [saturation_current $swing [expr {[dict get $p gain_gm_ms] * 1e-3}]] isat swing
    dict set p gain_isat_ma [expr {$isat * 1e3}]
    dict set p gain_swing_1db_mv [expr {$swing * 1e3}]

    # comp pole (g'm + 1/Rdc)/(Cs + Cgs) at each code, as the model holds it
    foreach code $codes {
        set conductance [expr {([dict get $p comp_gm_ms_c$code] + [dict get $p comp_gmb_ms_c$code]) * 1e-3 \
            + 1.0 / ([dict get $p comp_rdc_kohm_c$code] * 1e3)}]
        set capacitance [expr {([dict get $p comp_cs_ff] + [dict get $p comp_cgs_ff_c$code]) * 1e-15}]
        dict set p comp_pole_ghz_c$code [expr {$conductance / (2 * acos(-1) * $capacitance) * 1e-9}]
    }
    dict set p bias_riref_kohm [expr {[dict get $p bias_iref_v] / 100e-6 * 1e-3}]
    return $p
}

# card values of the gain stage in SI units, from the block run
proc bench::gain_card {p} {
    set f 1e-15
    return [dict create \
        ibias [expr {[dict get $p gain_ibias_ma] * 1e-3}] \
        vgate [dict get $p gain_vgate_v] \
        vinner [dict get $p gain_vinner_v] \
        vdrain [dict get $p gain_vdrain_v] \
        vcas [dict get $p gain_vcas_v] \
        cgs [expr {[dict get $p gain_cgs_ff] * $f}] \
        rgate [dict get $p gain_rgate_ohm] \
        cgd [expr {[dict get $p gain_cgd_ff] * $f}] \
        gm [expr {[dict get $p gain_gm_ms] * 1e-3}] \
        isat [expr {[dict get $p gain_isat_ma] * 1e-3}] \
        gcas [expr {[dict get $p gain_gcas_ms] * 1e-3}] \
        ginner [expr {[dict get $p gain_ginner_ms] * 1e-3}] \
        cinner [expr {[dict get $p gain_cinner_ff] * $f}] \
        rgcas [dict get $p gain_rgcas_ohm] \
        gmcas [expr {[dict get $p gain_gmcas_ms] * 1e-3}] \
        gdscas [expr {[dict get $p gain_gdscas_ms] * 1e-3}] \
        cgscas [expr {[dict get $p gain_cgscas_ff] * $f}] \
        cgdcas [expr {[dict get $p gain_cgdcas_ff] * $f}] \
        ccas [expr {[dict get $p gain_ccas_ff] * $f}] \
        gds [expr {[dict get $p gain_gds_ms] * 1e-3}] \
        cdrain [expr {[dict get $p gain_cdrain_ff] * $f}] \
        closs [expr {[dict get $p gain_closs_ff] * $f}] \
        rloss [dict get $p gain_rloss_ohm]]
}

# cards: a dict of tap to gain card, so that each tap can carry its own fit
proc bench::model_cards {p wires vdd cards} {
    variable codes
    set f 1e-15
    set comp [list \
        venable [expr {$vdd / 2.0}] \
        cc1 [expr {[dict get $p comp_cc1_ff] * $f}] \
        rg [dict get $p comp_rg_ohm] \
        cc2 [expr {[dict get $p comp_cc2_ff] * $f}] \
        rd [dict get $p comp_rd_ohm] \
        cs [expr {[dict get $p comp_cs_ff] * $f + [dict get $wires comp_source]}] \
        cgd [expr {[dict get $p comp_cgd_ff] * $f + [dict get $wires comp_gd]}] \
        cdrain [expr {[dict get $p comp_cdrain_ff] * $f + [dict get $wires comp_drain]}] \
        cgate [dict get $wires comp_gate] \
        rgate [dict get $p comp_rgate_ohm]]
    foreach code $codes {
        lappend comp \
            ic_$code [expr {[dict get $p comp_ic_ua_c$code] * 1e-6}] \
            gm_$code [expr {[dict get $p comp_gm_ms_c$code] * 1e-3}] \
            gmb_$code [expr {[dict get $p comp_gmb_ms_c$code] * 1e-3}] \
            gds_$code [expr {[dict get $p comp_gds_ms_c$code] * 1e-3}] \
            cgs_$code [expr {[dict get $p comp_cgs_ff_c$code] * $f + [dict get $wires comp_gs]}] \
            rdc_$code [expr {[dict get $p comp_rdc_kohm_c$code] * 1e3}]
    }
    set bias [list \
        riref [expr {[dict get $p bias_riref_kohm] * 1e3}] \
        vgt0 [dict get $p gain_vgate_v] \
        rgt [expr {[dict get $p bias_rgt_kohm] * 1e3}] \
        vcas0 [dict get $p gain_vcas_v] \
        rcas [expr {[dict get $p bias_rcas_kohm] * 1e3}] \
        vtrimg0 [dict get $p servo_vtrimg_v] \
        vtrimd0 [dict get $p servo_vtrimd_v]]

    set lines [list "* model parameters at [setting SIGNOFF_CORNER], from the block runs and the extracted core"]
    set models {}
    foreach tap {1 2 3 4 5} {
        lappend models gain_stage$tap ridgeline_gain [dict get $cards $tap]
    }
    lappend models comp_stage ridgeline_comp $comp bias_stage ridgeline_bias $bias
    foreach {card module values} $models {
        lappend lines ".model $card $module"
        foreach {name value} $values {
            lappend lines [format "+ %s=%.6g" $name $value]
        }
    }
    foreach {name value} $wires {
        if {![string match comp_* $name]} {
            # ngspice refuses a capacitor of exactly zero
            lappend lines [format ".param wire_%s=%.6g" $name [expr {max($value, 1e-19)}]]
        }
    }
    return "[join $lines \n]\n"
}

proc bench::print_parameters {p wires} {
    foreach name [lsort [dict keys $p]] {
        if {[regexp {^(gain|comp|bias|servo)_} $name]} {
            figure $name [dict get $p $name] %.5g
        }
    }
    foreach name [lsort [dict keys $wires]] {
        figure wire_${name}_ff [expr {[dict get $wires $name] * 1e15}] %.3f
    }
}

# Fit at the taps

# dict keyed by "measured driven" port names, each a list of {re im} from
# 1 to 20 GHz in 1 GHz steps
proc bench::tap_admittances {folder code} {
    set ports {g1 g2 g3 g4 g5 d1 d2 d3 d4 d5}
    set result [dict create]
    foreach driven $ports {
        set table [table::read [file join $folder taps_${driven}_c$code.dat] 21]
        foreach port $ports index {1 3 5 7 9 11 13 15 17 19} {
            set values [lmap re [table::column $table $index] im [table::column $table [expr {$index + 1}]] {list $re $im}]
            if {[llength $values] != 20} {
                error "model bench: [file join $folder taps_${driven}_c$code.dat] holds [llength $values] frequencies, not 20"
            }
            dict set result "$port $driven" $values
        }
    }
    return $result
}

# One step of the fit at the taps, at code 00 where the cells are off and
# their loading stays. Each gain stage's drain capacitance and each gate
# tap's wiring capacitance move by the difference in Im(y22) and Im(y11) at
# 10 GHz between the extracted core and the model, which holds what the
# drawn devices add beyond the wiring capacitors. Cgs stays as the block run
# has it, because it sits behind the gate's series loss, which would move
# with it. Conductances, gm and the inner pole stay as well. The result is
# the largest difference before the step, in fF.
proc bench::fit_step {cards wires transistor model} {
    set w10 [expr {2 * acos(-1) * 10e9}]
    set t [tap_admittances $transistor 00]
    set m [tap_admittances $model 00]
    set residual 0.0
    foreach tap {1 2 3 4 5} {
        set drain [expr {([lindex [lindex [dict get $t "d$tap d$tap"] 9] 1] - [lindex [lindex [dict get $m "d$tap d$tap"] 9] 1]) / $w10}]
        set gate [expr {([lindex [lindex [dict get $t "g$tap g$tap"] 9] 1] - [lindex [lindex [dict get $m "g$tap g$tap"] 9] 1]) / $w10}]
        dict set cards $tap cdrain [expr {max([dict get $cards $tap cdrain] + $drain, 0.0)}]
        dict set wires g$tap [expr {max([dict get $wires g$tap] + $gate, 0.0)}]
        set residual [expr {max($residual, abs($drain), abs($gate))}]
    }
    return [list $cards $wires [expr {$residual * 1e15}]]
}

proc bench::print_cards {cards wires} {
    foreach tap {1 2 3 4 5} {
        figure tap${tap}_cdrain_ff [expr {[dict get $cards $tap cdrain] * 1e15}] %.5g
        figure tap${tap}_wire_g_ff [expr {[dict get $wires g$tap] * 1e15}] %.5g
    }
}

# Results

proc bench::spread_db {data low high} {
    return [rf::spread [dict get $data freq] [rf::db_list [dict get $data s21]] $low $high]
}

proc bench::sparam_figures {model transistor} {
    variable codes
    foreach folder [list $model $transistor] {
        runlog::distinct [lmap code $codes {file join $folder sparam_c$code.s2p}]
    }
    foreach code $codes {
        set m($code) [touchstone::read [file join $model sparam_c$code.s2p]]
        set t($code) [touchstone::read [file join $transistor sparam_c$code.s2p]]
    }
    set bw_model [rf::bandwidth $m(10)]
    set bw_transistor [rf::bandwidth $t(10)]
    figure bw_model_ghz [expr {$bw_model / 1e9}]
    figure bw_transistor_ghz [expr {$bw_transistor / 1e9}]
    figure bw_error_pct [expr {100.0 * abs($bw_model - $bw_transistor) / $bw_transistor}] %.3f
    figure s21_1g_model_db [rf::s21_db_at $m(10) 1e9]
    figure s21_1g_transistor_db [rf::s21_db_at $t(10) 1e9]
    set bw00_model [rf::bandwidth $m(00)]
    set bw00_transistor [rf::bandwidth $t(00)]
    figure bw00_model_ghz [expr {$bw00_model / 1e9}]
    figure bw00_transistor_ghz [expr {$bw00_transistor / 1e9}]
    figure bw_boost_pct [expr {100.0 * ($bw_model / $bw00_model - 1.0)}] %.3f
    figure bw_boost_transistor_pct [expr {100.0 * ($bw_transistor / $bw00_transistor - 1.0)}] %.3f
    foreach code $codes {
        figure spread_model_c${code}_db [spread_db $m($code) 1e9 15e9]
        figure spread_transistor_c${code}_db [spread_db $t($code) 1e9 15e9]
    }
    # S21 of both from 1 to 20 GHz, for the shape
    foreach f {5e9 8e9 10e9 12e9 15e9 20e9} {
        set name [format %.0fg [expr {$f / 1e9}]]
        figure s21_${name}_model_db [rf::s21_db_at $m(10) $f]
        figure s21_${name}_transistor_db [rf::s21_db_at $t(10) $f]
    }
}

# the block-run stage with the extracted wiring, before the fit at the taps
proc bench::leaf_figures {model transistor} {
    set bandwidth [rf::bandwidth [touchstone::read [file join $model sparam_c10.s2p]]]
    set reference [rf::bandwidth [touchstone::read [file join $transistor sparam_c10.s2p]]]
    figure bw_leaf_ghz [expr {$bandwidth / 1e9}]
    figure bw_leaf_error_pct [expr {100.0 * abs($bandwidth - $reference) / $reference}] %.3f
}

proc bench::p1db_figure {name folder} {
    figure $name [lindex [p1db::measure $folder] 1] %.3f
}

# Main

# After the block runs: the parameters are printed, and the model is
# written with the block-run stage at every tap, once for the record and
# once as the start of the fit.
proc bench::derive {blocks swing netlist} {
    variable state
    set wires [wiring $netlist]
    set p [parameters $blocks $swing $wires]
    print_parameters $p $wires
    set cards [dict create]
    foreach tap {1 2 3 4 5} {
        dict set cards $tap [gain_card $p]
    }
    set state [dict create p $p wires $wires cards $cards]
    set dir [setting SIGNOFF_DIR]
    write_text [file join $dir model_params_leaf.spice] [model_cards $p $wires [setting SIGNOFF_VDD] $cards]
    write_text [file join $dir model_params.spice] [model_cards $p $wires [setting SIGNOFF_VDD] $cards]
}

proc bench::fit {transistor model step} {
    variable state
    lassign [fit_step [dict get $state cards] [dict get $state wires] $transistor $model] cards wires residual
    dict set state cards $cards
    dict set state wires $wires
    figure fit_step${step}_ff $residual %.3f
    set dir [setting SIGNOFF_DIR]
    write_text [file join $dir model_params.spice] \
        [model_cards [dict get $state p] $wires [setting SIGNOFF_VDD] $cards]
}

proc bench::main {} {
    variable root
    variable kit
    variable state
    variable fit_steps
    set dir [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set started [clock seconds]
    spiceinit $dir

    set cells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    write_text [file join $dir amplifier_model.spice] [amplifier model_core]
    write_text [file join $dir amplifier_transistor.spice] [amplifier da_core]
    set core [file join $root model ridgeline_core.spice]
    set model_circuit [list $header [file join $dir model_params.spice] $core $cells [file join $dir amplifier_model.spice]]
    set leaf_circuit [list $header [file join $dir model_params_leaf.spice] $core $cells [file join $dir amplifier_model.spice]]
    set transistor_circuit [list $header $netlist $cells [file join $dir amplifier_transistor.spice]]
    set taps_transistor [read_text [file join $root model taps.sp]]
    set taps_model [string map {" da_core\n" " model_core\n"} $taps_transistor]

    # gain cell 3 and comp cell 3, the middle of the row, as drawn
    set drawn [file join $dir drawn_cells.spice]
    write_text $drawn "[drawn_cell $netlist gain_cell gain 3 {G G3 D D3 VCAS vcas VSS VSS}]\n[drawn_cell $netlist comp_cell comp 3 {SENSE D3 INJ G3 VBC vbc VBN vbn VDD VDD VSS VSS}]"

    set blocks [folder blocks [list $header $netlist $drawn [file join $root netlist term_end.spice]] blocks.sp [read_text [file join $root model blocks.sp]]]
    set swing [folder swing [list $header $netlist $drawn] swing.sp [read_text [file join $root model swing.sp]]]
    set transistor_taps [folder transistor_taps [list $header $netlist] taps.sp $taps_transistor]
    set model_taps [folder model_taps [list $header [file join $dir model_params.spice] $core] taps.sp $taps_model]
    set sparam [deck [file join $root benches sparam.sp]]
    set p1db [deck [file join $root benches p1db.sp]]
    set twotone [deck [file join $root model twotone.sp]]

    # The extracted core's own P1dB is the p1db bench's, so only the model's
    # transient runs here
    set jobs [list \
        [dict create name swing deck swing.sp folder $swing] \
        [dict create name blocks deck blocks.sp after swing folder $blocks then [list bench::derive $blocks $swing $netlist]] \
        [dict create name transistor_taps deck taps.sp folder $transistor_taps] \
        [dict create name transistor_sparam deck sparam.sp folder [folder transistor_sparam $transistor_circuit sparam.sp $sparam]] \
        [dict create name leaf_sparam deck sparam.sp after blocks folder [folder leaf_sparam $leaf_circuit sparam.sp $sparam]]]
    set previous blocks
    for {set step 1} {$step <= $fit_steps} {incr step} {
        lappend jobs [dict create name model_taps_$step deck taps.sp after [list $previous transistor_taps] folder $model_taps \
            then [list bench::fit $transistor_taps $model_taps $step]]
        set previous model_taps_$step
    }
    lappend jobs \
        [dict create name model_sparam deck sparam.sp after $previous folder [folder model_sparam $model_circuit sparam.sp $sparam]] \
        [dict create name model_twotone deck twotone.sp after $previous folder [folder model_twotone $model_circuit twotone.sp $twotone]] \
        [dict create name model_p1db deck p1db.sp after $previous folder [folder model_p1db $model_circuit p1db.sp $p1db]]
    run_all $jobs

    print_cards [dict get $state cards] [dict get $state wires]
    leaf_figures [file join $dir leaf_sparam] [file join $dir transistor_sparam]
    sparam_figures [file join $dir model_sparam] [file join $dir transistor_sparam]
    ip3::report [file join $dir model_twotone ip3.dat]
    p1db_figure p1db_model_dbm [file join $dir model_p1db]
    puts stderr "model bench: [expr {[clock seconds] - $started}] s at [setting SIGNOFF_CORNER]"
}

if {[info script] eq $::argv0} {
    if {[catch {bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
