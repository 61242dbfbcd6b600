# SIGN-OFF TIMING AT ONE CORNER
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design akips_holdctl
read_spef $::env(STA_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3

puts "setup_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# POWER
# OpenSTA's default activity, set here explicitly: every data input toggles once in ten clock cycles,
# the registers and gates take the activity that propagates from there, and clk toggles twice a cycle.
# A workload dump, where given, replaces it on every pin that it covers.
if {[info exists ::env(STA_POWER)]} {
  set_power_activity -input -activity 0.1 -duty 0.5
  if {[info exists ::env(STA_VCD)]} {
    read_vcd -scope akips_holdctl_workload/controller $::env(STA_VCD)
    report_activity_annotation
  }
  report_power -digits 6
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts "power_uw = [format %.3f [expr {$total * 1e6}]]"
}
