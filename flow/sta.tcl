# Routed controller timing at one corner

# load the corner and the routed design
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# extract with the kit's RC corner
define_process_corner -ext_model_index 0 $::env(STA_CORNER)
extract_parasitics -ext_model_file $::env(STA_RC_RULES)
set spef $::env(STA_OUT)/sar_ctrl_$::env(STA_CORNER).spef
write_spef $spef
read_spef $spef

# report constraints that reach nothing
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# report antennas and slack
check_antennas -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
