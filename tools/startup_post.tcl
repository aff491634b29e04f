# Startup bench figures
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

namespace eval startup {
    variable record startup.dat
    variable columns 10
    variable ramp_level 0.999
    variable start_level 0.01
    variable release_limit 0.5e-6
    variable band 20e-3
    variable fit_skip 2
    variable fit_windows 8
    variable final_tolerance 5e-3
    variable gate_settled 1e-3
    variable flat 0.5e-3
    variable frame 200e-9
}

# Time at which the supply first reaches its final level, and that level
proc startup::ramp_end {time supply} {
    variable ramp_level
    variable start_level
    set final [lindex $supply end]
    if {!($final > 0)} {
        measure::fail [format "the supply ends at %.4g V" $final]
    }
    if {[lindex $supply 0] > $start_level * $final} {
        measure::fail [format "the supply starts at %.4g V, not from zero" [lindex $supply 0]]
    }
    foreach instant $time value $supply {
        if {$value >= $ramp_level * $final} {
            return [list $instant $final]
        }
    }
}

# First rise of rst_n through level
proc startup::release_time {time reset level} {
    set count [llength $reset]
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $reset [expr {$index - 1}]]
        set after [lindex $reset $index]
        if {$before < $level && $after >= $level} {
            set start [lindex $time [expr {$index - 1}]]
            set fraction [expr {($level - $before) / (double($after) - $before)}]
            return [expr {$start + $fraction * ([lindex $time $index] - $start)}]
        }
    }
    measure::fail "rst_n is never released"
}

# The read instant of every window after release, and the same grid carried back to the start
proc startup::sample_instants {edges lead start} {
    set window $settling::window
    set first [expr {[lindex $edges 0] - $lead}]
    set instants {}
    for {set back [expr {int(floor(($first - $start) / $window))}]} {$back > 0} {incr back -1} {
        lappend instants [expr {$first - $back * $window}]
    }
    foreach edge $edges {
        lappend instants [expr {$edge - $lead}]
    }
    return $instants
}

# Level at which the samples end, from their geometric approach to it
proc startup::final_value {values} {
    variable fit_windows
    variable final_tolerance
    variable flat
    if {[llength $values] < $fit_windows} {
        measure::fail "[llength $values] windows after release, $fit_windows are needed"
    }
    if {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] < $flat} {
        return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    lassign [settling::geometric_fit $values $fit_windows] ratio final misfit
    if {$misfit > $final_tolerance} {
        measure::fail [format "the common mode does not settle geometrically (%.3g mV rms misfit)" [expr {$misfit * 1e3}]]
    }
    set left [expr {abs([lindex $values end] - $final)}]
    if {$left > $final_tolerance} {
        measure::fail [format "the record ends %.3g mV from the final common mode, more than %g mV" \
            [expr {$left * 1e3}] [expr {$final_tolerance * 1e3}]]
    }
    measure::progress [format "common mode settles by %.4f a window" $ratio]
    return $final
}

# Time from since until values stay within band of final
proc startup::settle_time {instants values final since} {
    variable band
    set last_outside -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set last_outside $index
        }
        incr index
    }
    if {$last_outside == [llength $values] - 1} {
        measure::fail [format "the common mode ends %.4g mV from its final value" \
            [expr {([lindex $values end] - $final) * 1e3}]]
    }
    return [expr {max(0.0, [lindex $instants [expr {$last_outside + 1}]] - $since)}]
}

# Larger gate error against the bias at instant (V), with its sign
proc startup::gate_error {time gates bias instant} {
    set worst ""
    foreach gate $gates {
        set error [expr {[waveform::value_at $time $gate [list $instant]] - [waveform::value_at $time $bias [list $instant]]}]
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Time average of values from start to the end of the record
proc startup::mean_over {time values start} {
    set area 0.0
    set previous ""
    foreach instant $time value $values {
        if {$instant < $start} {
            continue
        }
        if {$previous ne ""} {
            set area [expr {$area + ($instant - $previous) * ($value + $previous_value) / 2.0}]
        }
        set previous $instant
        set previous_value $value
    }
    return [expr {$area / ([lindex $time end] - $start)}]
}

measure::run {
    set record $startup::record
    lassign [settling::windowed_record $record $startup::columns] lead time columns
    lassign $columns supply reset phase out_p out_m gate_p gate_m bias current

    # Find the end of the ramp and the release, which must follow within the limit
    lassign [startup::ramp_end $time $supply] ramped level
    set released [startup::release_time $time $reset [expr {$level / 2}]]
    if {!(0 <= $released - $ramped && $released - $ramped <= $startup::release_limit)} {
        measure::fail [format "rst_n is released %.4g ns after the ramp ends" [expr {($released - $ramped) * 1e9}]]
    }
    measure::progress [format "%s: ramp ends at %.2f ns, rst_n released at %.2f ns" $record \
        [expr {$ramped * 1e9}] [expr {$released * 1e9}]]

    # Check that the sequencer holds its reset state until release, since its bridges drive full
    # levels whatever the supply
    foreach edge [settling::phase_edges $time $phase] {
        if {[lindex $time 0] + $settling::window / 2 < $edge && $edge < $released} {
            measure::fail [format "the sequencer leaves its reset state at %.2f ns, before release" [expr {$edge * 1e9}]]
        }
    }
    set edges [settling::integrate_edges $time $phase $released]
    if {[lindex $time end] - $startup::frame < $released} {
        measure::fail "the record ends less than a frame after release"
    }

    # Check that the gm gates have settled. A gate still off its bias moves the common mode for the
    # gates' 5 to 8 us, so no final value could be read.
    set gates [list $gate_p $gate_m]
    set left [startup::gate_error $time $gates $bias [lindex $time end]]
    if {abs($left) > $startup::gate_settled} {
        measure::fail [format "a gm gate ends %.3g mV from its bias, so the common mode has not settled; %.3g mV at release" \
            [expr {$left * 1e3}] [expr {1e3 * [startup::gate_error $time $gates $bias $released]}]]
    }

    # Read the output common mode at the end of every window, and on the same grid before release
    set instants [startup::sample_instants $edges $lead [lindex $time 0]]
    set common [waveform::value_at $time [lmap plus $out_p minus $out_m {expr {($plus + $minus) / 2}}] $instants]
    set first [expr {[lindex $edges 0] - $lead}]
    set after 0
    foreach instant $instants {
        if {$instant >= $first} {
            break
        }
        incr after
    }
    set final [startup::final_value [lrange $common [expr {$after + $startup::fit_skip}] end]]
    measure::progress [format "final common mode %.5f V from %d windows after release" $final [llength $edges]]

    # Time the settling from the end of the ramp
    measure::emit settle_us [expr {1e6 * [startup::settle_time $instants $common $final $ramped]}]
    measure::emit gate_error_mv [expr {1e3 * [startup::gate_error $time $gates $bias $released]}]
    measure::emit idle_ma [expr {1e3 * [startup::mean_over $time $current [expr {[lindex $time end] - $startup::frame}]]}]
}
