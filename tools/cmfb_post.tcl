# CMFB bench figures
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

namespace eval cmfb {
    variable record cmfb.dat
    variable columns 11
    variable min_recovery_windows 8
    variable peak_windows 3
    variable min_recovery_share 0.1
    variable settled_windows 3
    variable fit_share 0.03
    variable runaway_floor 1e-6
}

proc cmfb::sign {value} {
    expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}
}

proc cmfb::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Time at which the common-mode step current passes half its final value
proc cmfb::step_time {time current} {
    set final [lindex $current end]
    if {!(abs($final) > 0)} {
        measure::fail "the record holds no common-mode step"
    }
    set index 0
    foreach value $current {
        if {abs($value) >= 0.5 * abs($final)} {
            break
        }
        incr index
    }
    if {$index == 0} {
        measure::fail "the common-mode step is already on at the start of the record"
    }
    return [lindex $time $index]
}

# Largest excursion of values past settled, away from start, as a percentage of the move; 0 with
# no move
proc cmfb::excursion_pct {values settled start} {
    set move [expr {$settled - $start}]
    if {$move == 0} {
        return 0.0
    }
    set direction [sign $move]
    set beyond [lmap value $values {expr {$direction * ($value - $settled)}}]
    return [expr {100 * max(0.0, [tcl::mathfunc::max {*}$beyond]) / abs($move)}]
}

# Ratio and asymptote of a geometric decay where the samples are one, else no ratio and the mean
# of the last windows
proc cmfb::settled_level {values} {
    variable min_recovery_windows
    variable settled_windows
    variable fit_share
    set fallback [list "" [mean [lrange $values end-[expr {$settled_windows - 1}] end]]]
    try {
        lassign [settling::geometric_fit $values $min_recovery_windows] ratio settled misfit
    } trap MEASURE {} {
        return $fallback
    }
    set move [expr {[lindex $values 0] - $settled}]
    if {$misfit > $fit_share * abs($move)} {
        return $fallback
    }
    return [list $ratio $settled]
}

# Ratio of a geometric fit without bounds, or 0 where the samples do not move
proc cmfb::growth_ratio {values} {
    if {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] == 0} {
        return 0.0
    }
    return [lindex [settling::geometric_fit $values 2 0] 0]
}

# Overshoot, decay ratio and pcs_g overshoot of the window-end samples after the step. A loop that
# corrects inside the window of the step reads 0%. One whose common mode is still heading away
# peak_windows windows after the step runs away, and reads how far past the step's first effect it
# went, as a percentage of that effect.
proc cmfb::recovery {common pcs_gate after_step} {
    variable min_recovery_windows
    variable peak_windows
    variable min_recovery_share
    variable settled_windows
    variable runaway_floor
    set baseline [lindex $common [expr {$after_step - 1}]]
    set gate_baseline [lindex $pcs_gate [expr {$after_step - 1}]]
    set response [lrange $common $after_step end]
    if {[llength $response] < $min_recovery_windows} {
        measure::fail "[llength $response] windows after the step, $min_recovery_windows are needed"
    }
    set first_effect [expr {[lindex $response 0] - $baseline}]
    set peak 0
    set index 0
    foreach value $response {
        if {abs($value - $baseline) > abs([lindex $response $peak] - $baseline)} {
            set peak $index
        }
        incr index
    }
    set farthest [expr {[lindex $response $peak] - $baseline}]

    # Runaway: the furthest window comes late
    if {$peak >= $peak_windows} {
        set reference [expr {max(abs($first_effect), $runaway_floor)}]
        set overshoot [expr {100 * (abs($farthest) - abs($first_effect)) / $reference}]
        measure::progress [format "the common mode runs away: %.4g mV after the first window, %.4g mV %d windows after the step" \
            [expr {$first_effect * 1e3}] [expr {$farthest * 1e3}] [expr {$peak + 1}]]
        set gate_overshoot [excursion_pct [lrange $pcs_gate $after_step end] [lindex $pcs_gate end] $gate_baseline]
        return [list $overshoot [growth_ratio $response] $gate_overshoot]
    }

    # Find the settled level of the recovery from the peak on
    set tail [lrange $response $peak end]
    lassign [settled_level $tail] ratio settled
    set recovered [expr {[lindex $tail 0] - $settled}]
    if {!([sign $recovered] == [sign $farthest] && abs($recovered) >= $min_recovery_share * abs($farthest))} {
        measure::progress [format "the loop corrects inside the window: %.4g mV at the peak, %.4g mV settled" \
            [expr {$farthest * 1e3}] [expr {($settled - $baseline) * 1e3}]]
        return {0.0 0.0 0.0}
    }
    if {$ratio eq ""} {
        set ratio [growth_ratio $tail]
        measure::progress "the recovery is no geometric decay; settled level from the last $settled_windows windows"
    }
    set left [expr {abs([lindex $response end] - $settled)}]
    measure::progress [format "step %.4g mV at the peak, %.4g mV settled, %.4f a window, %.3g%% of the recovery left at the end" \
        [expr {$farthest * 1e3}] [expr {($settled - $baseline) * 1e3}] $ratio [expr {100 * $left / abs($recovered)}]]

    # Measure the excursions past the settled values
    set direction [sign $recovered]
    set beyond [lmap value $tail {expr {$direction * ($settled - $value)}}]
    set overshoot [expr {100 * max(0.0, [tcl::mathfunc::max {*}$beyond]) / abs($recovered)}]
    set gate_settled [lindex [settled_level [lrange $pcs_gate [expr {$after_step + $peak}] end]] 1]
    set gate_overshoot [excursion_pct [lrange $pcs_gate $after_step end] $gate_settled $gate_baseline]
    measure::progress [format "pcs_g from %.5f V to %.5f V" $gate_baseline $gate_settled]
    return [list $overshoot $ratio $gate_overshoot]
}

measure::run {
    lassign [settling::windowed_record $cmfb::record $cmfb::columns] lead time columns
    lassign $columns out_p out_m pcs_gate phase complement_1 complement_2 charge_1 charge_2 diff_current step_current

    # Sample the output common mode and pcs_g just before each integrate edge
    set edges [settling::integrate_edges $time $phase]
    set instants [lmap edge $edges {expr {$edge - $lead}}]
    set common [waveform::value_at $time [lmap plus $out_p minus $out_m {expr {($plus + $minus) / 2}}] $instants]
    set gate [waveform::value_at $time $pcs_gate $instants]
    measure::progress [format "%s: %d integrate edges from %.2f ns to %.2f ns" $cmfb::record [llength $edges] \
        [expr {[lindex $edges 0] * 1e9}] [expr {[lindex $edges end] * 1e9}]]

    # Find the windows that end after the step
    set start [cmfb::step_time $time $step_current]
    set after_step 0
    foreach instant $instants {
        if {$instant >= $start} {
            break
        }
        incr after_step
    }
    if {$after_step == 0} {
        measure::fail [format "no window ends before the step at %.2f ns" [expr {$start * 1e9}]]
    }
    if {$after_step >= [llength $instants]} {
        measure::fail [format "no window ends after the step at %.2f ns" [expr {$start * 1e9}]]
    }

    # Take the refresh charge at the operating common mode, before the step moves it
    set refresh [settling::refresh_charge_pct $time $edges $phase [list $complement_1 $complement_2] \
        [list $charge_1 $charge_2] $diff_current $lead $start]
    measure::emit refresh_charge_pct $refresh

    lassign [cmfb::recovery $common $gate $after_step] overshoot ratio gate_overshoot
    measure::emit overshoot_pct $overshoot
    measure::emit decay_ratio $ratio
    measure::emit pcs_g_overshoot_pct $gate_overshoot
}
