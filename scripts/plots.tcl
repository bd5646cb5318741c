# Datasheet runs and plots
#   tclsh scripts/plots.tcl run    simulations into build/datasheet (make datasheet-runs)
#   tclsh scripts/plots.tcl plot   plot data into build/datasheet/plots, PNGs into doc/

set root [pwd]
foreach file {touchstone rf table prbs p1db eye noise overdrive} {
    source [file join $root meas $file.tcl]
}

set config signoff/datasheet/ridgeline.toml
set runs build/datasheet
set corners {tt slow_cold slow_hot fast_cold}
set codes {00 01 10 11}
set lanes 2

# run name, bench, corners, longest first
set plan {
    overdrive overdrive {fast_cold}
    p1db      p1db      {tt}
    eye       eye       {tt}
    sparam    sparam    {tt slow_cold slow_hot fast_cold}
    noise     noise     {tt slow_cold slow_hot fast_cold}
}

proc plan_entry {name} {
    global plan
    foreach {run bench where} $plan {
        if {$run eq $name} {
            return [list $bench $where]
        }
    }
    error "plots: no run $name"
}

proc run_folder {name corner} {
    global runs
    lassign [plan_entry $name] bench
    return [file join $runs $name spec $bench $corner]
}

# The plots name the run without its core count and output folder.
proc run_command {name {short 0}} {
    global config runs
    lassign [plan_entry $name] bench where
    set command "signoff sim $config $bench --corner [join $where ,] --samples 0"
    return [expr {$short ? $command : "$command -j 1 --out $runs/$name"}]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# figures of one run at one corner, from signoff's log
proc figures {name corner} {
    global runs
    lassign [plan_entry $name] bench
    set log [file join $runs $name.log]
    if {![file exists $log]} {
        error "plots: no log $log; run 'tclsh scripts/plots.tcl run' first"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp "^$bench $corner: (.*)$" $line -> rest]} {
            set result {}
            foreach pair [split [string map {", " \x1f} $rest] \x1f] {
                if {![regexp {^([A-Za-z0-9_]+)=(\S+)$} $pair -> key value]} {
                    error "plots: $bench at $corner failed: $rest"
                }
                dict set result $key $value
            }
            return $result
        }
    }
    error "plots: $log has no figures of $bench at $corner"
}

# The extracted da_core is flat, and its schematic instantiates gain_cell.
proc view {name corner} {
    set cells [file join [run_folder $name $corner] cells.spice]
    if {![file exists $cells]} {
        error "plots: no netlist $cells"
    }
    if {![regexp {(?w)^\.subckt da_core .*?^\.ends} [read_text $cells] core]} {
        error "plots: $cells holds no da_core"
    }
    return [expr {[regexp -nocase {\mgain_cell\M} [lrange [split $core \n] 1 end]] ? "schematic da_core" : "extracted da_core"}]
}

proc one_view {name where} {
    set views [lsort -unique [lmap corner $where {view $name $corner}]]
    return [join $views ", "]
}

# simulations

proc run_all {} {
    global runs plan lanes
    file mkdir $runs
    set jobs {}
    foreach {name bench where} $plan {
        lappend jobs "[run_command $name] > [file join $runs $name.log] 2>&1"
    }
    set handle [open [file join $runs jobs] w]
    puts $handle [join $jobs \n]
    close $handle
    puts "plots: [llength $jobs] runs, $lanes at a time, one ngspice thread each"
    catch {exec xargs -P $lanes -d \n -n 1 sh -c < [file join $runs jobs] >@ stdout 2>@ stderr}

    set failures 0
    foreach {name bench where} $plan {
        puts "== [run_command $name]"
        puts [string trim [read_text [file join $runs $name.log]]]
        foreach corner $where {
            if {[catch {figures $name $corner} message]} {
                puts $message
                incr failures
            }
        }
    }
    return $failures
}

# plot data

proc write_table {path rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join [lmap value $row {
            expr {[string is double -strict $value] ? [format %.6g $value] : $value}
        }] " "]
    }
    close $handle
}

proc gnuplot {script output settings} {
    set assignments {}
    foreach {key value} $settings {
        if {[string is double -strict $value]} {
            lappend assignments "$key=$value"
        } else {
            lappend assignments "$key='$value'"
        }
    }
    lappend assignments "output='$output'"
    exec gnuplot -e [join $assignments "; "] [file join doc plots $script.gp] 2>@ stderr
    puts "plots: $output ([file size $output] bytes)"
}

proc sparam_data {corner code} {
    return [touchstone::read [file join [run_folder sparam $corner] sparam_c$code.s2p]]
}

# rows of frequency in GHz, then one column a curve; every curve must share
# the first one's frequencies
proc curve_rows {curves} {
    set freqs [lindex $curves 0 0]
    foreach curve $curves {
        if {[lindex $curve 0] ne $freqs} {
            error "plots: the curves do not share one frequency grid"
        }
    }
    set rows {}
    for {set i 0} {$i < [llength $freqs]} {incr i} {
        set row [list [expr {[lindex $freqs $i] / 1e9}]]
        foreach curve $curves {
            lappend row [lindex $curve 1 $i]
        }
        lappend rows $row
    }
    return $rows
}

proc db_curve {data name} {
    return [list [dict get $data freq] [rf::db_list [dict get $data $name]]]
}

proc k_curve {data_list} {
    set least {}
    foreach data $data_list {
        set k [lmap point [rf::stability $data] {lindex $point 0}]
        if {$least eq ""} {
            set least $k
        } else {
            set least [lmap a $least b $k {expr {min($a, $b)}}]
        }
    }
    return [list [dict get [lindex $data_list 0] freq] $least]
}

proc plot_sparam {} {
    global runs corners codes
    set sweep [run_command sparam 1]
    set view [one_view sparam $corners]

    set curves [lmap code $codes {db_curve [sparam_data tt $code] s21}]
    write_table $runs/plots/s21_codes.dat [curve_rows $curves]
    gnuplot s21_codes doc/s21_codes.png [list data $runs/plots/s21_codes.dat run $sweep view $view corner tt]

    set curves [lmap corner $corners {db_curve [sparam_data $corner 10] s21}]
    write_table $runs/plots/s21_corners.dat [curve_rows $curves]
    gnuplot s21_corners doc/s21_corners.png [list data $runs/plots/s21_corners.dat run $sweep view $view]

    set curves [concat [lmap corner $corners {db_curve [sparam_data $corner 10] s11}] \
                       [lmap corner $corners {db_curve [sparam_data $corner 10] s22}]]
    write_table $runs/plots/match_corners.dat [curve_rows $curves]
    gnuplot match_corners doc/match_corners.png [list data $runs/plots/match_corners.dat run $sweep view $view]

    # tt against the other corner with the lowest K over every code
    set ranked [lsort -real -index 1 [lmap corner [lrange $corners 1 end] {
        list $corner [dict get [figures sparam $corner] k_min]
    }]]
    set worst_corner [lindex $ranked 0 0]
    set curves [lmap corner [list tt $worst_corner] {
        k_curve [lmap code $codes {sparam_data $corner $code}]
    }]
    write_table $runs/plots/stability.dat [curve_rows $curves]
    gnuplot stability doc/stability.png [list data $runs/plots/stability.dat run $sweep view $view worst_title "$worst_corner, least K"]

    set curves [lmap corner $corners {
        lassign [rf::group_delays [sparam_data $corner 10]] freqs delays
        list $freqs [lmap delay $delays {expr {$delay * 1e12}}]
    }]
    write_table $runs/plots/group_delay.dat [curve_rows $curves]
    set titles {}
    foreach corner $corners index {1 2 3 4} {
        lappend titles title$index [format "%s, %.1f ps spread" $corner [dict get [figures sparam $corner] gd_spread_1_15g_ps]]
    }
    gnuplot group_delay doc/group_delay.png [concat [list data $runs/plots/group_delay.dat run $sweep view $view] $titles]
}

proc plot_p1db {} {
    global runs
    set folder [run_folder p1db tt]
    set table [table::read [file join $folder p1db.dat] 3]
    set ::p1db::steps 16
    set ::p1db::step_time 2e-9
    set points [p1db::sweep [table::column $table 0] [table::column $table 1] [table::column $table 2]]
    set gain [lindex [p1db::reference $points] 1]
    set p1db_out [p1db::compression $points]
    write_table $runs/plots/p1db.dat [lsort -real -index 0 $points]
    gnuplot p1db doc/p1db.png [list data $runs/plots/p1db.dat run [run_command p1db 1] view [one_view p1db tt] corner tt \
                                   gain $gain p1db_out $p1db_out p1db_in [expr {$p1db_out - $gain + 1.0}]]
}

# load voltage folded over two unit intervals, with the best sampling
# instant of meas/eye.tcl at 40 ps and a blank line at every wrap
proc plot_eye {} {
    global runs
    set folder [run_folder eye tt]
    set table [table::read [file join $folder eye.dat] 3]
    set times [table::column $table 0]
    set loads [table::column $table 2]
    set best [eye::measure $times $loads $::eye::invert]
    set delay [dict get $best delay]
    set unit [expr {1.0 / $::prbs::rate}]
    set start [expr {$::prbs::lead * $unit + $delay - 0.5 * $unit}]
    set rows {}
    set previous {}
    foreach time $times value $loads {
        if {$time < $start} {
            continue
        }
        set x [expr {fmod($time - $start, 2.0 * $unit) * 1e12}]
        if {$previous ne "" && $x < $previous} {
            lappend rows {}
        }
        lappend rows [list $x [expr {$value * 1e3}]]
        set previous $x
    }
    write_table $runs/plots/eye.dat $rows
    gnuplot eye doc/eye.png [list data $runs/plots/eye.dat run [run_command eye 1] view [one_view eye tt] corner tt \
                                 opening [expr {[dict get $best opening] * 1e3}]]
}

proc plot_noise {} {
    global runs corners
    set curves [lmap corner $corners {
        set spectrum [noise::spectrum [file join [run_folder noise $corner] noise.dat]]
        list [dict get $spectrum freq] [dict get $spectrum nf_db]
    }]
    write_table $runs/plots/noise_figure.dat [curve_rows $curves]
    gnuplot noise_figure doc/noise_figure.png [list data $runs/plots/noise_figure.dat run [run_command noise 1] view [one_view noise $corners]]
}

proc plot_overdrive {} {
    global runs
    set folder [run_folder overdrive fast_cold]
    set figures [figures overdrive fast_cold]
    set table [table::read [file join $folder overdrive.dat] $::overdrive::columns]
    set rows {}
    foreach step [lsort -real -index 0 [overdrive::steps $table]] {
        lassign $step pin peaks
        lappend rows [concat [list $pin] [dict values $peaks]]
    }
    write_table $runs/plots/overdrive.dat $rows
    gnuplot overdrive doc/overdrive.png [list data $runs/plots/overdrive.dat run [run_command overdrive 1] \
                                             view [one_view overdrive fast_cold] corner fast_cold \
                                             rating $::overdrive::rating p1db_in [dict get $figures p1db_in_dbm] \
                                             pin_max [dict get $figures pin_max_dbm]]
}

# figures for the datasheet, with the runs that made them
proc summary {} {
    global runs corners
    set lines {}
    lappend lines "Datasheet figures from [file normalize $runs]" ""

    set figures [figures overdrive fast_cold]
    lappend lines "Maximum input power, fast_cold, [one_view overdrive fast_cold]: [run_command overdrive]"
    foreach key {pin_max_dbm pin_max_over_p1db_db p1db_in_dbm p1db_out_dbm gain_small_db
                 m2_ds_at_max_v m2_dg_at_max_v m2_gs_at_max_v m1_ds_at_max_v m1_dg_at_max_v m1_gs_at_max_v} {
        lappend lines [format "  %-22s %s" $key [dict get $figures $key]]
    }
    lappend lines [format "  %-22s %s" rating_v $::overdrive::rating] ""

    lappend lines "Noise figure, code 10, [one_view noise $corners]: [run_command noise]"
    lappend lines [format "  %-10s %10s %10s %16s %8s" corner nf_1g_db nf_10g_db nf_max_1_15g_db at_ghz]
    foreach corner $corners {
        set figures [figures noise $corner]
        lappend lines [format "  %-10s %10s %10s %16s %8s" $corner [dict get $figures nf_1g_db] \
                           [dict get $figures nf_10g_db] [dict get $figures nf_max_1_15g_db] [dict get $figures nf_max_at_ghz]]
    }
    lappend lines ""

    lappend lines "Group delay spread from 1 to 15 GHz, code 10, [one_view sparam $corners]: [run_command sparam]"
    lappend lines [format "  %-10s %18s %18s" corner gd_spread_1_15g_ps "spread 2 to 15 GHz"]
    foreach corner $corners {
        lassign [rf::group_delays [sparam_data $corner 10]] freqs delays
        lappend lines [format "  %-10s %18s %18.3f" $corner [dict get [figures sparam $corner] gd_spread_1_15g_ps] \
                           [expr {1e12 * [rf::spread $freqs $delays 2e9 15e9]}]]
    }
    lappend lines ""

    set figures [figures p1db tt]
    lappend lines "P1dB, tt, [one_view p1db tt]: [run_command p1db]"
    lappend lines [format "  %-22s %s" p1db_dbm [dict get $figures p1db_dbm]] ""
    set figures [figures eye tt]
    lappend lines "Eye, tt, [one_view eye tt]: [run_command eye]"
    foreach key {opening_mv opening_db sample_delay_ps} {
        lappend lines [format "  %-22s %s" $key [dict get $figures $key]]
    }
    set text [join $lines \n]
    set handle [open [file join $runs figures.txt] w]
    puts $handle $text
    close $handle
    puts $text
}

set steps [expr {[llength $argv] ? $argv : {run plot}}]
set status 0
if {"run" in $steps} {
    if {[run_all]} {
        set status 1
    }
}
if {"plot" in $steps && !$status} {
    if {[catch {
        plot_sparam
        plot_p1db
        plot_eye
        plot_noise
        plot_overdrive
        summary
    } message]} {
        puts stderr $message
        set status 1
    }
}
exit $status
