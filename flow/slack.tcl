# worst slack of the routed block at one corner, on the flow's extraction
set results $::env(HUBLUME_RESULTS)
set corner $::env(HUBLUME_CORNER)
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
array set liberty {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

read_db $results/6_final.odb
read_liberty $libraries/$liberty($corner)
set ::clock_tree_built 1
source $::env(HUBLUME_SDC)
read_spef $results/6_final.spef

check_setup -verbose
report_checks -path_delay max -format end -group_path_count 5
report_checks -path_delay min -format end -group_path_count 5
report_checks -path_delay min
puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -min]]"
