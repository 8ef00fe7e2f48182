set results $::env(SEQFLOW_RESULTS)
set reports $::env(SEQFLOW_REPORTS)

# slow and fast timing
if { $::env(SEQFLOW_STEP) == "timing" } {
  define_corners slow fast
  read_liberty -corner slow $::env(SEQFLOW_SLOW_LIB)
  read_liberty -corner fast $::env(SEQFLOW_FAST_LIB)
  read_db $results/6_final.odb
  read_sdc $::env(SEQFLOW_SDC)
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef

  foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -group_path_count 3 \
      -format full_clock_expanded -digits 3 > $reports/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -group_path_count 3 \
      -format full_clock_expanded -digits 3 > $reports/hold_$corner.rpt
  }
  check_setup -verbose > $reports/check_setup.rpt
}

# leakage with the fast Liberty alone
if { $::env(SEQFLOW_STEP) == "power" } {
  read_liberty $::env(SEQFLOW_FAST_LIB)
  read_db $results/6_final.odb
  read_sdc $::env(SEQFLOW_SDC)
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef
  report_power -digits 6 > $reports/power_fast.rpt
}
