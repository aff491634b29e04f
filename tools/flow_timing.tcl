# Routed sequencer at one corner

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Read the parasitics again, since a load set after them is timed wrongly until then
read_spef $::env(FLOW_SPEF)

# Log the annotation and the constraint checks
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

proc in_ns {seconds} {
    return [format %.4f [sta::time_sta_ui $seconds]]
}

set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"

# Record the derated worst slacks, and log the worst ends
puts $report "setup_slack_ns [in_ns [sta::worst_slack_cmd max]]"
puts $report "hold_slack_ns [in_ns [sta::worst_slack_cmd min]]"
report_checks -path_delay max -format end -group_path_count 5
report_checks -path_delay min -format end -group_path_count 5

# Check the antennas of the final layout
puts $report "antenna_violations [check_antennas]"

# Record the arrivals of the integrate and CMFB phases from the edge at the clock port. The
# derates are removed first, since they bound the variation rather than describe one corner.
unset_timing_derate
foreach name {integrate[0] integrate[1] integrate[2] integrate[3] integrate[4] integrate[5]
              integrate[6] integrate[7] cmfb_1 cmfb_2} {
    set port [get_ports $name]
    foreach edge {rise fall} {
        foreach path [find_timing_paths -${edge}_to $port -path_delay max] {
            puts $report "arrival $name $edge [in_ns [$path data_arrival_time]]"
        }
    }
}
close $report
