# Routed control timing at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# Load the routed design and its parasitics
# Load one corner's Liberty a session, because a divided clock's latency
# mixes the corners in a shared one.
read_db [file join $results 6_final.odb]
read_liberty $::env(FLOW_LIBERTY)
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# Report what was timed
puts "corner $corner"
puts "liberty [file tail $::env(FLOW_LIBERTY)]"

# Check clocks, loops and endpoints
# check_setup returns 1 when it found nothing to warn of.
set clean [check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock \
    -loops -generated_clocks]
puts "setup check [expr {$clean ? {clean} : {warnings}}]"

# Report the worst slacks and the paths behind them
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "end of timing"
