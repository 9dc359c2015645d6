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

# DERATE
# The slowest and the fastest register-to-register paths are timed again on the same pins with
# the derate removed, so the derate printed is the one that the slack figures above carry. The
# arrival is taken from the launching clock edge, since a path launched on the falling edge
# would otherwise carry half a period that no derate touches.
proc register_path { kind args } {
  set ends [find_timing_paths -path_delay $kind {*}$args -group_path_count 1]
  if { [llength $ends] != 1 } {
    error "no register-to-register path for $kind"
  }
  set path [lindex $ends 0]
  set points [get_property $path points]
  set arrival [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
  return [list [get_property $path startpoint] [get_property $path endpoint] $arrival]
}

set registers [list -from [all_registers -clock_pins] -to [all_registers -data_pins]]
lassign [register_path max {*}$registers] late_from late_to late_derated
lassign [register_path min {*}$registers] early_from early_to early_derated
unset_timing_derate
set late_plain [lindex [register_path max -from $late_from -to $late_to] 2]
set early_plain [lindex [register_path min -from $early_from -to $early_to] 2]
puts "late_arrival_ns = [format %.6f $late_derated]"
puts "late_arrival_plain_ns = [format %.6f $late_plain]"
puts "early_arrival_ns = [format %.6f $early_derated]"
puts "early_arrival_plain_ns = [format %.6f $early_plain]"

# DELAYS
# For the logic bench's glitch cases, which Icarus annotates with the larger value of each triple
if { $::env(STA_SDF) ne "" } {
  write_sdf -no_timestamp -divider . $::env(STA_SDF)
}
