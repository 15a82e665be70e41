# ============================================================================
# timing.tcl  routed tf_seq timed at one library corner
# ============================================================================

set corner  $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set reports $::env(TIMING_REPORTS)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db      $results/6_final.odb

# The SDC goes before the parasitics, because a load set after read_spef is
# timed wrongly until the SPEF is read again.
read_sdc     $::env(TIMING_SDC)
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# Unclocked registers, unconstrained ports or loops fail the run.
if { ![check_setup -verbose] } {
  puts stderr "constraints are incomplete at the $corner corner"
  exit 1
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

set prefix $reports/timing_$corner

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew capacitance fanout} -digits 4 > ${prefix}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew capacitance fanout} -digits 4 > ${prefix}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    -digits 4 > ${prefix}_electrical.rpt

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# A design with no constrained path gives an infinite slack, which must fail.
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if { abs($slack) > 1e3 } {
    puts stderr "no constrained path at the $corner corner"
    exit 1
  }
}

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f"  $hold]
