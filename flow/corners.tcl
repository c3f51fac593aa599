# Routed kd_encoder at the slow and fast corners, and its power at typical

set results $::env(RESULTS_DIR)
set report $::env(REPORTS_DIR)/kd_corners.rpt

proc section { report name } {
  set out [open $report a]
  puts $out "== $name"
  close $out
}

define_corners slow fast typical
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
foreach lib $::env(LIB_FILES) { read_liberty -corner typical $lib }
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

close [open $report w]
section $report units
sta::redirect_file_append_begin $report
report_units
sta::redirect_file_end

# Worst path of each group
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    section $report "$check $corner"
    report_checks -corner $corner -path_delay $delay -group_path_count 1 -digits 4 >> $report
  }
}

# Power at 250 MHz
# Each THERM bit toggles in one conversion of five, a little above the 0.12 to 0.22 of the
# droop record. The reset stays high and the clock toggles twice a period.
set_power_activity -input -activity 0.2
set_power_activity -input_ports rst_n -activity 0
section $report "power typical"
report_power -corner typical -digits 6 >> $report
