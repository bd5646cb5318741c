# Each drawn device's fingers as one instance (make joined)
#   tclsh scripts/join_fingers.tcl MAGIC_DIR NETLIST TABLE JOINED BOUND

namespace eval join {}

proc join::fail {message} {
    error "join_fingers: $message"
}

proc join::slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# SPICE number with an engineering suffix
proc join::number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> value suffix]} {
        fail "not a number: $text"
    }
    if {![string is double -strict $value]} {
        fail "not a number: $text"
    }
    if {$suffix ne ""} {
        set value [expr {$value * $scale([string tolower $suffix])}]
    }
    return [expr {double($value)}]
}

proc join::is_mos {model} {
    return [expr {$model in {sg13_lv_nmos sg13_lv_pmos}}]
}

# Instance lines of a netlist: a list of {name nodes model params}, where
# params is a dict in the order written
proc join::instances {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^[Xx]} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
                dict set params $key $value
            } elseif {[string first = $word] < 0 && [dict size $params] == 0} {
                lappend nodes $word
            } else {
                fail "unparsed word '$word' in: $line"
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        lappend result [list [lindex $words 0] $nodes $model $params]
    }
    return $result
}

# The MOS devices of a Magic .ext file: {model x y w l gate source drain bulk}
# with x, y and sizes in the file's units
proc join::ext_devices {text} {
    set result {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} {
            continue
        }
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        lassign $words - kind model x y
        if {![is_mos $model]} {
            continue
        }
        if {$kind ne "msubckt"} {
            fail "MOS device of kind $kind in: $line"
        }
        set sizes [dict create]
        set names {}
        foreach word [lrange $words 7 end] {
            if {[string index $word 0] eq "\""} {
                lappend names [string trim $word \"]
            } elseif {[regexp {^([wl])=(\d+)$} $word -> key value]} {
                dict set sizes $key $value
            }
        }
        if {[llength $names] != 4 || ![dict exists $sizes w] || ![dict exists $sizes l]} {
            fail "unparsed MOS device: $line"
        }
        lassign $names bulk gate source drain
        lappend result [list $model $x $y [dict get $sizes w] [dict get $sizes l] $gate $source $drain $bulk]
    }
    return $result
}

# Magic's node names against the netlist's, from the two netlists' instance
# lines, which signoff writes in one order
proc join::name_map {magic final} {
    if {[llength $magic] != [llength $final]} {
        fail "flat.spice has [llength $magic] instances and the netlist [llength $final]"
    }
    set names [dict create]
    foreach one $magic other $final {
        lassign $one name nodes model
        lassign $other name2 nodes2 model2
        if {$name ne $name2 || $model ne $model2 || [llength $nodes] != [llength $nodes2]} {
            fail "instance $name of flat.spice is not $name2 of the netlist"
        }
        foreach node $nodes node2 $nodes2 {
            if {[dict exists $names $node] && [dict get $names $node] ne $node2} {
                fail "Magic's node $node is both [dict get $names $node] and $node2"
            }
            dict set names $node $node2
        }
    }
    return $names
}

# A finger's nets as one key: model, w, l, gate, bulk and the unordered pair
proc join::signature {model w l gate source drain bulk} {
    return [list $model [format %.4f $w] [format %.4f $l] $gate $bulk [lsort [list $source $drain]]]
}

# Drawn devices: {model w l ng path boxes}, boxes a flat list of four numbers
proc join::table {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words model w l ng path
        set boxes [lrange $words 5 end]
        if {![is_mos $model] || ![string is double -strict $w] || ![string is double -strict $l]
            || ![string is integer -strict $ng] || $ng < 1 || [llength $boxes] != 4 * $ng} {
            fail "garbled device line: $line"
        }
        foreach value $boxes {
            if {![string is double -strict $value]} {
                fail "garbled device line: $line"
            }
        }
        lappend result [list $model $w $l $ng $path $boxes]
    }
    if {![llength $result]} {
        fail "the device table lists no device"
    }
    return $result
}

# Each drawn device's fingers, as indices into the netlist's instances. Every
# finger must be claimed by exactly one gate box.
proc join::claim {devices fingers} {
    set tolerance 0.011
    set owners [dict create]
    set index 0
    foreach device $devices {
        dict set owners $index {}
        incr index
    }
    foreach finger $fingers {
        lassign $finger instance x y
        set owner ""
        set index 0
        foreach device $devices {
            foreach {x1 y1 x2 y2} [lindex $device 5] {
                if {$x >= $x1 - $tolerance && $x <= $x2 + $tolerance
                    && $y >= $y1 - $tolerance && $y <= $y2 + $tolerance} {
                    if {$owner ne "" && $owner != $index} {
                        fail "the finger at $x $y lies in two drawn devices"
                    }
                    set owner $index
                }
            }
            incr index
        }
        if {$owner eq ""} {
            fail "no drawn device claims the finger at $x $y ([lindex $finger 3])"
        }
        dict lappend owners $owner $instance
    }
    return $owners
}

# One drawn device from its finger instances: {nodes model params ng name
# fingers}, with areas and perimeters summed by each finger's orientation and
# fingers a list of {name areas}, each turned to the device's orientation
proc join::device {entry instances} {
    lassign $entry model w l ng path
    if {[llength $instances] != $ng} {
        fail "$path has $ng fingers drawn and [llength $instances] in the netlist"
    }
    set first [lindex $instances 0]
    lassign $first - nodes - params
    lassign $nodes drain gate source bulk
    set flags [dict remove $params ad as pd ps w l]
    set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
    set oriented {}
    foreach instance $instances {
        lassign $instance name nodes2 model2 params2
        lassign $nodes2 drain2 gate2 source2 bulk2
        if {$model2 ne $model} {
            fail "$path is $model in the GDS and $model2 in the netlist ($name)"
        }
        if {abs([number [dict get $params2 w]] * 1e6 - $w) > 1e-3
            || abs([number [dict get $params2 l]] * 1e6 - $l) > 1e-3} {
            fail "$path has fingers of $w by $l um in the GDS and $name of [dict get $params2 w] by [dict get $params2 l]"
        }
        if {[dict remove $params2 ad as pd ps w l] ne $flags} {
            fail "$path mixes instance flags: $name has [dict remove $params2 ad as pd ps w l], not $flags"
        }
        if {$gate2 ne $gate || $bulk2 ne $bulk} {
            fail "$path mixes gate or bulk nets ($name)"
        }
        if {$drain2 eq $drain && $source2 eq $source} {
            set order {ad ad as as pd pd ps ps}
        } elseif {$drain2 eq $source && $source2 eq $drain} {
            set order {ad as as ad pd ps ps pd}
        } else {
            fail "$path mixes source and drain nets ($name)"
        }
        set areas {ad 0.0 as 0.0 pd 0.0 ps 0.0}
        foreach {from to} $order {
            if {[dict exists $params2 $from]} {
                dict set areas $to [number [dict get $params2 $from]]
                dict set sums $to [expr {[dict get $sums $to] + [dict get $areas $to]}]
            }
        }
        lappend oriented [list $name $areas]
    }
    return [list [list $drain $gate $source $bulk] $model [dict merge $flags $sums] $ng [lindex $first 0] $oriented]
}

# SI value in the netlist's style
proc join::value {number} {
    return [format %.6g $number]
}

# Areas turned round for an instance drawn the other way
proc join::turned {areas} {
    return [dict create ad [dict get $areas as] as [dict get $areas ad] pd [dict get $areas ps] ps [dict get $areas pd]]
}

# Joined instance lines: one a drawn device, and identical drawn devices on
# the same nets (junction areas too) one line with m. With bound set every
# finger is an instance (ng=1) and identical fingers share a line.
proc join::lines {joined widths lengths bound} {
    set groups [dict create]
    foreach device $joined width $widths length $lengths {
        lassign $device nodes model params ng name oriented
        lassign $nodes drain gate source bulk
        set flags [dict remove $params ad as pd ps]
        set key [list $model $gate $bulk [lsort [list $drain $source]] $width $length $flags]
        if {$bound} {
            set parts [lmap finger $oriented {list [lindex $finger 0] $nodes [lindex $finger 1] 1}]
        } else {
            set parts [list [list $name $nodes [dict filter $params key ad as pd ps] $ng]]
        }

        # the first part on a key sets the orientation of the rest
        foreach part $parts {
            lassign $part name2 nodes2 areas fingers
            if {[dict exists $groups $key]} {
                set first [lindex [dict get $groups $key] 0 1]
                if {[lindex $first 0] ne [lindex $nodes2 0]} {
                    set nodes2 $first
                    set areas [turned $areas]
                }
            }
            set values [lmap area {ad pd as ps} {value [dict get $areas $area]}]
            dict lappend groups $key [list $name2 $nodes2 $values $fingers]
        }
    }
    set result {}
    dict for {key members} $groups {
        lassign $key model - - - width length flags
        set alike [dict create]
        foreach member $members {
            lassign $member name nodes values fingers
            dict lappend alike [list $nodes $values $fingers] $name
        }
        dict for {shape names} $alike {
            lassign $shape nodes values fingers
            set line "[lindex $names 0] [join $nodes] $model"
            foreach area {ad pd as ps} number $values {
                append line " $area=$number"
            }
            append line " w=[value [expr {$width * $fingers * 1e-6}]] l=[value [expr {$length * 1e-6}]]"
            append line " ng=$fingers m=[llength $names]"
            dict for {flag setting} $flags {
                append line " $flag=$setting"
            }
            lappend result $line
        }
    }
    return $result
}

# MOS instances as a sorted list of single fingers, each with its source
# and drain in name order, m expanded, numbers as numbers
proc join::expand {lines} {
    set result {}
    foreach instance [instances [join $lines \n]] {
        lassign $instance - nodes model params
        if {![is_mos $model]} {
            continue
        }
        lassign $nodes drain gate source bulk
        set count [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
        if {$ng != 1} {
            fail "expand takes single fingers, not ng=$ng"
        }
        set values [dict create]
        dict for {key setting} [dict remove $params m ng] {
            dict set values $key [expr {$key in {w l ad as pd ps} ? [format %.5g [number $setting]] : $setting}]
        }
        if {[string compare $source $drain] < 0} {
            set values [dict merge $values [turned $values]]
            lassign [list $source $drain] drain source
        }
        set values [lsort -stride 2 -index 0 $values]
        for {set i 0} {$i < $count} {incr i} {
            lappend result [list $drain $gate $source $bulk $model $values]
        }
    }
    return [lsort $result]
}

# The whole join: the joined netlist's text and the bound's. MAGIC_DIR's
# flat.ext gives each finger a point inside its gate, which picks its drawn
# device from the GDS's table; flat.spice names Magic's nodes in the
# netlist's order. The bound keeps every finger its own instance.
proc join::run {ext_text log_text magic_text final_text table_text} {
    if {![regexp -line {^UNIT\s+([0-9.eE+-]+)\s*$} $log_text -> unit] || ![string is double -strict $unit] || $unit <= 0} {
        fail "extract.log gives no UNIT line"
    }
    set final [instances $final_text]
    set names [name_map [instances $magic_text] $final]

    # the points of each signature, from the .ext
    set points [dict create]
    foreach device [ext_devices $ext_text] {
        lassign $device model x y w l gate source drain bulk
        foreach node [list $gate $source $drain $bulk] {
            if {![dict exists $names $node]} {
                fail "Magic's node $node is in no instance"
            }
        }
        set key [signature $model [expr {$w * $unit}] [expr {$l * $unit}] \
            [dict get $names $gate] [dict get $names $source] [dict get $names $drain] [dict get $names $bulk]]
        dict lappend points $key [list [expr {$x * $unit}] [expr {$y * $unit}]]
    }

    # each MOS finger of the netlist takes a point of its signature
    set fingers {}
    set mos [dict create]
    foreach instance $final {
        lassign $instance name nodes model params
        if {![is_mos $model]} {
            continue
        }
        if {[llength $nodes] != 4 || ![dict exists $params w] || ![dict exists $params l]} {
            fail "unparsed MOS instance $name"
        }
        lassign $nodes drain gate source bulk
        set key [signature $model [expr {[number [dict get $params w]] * 1e6}] \
            [expr {[number [dict get $params l]] * 1e6}] $gate $source $drain $bulk]
        if {![dict exists $points $key] || ![llength [dict get $points $key]]} {
            fail "no point in the .ext for $name ($key)"
        }
        lassign [lindex [dict get $points $key] 0] x y
        dict set points $key [lrange [dict get $points $key] 1 end]
        lappend fingers [list $name $x $y $key]
        dict set mos $name $instance
    }
    dict for {key left} $points {
        if {[llength $left]} {
            fail "the .ext has [llength $left] more fingers than the netlist for $key"
        }
    }

    set devices [table $table_text]
    set owners [claim $devices $fingers]
    set joined {}
    set widths {}
    set lengths {}
    dict for {index members} $owners {
        set entry [lindex $devices $index]
        if {![llength $members]} {
            fail "no finger of the netlist lies in [lindex $entry 4]"
        }
        set instances [lmap name [lsort -dictionary $members] {dict get $mos $name}]
        lappend joined [device $entry $instances]
        lappend widths [lindex $entry 1]
        lappend lengths [lindex $entry 2]
    }

    set texts {}
    foreach bound {0 1} {
        set lines [lines $joined $widths $lengths $bound]
        set kept {}
        set placed 0
        foreach line [split $final_text \n] {
            if {[regexp {^[Xx](\S*)\s} $line -> -] && [dict exists $mos [lindex $line 0]]} {
                if {!$placed} {
                    lappend kept {*}$lines
                    set placed 1
                }
                continue
            }
            if {[regexp {^\*.*extracted by} $line]} {
                set line [expr {$bound
                    ? "* every drawn finger its own instance (ng=1), written by scripts/join_fingers.tcl"
                    : "* each drawn device one instance, written by scripts/join_fingers.tcl"}]
            }
            lappend kept $line
        }
        lappend texts [join $kept \n]
    }

    # the bound must be signoff's circuit, finger for finger
    if {[expand [split [lindex $texts 1] \n]] ne [expand [split $final_text \n]]} {
        fail "the bound's fingers are not the netlist's"
    }
    return $texts
}

proc join::main {argv} {
    if {[llength $argv] != 5} {
        fail "usage: join_fingers.tcl MAGIC_DIR NETLIST TABLE JOINED BOUND"
    }
    lassign $argv folder netlist table joined bound
    lassign [run [slurp [file join $folder flat.ext]] [slurp [file join $folder extract.log]] \
        [slurp [file join $folder flat.spice]] [slurp $netlist] [slurp $table]] text bound_text
    foreach path [list $joined $bound] content [list $text $bound_text] {
        file mkdir [file dirname $path]
        set handle [open $path.tmp w]
        puts -nonewline $handle $content
        close $handle
        file rename -force $path.tmp $path
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {join::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
