read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# SLACK
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "== setup check"
check_setup -verbose

puts "== paths"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# DERATE
# The same register-to-output paths are reported with and without the derate.
# Every delay on such a path is derated, so the worst path stays the same one.
proc port_path {min_max} {
    report_checks -path_delay $min_max -from [all_registers -clock_pins] -to [all_outputs] \
        -format full_clock_expanded -fields {input} -digits 9
}

puts "== late derated"
port_path max
puts "== early derated"
port_path min
unset_timing_derate
puts "== late plain"
port_path max
puts "== early plain"
port_path min
puts "== end"
