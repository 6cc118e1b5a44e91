# ============================================================================
# timing.tcl  Routed rct_ctrl timed at one corner
# ============================================================================

set derate_early 0.95
set derate_late  1.05

# ---------------------------------------------------------------- design
read_liberty $::env(RCT_LIBERTY)
read_db      $::env(RCT_ODB)
read_spef    $::env(RCT_SPEF)

set ::clock_tree_built 1
read_sdc $::env(RCT_SDC_FILE)

# ---------------------------------------------------------------- derates
foreach kind {-cell_delay -net_delay} {
    set_timing_derate $kind -early $derate_early
    set_timing_derate $kind -late  $derate_late
}
set sta_recovery_removal_checks_enabled 1

# The constraints are written back as the timer holds them, so the derate
# that is reported is the one applied.
write_sdc -no_timestamp $::env(RCT_APPLIED_SDC)

# ---------------------------------------------------------------- reports
puts "==== corner"
puts "corner $::env(RCT_CORNER)"

puts "==== checks"
check_setup -verbose

puts "==== setup"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4

puts "==== hold"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -min -digits 4

puts "==== end"
