# ------------------------------------------------------------------------------
# final_checks.tcl   Routed timing of the control port at each corner
# ------------------------------------------------------------------------------

# The stock final report gives the worst slack over both corners only. This
# writes each corner's checks after extraction, and the cross-clock paths
# from which the port's set-up and hold times are read.
# OpenSTA stops paths at asynchronous set and clear pins by default. The rise
# of le clears count_q through its reset while word_q samples word_ok on the
# same edge, so that race is timed as a hold path.
set sta_preset_clear_arcs_enabled 1

set report $::env(REPORTS_DIR)/6_corners.rpt
set parallel_pins [get_ports {d[*] tx_en p[*]}]

proc corner_title { title } {
  upvar 1 report report
  set channel [open $report a]
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

file delete $report

foreach corner $::env(CORNERS) {

  # Worst path to every endpoint
  foreach delay {max min} {
    corner_title "corner $corner $delay"
    report_checks -scenes $corner -path_delay $delay -format end \
      -group_path_count 1000 -endpoint_path_count 1 >> $report
  }

  # Port timing
  corner_title "corner $corner paths si"
  report_checks -scenes $corner -from [get_ports si] -path_delay min_max \
    -format full_clock_expanded >> $report
  foreach pair {{clk le} {le clk}} {
    lassign $pair from to
    corner_title "corner $corner paths $from to $to"
    report_checks -scenes $corner -from [get_clocks $from] -to [get_clocks $to] \
      -path_delay min_max -format full_clock_expanded >> $report
  }
  corner_title "corner $corner paths parallel"
  report_checks -scenes $corner -from $parallel_pins -path_delay min_max \
    -format full_clock_expanded >> $report
  corner_title "corner $corner pulse width"
  report_check_types -scenes $corner -min_pulse_width -verbose >> $report
}
