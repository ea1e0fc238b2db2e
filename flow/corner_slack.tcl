# Worst slack at one corner

read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
read_spef $::env(CTRL_SPEF)

# Read the constraints on the built tree
# The SDC's set_load is timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

# Print both sides, recovery and clock gating included
puts [format "setup_slack = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack = %.4f" [sta::worst_slack -min]]
report_checks -path_delay max -digits 3 -group_path_count 5
report_checks -path_delay min -digits 3 -group_path_count 5
report_check_types -max_slew -max_capacitance -max_fanout -violators
