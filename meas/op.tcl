# Saturation margin from the operating-point tables of the op bench
#   tclsh meas/op.tcl [FOLDER]   reads FOLDER/run.log; VDD from SIGNOFF_VDD

source [file join [file dirname [file normalize [info script]]] runlog.tcl]

namespace eval op {
    # a device is judged when it sits in the core, carries bias current and
    # is not a switch driven to the rail
    variable prefix n.xdut.xcore.
    variable least_current 1e-6
    variable switch_share 0.95
    variable codes {01 10 11}
    # the RF model (rfmode=1) is the NQS build of PSP
    variable kinds {PSP103VA PSPNQS103VA}
    # The servo's replica PMOS, one 1.5 um finger of a trim device each, work
    # in triode as the trim devices do. No other device of the core has that
    # size, and PSP prints a PMOS with the signs of an NMOS, so the size alone
    # picks them out.
    variable triode {1.5e-6 0.13e-6}
}

# list of {code name model vds vdss vgs ids w l}, one a device, from ngspice's show tables
proc op::devices {text} {
    set code ""
    set kind ""
    set found {}
    set lines [split $text \n]
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {[regexp {^trim code (\d\d)$} $line -> code]} {
            continue
        }
        # resistors share the OSDI 'n' prefix; only the MOS tables are read
        if {[regexp {^(\S+): A simulator independent device} $line -> kind]} {
            continue
        }
        if {![string match "device *" $line] || $kind ni $op::kinds} {
            continue
        }
        if {$code eq ""} {
            error "op: device table before any trim code, line [expr {$i + 1}]"
        }
        set names [lrange $line 1 end]
        set models [lrange [string trim [lindex $lines $i+1]] 1 end]
        foreach field {vds vdss vgs ids w l} offset {2 3 4 5 6 7} {
            set row [string trim [lindex $lines $i+$offset]]
            if {[lindex $row 0] ne $field || [llength $row] != [llength $names] + 1} {
                error "op: line [expr {$i + $offset + 1}] should hold $field for [llength $names] devices: $row"
            }
            set values($field) [lrange $row 1 end]
            foreach value $values($field) {
                if {![string is double -strict $value]} {
                    error "op: '$value' on line [expr {$i + $offset + 1}] is no number"
                }
            }
        }
        foreach name $names model $models vds $values(vds) vdss $values(vdss) vgs $values(vgs) ids $values(ids) \
                w $values(w) l $values(l) {
            lappend found [list $code $name $model $vds $vdss $vgs $ids $w $l]
        }
        incr i 7
    }
    return $found
}

# show prints the circuit's last state, so after a failed op the previous
# code's tables come again
proc op::distinct {devices} {
    set tables {}
    foreach device $devices {
        dict lappend tables [lindex $device 0] [lrange $device 1 end]
    }
    set seen {}
    dict for {code table} $tables {
        if {[dict exists $seen $table]} {
            error "op: the tables of trim codes [dict get $seen $table] and $code are identical, so one code's operating point is missing"
        }
        dict set seen $table $code
    }
}

# least margin over the judged devices: {margin_v code model}
proc op::worst {devices vdd} {
    variable prefix
    variable least_current
    variable switch_share
    variable codes
    variable triode
    lassign $triode triode_w triode_l
    set worst {}
    set seen {}
    foreach device $devices {
        lassign $device code name model vds vdss vgs ids w l
        if {$code ni $seen} {
            lappend seen $code
        }
        if {![string match $prefix* $name]} {
            continue
        }
        if {abs($ids) <= $least_current || abs($vgs) >= $switch_share * $vdd} {
            continue
        }
        if {abs($w / $triode_w - 1) < 0.01 && abs($l / $triode_l - 1) < 0.01} {
            continue
        }
        set margin [expr {$vds - $vdss}]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $code $model]
        }
    }
    foreach code $codes {
        if {$code ni $seen} {
            error "op: no device table for trim code $code"
        }
    }
    if {$worst eq ""} {
        error "op: no biased device of the core in the tables"
    }
    return $worst
}

proc op::main {folder vdd} {
    runlog::check $folder
    set handle [open [file join $folder run.log]]
    set text [read $handle]
    close $handle
    set devices [devices $text]
    distinct $devices
    lassign [worst $devices $vdd] margin code model
    puts "worst device: $model at trim code $code"
    puts [format "sat_margin_mv = %.2f" [expr {1000.0 * $margin}]]
}

if {[info script] eq $::argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq "" || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "op: no run folder or no SIGNOFF_VDD"
        exit 1
    }
    if {[catch {op::main $folder $env(SIGNOFF_VDD)} message]} {
        puts stderr $message
        exit 1
    }
}
