# Worst setup and hold slack of the routed layout at one corner
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
read_spef $::env(ROUTED_SPEF)

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# A design with no timed path reports infinite slack, which must not pass
foreach {name side} {setup max hold min} {
    set slack [sta::worst_slack -$side]
    if {abs($slack) > 1e6} {
        error "no timed path for $name"
    }
    puts [format "%s_slack_ns = %.4f" $name $slack]
}
