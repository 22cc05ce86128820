# routed timing of arkpeak_logic with one corner loaded

foreach lib $::env(ARKPEAK_LIBS) {
  read_liberty $lib
}
read_db $::env(ARKPEAK_RESULTS)/6_final.odb
read_sdc $::env(ARKPEAK_RESULTS)/6_final.sdc
read_spef $::env(ARKPEAK_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(ARKPEAK_CORNER)"
report_units

# every endpoint timed
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# worst slack and paths
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# d8 arrivals, each bit on its own
for {set bit 0} {$bit < 8} {incr bit} {
  report_checks -to [get_ports "d8_o\[$bit\]"] -path_delay max -digits 3
  report_checks -to [get_ports "d8_o\[$bit\]"] -path_delay min -digits 3
}

# area, cells and power
report_design_area
report_cell_usage
if { $::env(ARKPEAK_CORNER) == "typical" } {
  set_power_activity -input -activity 0.5
  report_power -digits 4
}
