# CORNER SESSION
set results $::env(ISO_CFG_RESULTS)
set corner $::env(ISO_CFG_CORNER)

read_liberty $::env(ISO_CFG_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(ISO_CFG_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# CONSTRAINT CHECK
# Unconstrained endpoints or unclocked registers would leave slack unjudged.
if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
    puts stderr "check_setup found problems at the $corner corner"
    exit 1
}

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "${corner}_setup_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "${corner}_hold_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
