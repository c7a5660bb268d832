# Sequencer timing at one corner

set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

# Load the routed design
read_db $results/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Check the constraints
report_parasitic_annotation -report_unannotated
if {![check_setup -verbose]} {
  puts stderr "timing: the constraints leave paths unchecked at $corner"
  exit 1
}

# Report the worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -recovery -removal -max_slew -max_capacitance -max_fanout -digits 3
report_tns -digits 3

# Print the slacks
# Recovery and removal count as setup and hold, since both are max and min checks.
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts stderr "timing: no $name path at $corner"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $value]
}
