# Routed sequencer: slacks, routing violations and the arrivals of the window phases
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

set tools [file dirname [file normalize [info script]]]

# Run one OpenROAD session with only this corner's Liberty loaded
proc time_corner {work results corner liberty sdc} {
    set report [file join $work timing_$corner.rpt]
    set log [file join $work timing_$corner.log]
    file delete -- $report
    array set ::env [list FLOW_ODB [file join $results 6_final.odb] FLOW_SPEF [file join $results 6_final.spef] \
        FLOW_LIBERTY $liberty FLOW_SDC $sdc FLOW_CORNER $corner FLOW_REPORT $report]
    measure::progress "timing the $corner corner ([file tail $liberty]), log in $log"
    try {
        exec openroad -no_init -no_splash -threads 2 -exit [file join $::tools flow_timing.tcl] >& $log
    } trap CHILDSTATUS {message options} {
        measure::fail "OpenROAD stopped with status [lindex [dict get $options -errorcode] 2] at the $corner corner; see $log"
    } trap CHILDKILLED {message options} {
        measure::fail "OpenROAD was killed by [lindex [dict get $options -errorcode] 2] at the $corner corner; see $log"
    } on error {message} {
        measure::fail "OpenROAD did not finish the $corner corner: $message"
    }
    return [sequencer_flow::read_corner [measure::read_text $report "the $corner timing report" "run make sequencer-flow"] $corner]
}

# Write the arrivals as CSV with CRLF line ends
proc write_arrivals {path reports} {
    set channel [open $path w]
    fconfigure $channel -translation crlf
    puts $channel "corner,output,rise_ns,fall_ns"
    dict for {corner report} $reports {
        foreach output $sequencer_flow::outputs {
            set rise [dict get $report arrivals "$output rise"]
            set fall [dict get $report arrivals "$output fall"]
            puts $channel [format "%s,%s,%.4f,%.4f" $corner $output $rise $fall]
            measure::progress [format "%s %s: rise %.4f ns, fall %.4f ns" $corner $output $rise $fall]
        }
    }
    close $channel
}

measure::run {
    set options [measure::arguments {{config text flow/sequencer/config.mk} {sdc text flow/sequencer/constraint.sdc}} $argv]
    if {[llength [dict get $options words]] != 1} {
        measure::fail "one work folder is needed, such as build/flow/sequencer"
    }
    set sdc [dict get $options sdc]

    # Check the flow's outputs before any timing
    set work [file normalize [lindex [dict get $options words] 0]]
    set results [file join $work results $sequencer_flow::stage]
    set drc_report [file join $work reports $sequencer_flow::stage 5_route_drc.rpt]
    foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef] $drc_report $sdc] {
        if {![file isfile $path]} {
            measure::fail "$path is missing; run make sequencer-flow"
        }
    }
    set libraries [sequencer_flow::liberty_files [dict get $options config]]
    dict for {corner liberty} $libraries {
        if {![file isfile $liberty]} {
            measure::fail "the Liberty file $liberty is missing"
        }
    }
    set route_violations [sequencer_flow::count_route_violations \
        [measure::read_text $drc_report "the detailed route report" "run make sequencer-flow"]]
    measure::progress "detailed route violations: $route_violations"

    # Time each corner in a session of its own
    set reports [dict create]
    foreach corner $sequencer_flow::corners {
        set report [time_corner $work $results $corner [dict get $libraries $corner] [file normalize $sdc]]
        dict set reports $corner $report
        measure::progress [format "%s: setup slack %.4f ns, hold slack %.4f ns, antenna violations %.0f" $corner \
            [dict get $report setup_slack_ns] [dict get $report hold_slack_ns] [dict get $report antenna_violations]]
    }

    # Write the arrivals, then the figures
    write_arrivals [file join $work integrate_arrivals.csv] $reports
    dict for {name value} [sequencer_flow::summarise $reports $route_violations] {
        measure::emit $name $value
    }
}
