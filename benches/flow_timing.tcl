# Routed pll_ctrl at one corner

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# load one corner's Liberty, the final layout and its extracted parasitics
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

puts "== corner $corner"

# report the worst slack, setup and recovery first, then hold and removal
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose

# count the cells apart from fill and measure the core
set block [ord::get_db_block]
set cells 0
set fill 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] isFiller]} { incr fill } else { incr cells }
}
puts "cells std $cells fill $fill"
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "core area um2 %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]

# check the final routing for antennas
check_antennas

# Report power with every input at an activity of 0.1 (transitions per clock period),
# carried through the logic without vectors.
set_power_activity -input -activity 0.1
report_power -digits 6
