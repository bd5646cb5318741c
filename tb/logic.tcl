# Icarus runs of the trim decoder benches on the RTL and on the gate netlist:
# tclsh tb/logic.tcl [WORK_FOLDER]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {[llength $argv]} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work $root/build/logic
}
file mkdir $work

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set models $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set rtl rtl/trim_decoder.sv
set netlist build/decoder/trim_decoder_cells.v

# design views
foreach path [list $rtl $netlist $models/sg13g2_stdcell.v $models/sg13g2_udp.v] {
    if {![file readable $path]} {
        fail "missing $path (make decoder builds the netlist)"
    }
}
set views [dict create \
    rtl [list $rtl] \
    gates [list $netlist $models/sg13g2_udp.v $models/sg13g2_stdcell.v]]

set benches {trim_decoder_tb trim_decoder_reset_tb}

# compile and run
# Icarus prints a 'sorry' for each ifnone path of the kit's models. Those lines
# concern specify timing, which these zero-delay benches never use, so the
# compile log is kept in the work folder and only shown on an error.
set total 0
foreach bench $benches {
    dict for {view sources} $views {
        set name ${bench}_$view
        set image $work/$name.vvp
        file delete $image
        if {[catch {exec iverilog -g2012 -s $bench -o $image tb/$bench.sv {*}$sources \
                >& $work/$name.compile.log}]} {
            puts stderr [exec tail -n 20 $work/$name.compile.log]
            fail "$name does not compile"
        }
        if {[catch {exec vvp -n $image >& $work/$name.log}]} {
            puts stderr [exec tail -n 20 $work/$name.log]
            fail "$name failed to run"
        }

        set handle [open $work/$name.log]
        set log [read $handle]
        close $handle
        set summaries [regexp -all -line -inline {^RESULT (\S+) checks (\d+) failures (\d+)$} $log]
        if {[llength $summaries] != 4 || [lindex $summaries 1] ne $bench} {
            fail "$name printed no single summary, see $work/$name.log"
        }
        lassign $summaries - - checks failures
        if {$checks == 0} {
            fail "$name checked nothing"
        }
        set lines [regexp -all -line -inline {^FAIL .*$} $log]
        foreach line [lrange $lines 0 3] {
            puts "$name: $line"
        }
        if {[llength $lines] > 4} {
            puts "$name: [expr {[llength $lines] - 4}] more in $work/$name.log"
        }
        puts "$name: $checks checks, $failures failures"
        incr total $failures
    }
}

puts "failures = $total"
