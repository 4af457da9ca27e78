# halrail_ctrl figures by corner

set report $::env(REPORTS_DIR)/6_corners.rpt
set file [open $report w]
close $file

proc heading { report title } {
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file "finish $title"
  puts $file "--------------------------------------------------------------------------"
  close $file
}

# Report the worst paths of each corner on its own, since the flow's own
# report gives only the worst over both.
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    heading $report "report_checks -path_delay $delay -corner $corner"
    report_checks -path_delay $delay -corner $corner -format end -digits 3 >> $report
  }
}

# count signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
heading $report "unrouted nets"
set file [open $report a]
puts $file "unrouted nets $unrouted"
close $file

# Write a netlist of every placed cell, fill and tap cells included, for the
# transistor-level runs, since 6_final.v leaves the physical cells out.
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
