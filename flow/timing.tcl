# Routed timing at one Liberty corner

foreach name {FLOW_LIB FLOW_RULES FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}

# Load one corner's Liberty and the routed design
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract the routed nets with the corner's own RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Report the worst paths, then the worst slack of each check
set report $::env(FLOW_REPORT)
report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > $report
report_checks -path_delay min -fields {slew cap input_pins} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
