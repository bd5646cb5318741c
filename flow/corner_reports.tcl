# Worst setup and hold slack of the routed decoder at each corner, on the
# parasitics that final_report.tcl has just extracted
foreach corner $::env(CORNERS) {
  set path $::env(REPORTS_DIR)/6_finish_$corner.rpt
  set handle [open $path w]
  puts $handle "corner $corner"
  puts $handle "setup_slack_ns [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $handle "hold_slack_ns [format %.4f [sta::worst_slack -min -scene $corner]]"
  close $handle
  report_checks -scenes $corner -path_delay max -fields {slew cap input net} >> $path
  report_checks -scenes $corner -path_delay min -fields {slew cap input net} >> $path
}
