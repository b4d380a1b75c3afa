# Run through the flow's `make run`, so its variables are set. The committed SDC is read again,
# with its derate, rather than the flow's copy of it.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The flow extracts one nominal set of parasitics, so both corners read it
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# REPORT
# Written beside the final report and renamed at the end, because `make run` hides a failure
# behind its pipe.
set report $::env(REPORTS_DIR)/7_corners.rpt
file delete -force $report $report.part

check_setup -verbose > $report.part
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -fields {slew cap input net fanout} -format full_clock_expanded >> $report.part
  }
}

set summary [open $report.part a]
puts $summary "\nSPEF [file normalize $::env(RESULTS_DIR)/6_final.spef]"
puts $summary "SDC [file normalize $::env(SDC_FILE)]"
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    puts $summary [format "worst slack %s %s %.4f" $corner $delay [sta::worst_slack -scene $corner -$delay]]
  }
}
close $summary

file rename $report.part $report
