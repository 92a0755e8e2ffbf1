# ----------------------------------------------------------------------------
# sta.tcl: worst slack of the routed sequencer at one corner
# ----------------------------------------------------------------------------

# One corner is loaded at a time, so generated latencies never mix corners.
read_db     $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc    $::env(FLOW_RESULTS)/6_final.sdc
read_spef   $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
