# Routed sequencer at one corner: slack with the routed parasitics, and where asked, area,
# antennas and the power of an activity file
foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if { ![info exists ::env($name)] } {
    puts stderr "corner.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Constraints
puts "check_setup:"
check_setup -verbose
puts "constraints checked"

# Slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "checks done"

if { ![info exists ::env(FLOW_VCD)] } {
  exit
}

# Outline and area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  puts [format "%s %.3f %.3f um" $name [expr {double([$box dx]) / $micron}] \
    [expr {double([$box dy]) / $micron}]]
}
report_design_area

# Antennas
check_antennas

# Power
read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation
report_power -digits 6
