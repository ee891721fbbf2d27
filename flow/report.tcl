set results $::env(FLOW_RESULTS)
set out $::env(FLOW_REPORT)

# ROUTED DESIGN AND BOTH CORNERS
read_db $results/6_final.odb
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_spef $results/6_final.spef

# CONSTRAINTS
# The SPEF is read again after the SDC, because a set_load that comes after
# the parasitics is timed wrongly until they are read again.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
write_sdc -no_timestamp $out/timer.sdc

# SLACK
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 > $out/setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 > $out/hold_$corner.rpt
}
report_worst_slack -max -digits 4 > $out/worst.rpt
report_worst_slack -min -digits 4 >> $out/worst.rpt
report_checks -path_delay max -scenes slow -to [all_outputs] -format end -digits 4 > $out/outputs_slow.rpt

# PATHS FOR READING
report_checks -path_delay max -scenes slow -digits 4 -fields {slew cap} > $out/paths.rpt
report_checks -path_delay min -scenes fast -digits 4 -fields {slew cap} >> $out/paths.rpt
report_clock_latency >> $out/paths.rpt

# ANTENNAS AND CELLS
check_antennas -report_file $out/antenna.rpt
report_cell_usage
