# Worst setup and hold slack of the routed sequencer at one corner
set sta_recovery_removal_checks_enabled 1

read_liberty $::env(SEQUENCER_LIBERTY)
read_db $::env(SEQUENCER_RESULTS)/6_final.odb
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner = $::env(SEQUENCER_CORNER)"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# Every output must come from one register, through buffers, inverters and hold delays at most.
set unregistered {}
foreach port [get_ports -filter "direction == output"] {
  set registers 0
  foreach cell [get_fanin -to $port -flat -only_cells] {
    if {[get_property $cell is_hierarchical]} continue
    set master [get_property $cell ref_name]
    if {[string match sg13g2_dfrbp* $master]} {
      incr registers
    } elseif {![regexp {^sg13g2_(buf|inv|dlygate)} $master]} {
      lappend unregistered "[get_full_name $port] through $master"
    }
  }
  if {$registers != 1} {
    lappend unregistered "[get_full_name $port] from $registers registers"
  }
}
if {[llength $unregistered]} {
  puts "outputs not driven from a register: [join $unregistered {, }]"
  exit 1
}
puts "every output driven from its own register"
