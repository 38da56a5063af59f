# one library corner, the routed netlist and its extracted parasitics, clocks propagated
foreach name {SAR_CTRL_LIBERTY SAR_CTRL_NETLIST SAR_CTRL_SPEF SAR_CTRL_SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts "sta_corner: $name names no readable file"
    exit 1
  }
}

if { [catch {
  read_liberty $::env(SAR_CTRL_LIBERTY)
  read_verilog $::env(SAR_CTRL_NETLIST)
  link_design sar_ctrl

  set ::clock_tree_built 1
  read_sdc $::env(SAR_CTRL_SDC)
  read_spef $::env(SAR_CTRL_SPEF)

  # drivers on a net without extracted parasitics; the tree's dummy loads drive no net
  with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
  puts $annotation
  set unannotated 0
  foreach line [split $annotation "\n"] {
    set pin [string trim $line]
    if { $pin eq "" || [string match "Found *" $pin] } {
      continue
    }
    if { [[get_pins $pin] net] ne "NULL" } {
      incr unannotated
    }
  }
  puts "unannotated_drivers = $unannotated"
  check_setup -verbose
  report_check_types -max_slew -max_capacitance -max_fanout
  report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

  puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
  puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
} message] } {
  puts "sta_corner: $message"
  exit 1
}
exit 0
