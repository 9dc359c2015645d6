# One corner at a time, on the routed and extracted layout
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# FIGURES
set clean [check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks]
puts "constraints_clean = $clean"
puts "endpoints = [sta::endpoint_count]"
puts "setup_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_ns = [format %.4f [sta::worst_slack -min]]"
# Counted after a report, because the fanout count on its own crashed OpenROAD 26Q2 (signal 11
# in CheckFanouts)
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
