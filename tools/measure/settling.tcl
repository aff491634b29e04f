# Window-end samples of a settling loop

namespace eval settling {
    namespace export phase_edges integrate_edges geometric_fit first_falling windowed_record refresh_charge_pct
    variable window 25e-9
    variable window_tolerance 0.02
    variable steady_windows 3
    variable leave_search 2e-9
    variable leave_level 0.9
}

# Times at which the sequencer's cmfb_1 phase crosses half its high level, either way
proc settling::phase_edges {time phase} {
    set level [expr {0.5 * [tcl::mathfunc::max {*}$phase]}]
    set edges {}
    set count [llength $phase]
    set before [lindex $phase 0]
    for {set index 1} {$index < $count} {incr index} {
        set after [lindex $phase $index]
        if {($before >= $level) != ($after >= $level)} {
            set start [lindex $time [expr {$index - 1}]]
            set fraction [expr {(double($before) - $level) / (double($before) - $after)}]
            lappend edges [expr {$start + $fraction * ([lindex $time $index] - $start)}]
        }
        set before $after
    }
    return $edges
}

# Times of the integrate edges, on every one of which cmfb_1 changes
proc settling::integrate_edges {time phase {after ""}} {
    variable window
    variable window_tolerance

    # Drop the edge of the first instant, where the phase leaves its operating-point level
    set earliest [expr {$after eq "" ? [lindex $time 0] + $window / 2 : $after}]
    set edges {}
    foreach edge [phase_edges $time $phase] {
        if {$edge > $earliest} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        measure::fail "cmfb_1 changes [llength $edges] times; the loop never ran"
    }

    # Check the spacing of every pair
    set spacing {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend spacing [expr {$later - $earlier}]
    }
    foreach gap $spacing {
        if {abs($gap - $window) > $window_tolerance * $window} {
            measure::fail [format "integrate edges are %.4g to %.4g ns apart, not %g ns" \
                [expr {[tcl::mathfunc::min {*}$spacing] * 1e9}] [expr {[tcl::mathfunc::max {*}$spacing] * 1e9}] \
                [expr {$window * 1e9}]]
        }
    }
    return $edges
}

# Least-squares slope and intercept of after against before. A rank-deficient fit (before all
# equal) gives the minimum-norm solution, as an SVD solver does.
proc settling::line_fit {before after} {
    set count [llength $before]
    set sum_before 0.0
    set sum_after 0.0
    set sum_square 0.0
    set sum_product 0.0
    foreach x $before y $after {
        set sum_before [expr {$sum_before + $x}]
        set sum_after [expr {$sum_after + $y}]
        set sum_square [expr {$sum_square + $x * $x}]
        set sum_product [expr {$sum_product + $x * $y}]
    }
    set mean_before [expr {$sum_before / $count}]
    set mean_after [expr {$sum_after / $count}]
    set spread 0.0
    set covariance 0.0
    foreach x $before y $after {
        set spread [expr {$spread + ($x - $mean_before) ** 2}]
        set covariance [expr {$covariance + ($x - $mean_before) * ($y - $mean_after)}]
    }

    # Singular values of the matrix [before 1], from its trace and determinant
    set trace [expr {$sum_square + $count}]
    set largest [expr {sqrt($trace)}]
    set smallest [expr {sqrt($count * $spread) / $largest}]
    set cutoff [expr {2.220446049250313e-16 * max($count, 2)}]
    if {$smallest > $cutoff * $largest} {
        set slope [expr {$covariance / $spread}]
        return [list $slope [expr {$mean_after - $slope * $mean_before}]]
    }

    # Project onto the principal right singular vector
    set eigenvalue [expr {0.5 * ($trace + sqrt(($sum_square - $count) ** 2 + 4.0 * $sum_before ** 2))}]
    if {abs($sum_before) > 0} {
        set first $sum_before
        set second [expr {$eigenvalue - $sum_square}]
    } elseif {$sum_square >= $count} {
        set first 1.0
        set second 0.0
    } else {
        set first 0.0
        set second 1.0
    }
    set norm [expr {hypot($first, $second)}]
    set first [expr {$first / $norm}]
    set second [expr {$second / $norm}]
    set weight [expr {($first * $sum_product + $second * $sum_after) / $eigenvalue}]
    return [list [expr {$first * $weight}] [expr {$second * $weight}]]
}

# Ratio, asymptote and rms misfit of values(k + 1) = ratio * values(k) + offset
proc settling::geometric_fit {values minimum {bounded 1}} {
    set count [llength $values]
    if {$count < $minimum} {
        measure::fail "$count windows to fit, $minimum are needed"
    }
    set before [lrange $values 0 end-1]
    set after [lrange $values 1 end]
    lassign [line_fit $before $after] ratio offset
    if {$bounded && !(-1 < $ratio && $ratio < 1)} {
        measure::fail [format "the samples grow by %.4g a window" $ratio]
    }
    set total 0.0
    foreach x $before y $after {
        set total [expr {$total + ($y - $ratio * $x - $offset) ** 2}]
    }
    set misfit [expr {sqrt($total / [llength $before])}]
    set settled [expr {$ratio != 1 ? $offset / (1 - $ratio) : Inf}]
    return [list $ratio $settled $misfit]
}

# First time in (start, stop) at which values fall through level, or an empty string
proc settling::first_falling {time values level start stop} {
    foreach crossing [waveform::falling_crossings $time $values $level] {
        if {$crossing > $start && $crossing < $stop} {
            return $crossing
        }
    }
    return ""
}

# Read time before each integrate edge (--lead), and the record's time and columns
proc settling::windowed_record {record columns} {
    variable window
    set options [measure::arguments {{lead number}} $::argv]
    if {[llength [dict get $options words]] > 0} {
        measure::fail "unexpected arguments: [dict get $options words]"
    }
    set lead [dict get $options lead]
    if {!(0 < $lead && $lead < $window / 2)} {
        measure::fail "--lead must lie inside the first half of a window"
    }
    lassign [waveform::read_transient [file join [measure::run_folder] $record] $columns] time values
    return [list $lead $time $values]
}

# Worst differential charge that the refresh takes from a bank in a window before stop, in percent
proc settling::refresh_charge_pct {time edges phase complements charges current lead stop} {
    variable steady_windows
    variable leave_search
    variable leave_level
    set level [expr {0.5 * [tcl::mathfunc::max {*}$phase]}]

    # Integrate the differential current over the record
    set injected {0.0}
    set total 0.0
    set count [llength $time]
    for {set index 1} {$index < $count} {incr index} {
        set previous [expr {$index - 1}]
        set total [expr {$total + ([lindex $time $index] - [lindex $time $previous]) \
            * ([lindex $current $index] + [lindex $current $previous]) / 2}]
        lappend injected $total
    }

    set shares {}
    set window -1
    foreach join [lrange $edges 0 end-1] leave [lrange $edges 1 end] {
        incr window
        if {$window < $steady_windows || $leave > $stop} {
            continue
        }

        # Find the set in the loop, set 1 while cmfb_1 is high, and the fall of the other set's
        # complement as it takes over
        set middle [lindex [waveform::value_at $time $phase [list [expr {($join + $leave) / 2}]]] 0]
        set in_loop [expr {$middle > $level ? 0 : 1}]
        set line [lindex $complements [expr {1 - $in_loop}]]
        set handover [first_falling $time $line [expr {$leave_level * [tcl::mathfunc::max {*}$line]}] \
            $leave [expr {$leave + $leave_search}]]
        if {$handover eq ""} {
            measure::fail [format "no refresh set takes over within %g ns of the integrate edge at %.2f ns" \
                [expr {$leave_search * 1e9}] [expr {$leave * 1e9}]]
        }

        # Read the set's charge at the references before it joins and while it floats after it leaves
        set charge [lindex $charges $in_loop]
        lassign [waveform::value_at $time $charge [list $handover [expr {$join - $lead}]]] floating joined
        set removed [expr {$floating - $joined}]
        lassign [waveform::value_at $time $injected [list $join $leave]] start end
        set bank [expr {$end - $start - $removed}]
        if {!(abs($bank) > 0)} {
            measure::fail [format "the bank of the window at %.2f ns holds no charge" [expr {$join * 1e9}]]
        }
        lappend shares [expr {100 * $removed / $bank}]
    }

    if {[llength $shares] < 2} {
        measure::fail "[llength $shares] windows with a refresh hand-over, at least 2 are needed"
    }
    measure::progress [format "refresh charge %.4f%% to %.4f%% of the bank over %d windows" \
        [tcl::mathfunc::min {*}$shares] [tcl::mathfunc::max {*}$shares] [llength $shares]]

    # Keep the largest in size, with its sign
    set worst [lindex $shares 0]
    foreach share $shares {
        if {abs($share) > abs($worst)} {
            set worst $share
        }
    }
    return $worst
}
