# the routed gate at one corner, with the flow's own extraction
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
# the ring's own clock at this corner
create_clock -name clk -period $::env(STA_PERIOD) [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay min_max -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
