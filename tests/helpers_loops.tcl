# Shared helpers of the loop, power and flow tests

namespace eval loops {
    variable lead 0.5e-9
    variable window 25e-9
    variable first_edge 131.7e-9
    variable edges 45
    variable step_window 8
    variable high 1.8
    variable ramp 100e-12
    variable vcm 0.8
    variable baseline 0.795
    variable gate_baseline 0.592
    variable gate_settled 0.602
    variable diff_current 2e-6
    variable handover 0.3e-9
}

# start, start + step, ... below stop, stepping by the difference of the first two values
proc loops::arange {start stop step} {
    set count [expr {int(ceil(($stop - $start) / double($step)))}]
    set delta [expr {($start + $step) - $start}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$start + $index * $delta}]
    }
    return $values
}

# Piecewise-linear values at sorted instants, held flat outside the knots
proc loops::interp {instants knot_times knot_values} {
    set last [expr {[llength $knot_times] - 1}]
    set index 0
    set result {}
    foreach instant $instants {
        while {$index < $last && [lindex $knot_times [expr {$index + 1}]] <= $instant} {
            incr index
        }
        if {$instant <= [lindex $knot_times 0]} {
            lappend result [lindex $knot_values 0]
        } elseif {$index >= $last} {
            lappend result [lindex $knot_values end]
        } else {
            set t0 [lindex $knot_times $index]
            set t1 [lindex $knot_times [expr {$index + 1}]]
            set v0 [lindex $knot_values $index]
            set v1 [lindex $knot_values [expr {$index + 1}]]
            lappend result [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Sorted time grid of the given instants up to stop
proc loops::grid {instants stop} {
    set time {}
    foreach instant [lsort -real -unique $instants] {
        if {$instant <= $stop} {
            lappend time $instant
        }
    }
    return $time
}

# Empty when value lies within tolerance of expected, else a message
proc loops::close {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ""
    }
    return "$value is not within $tolerance of $expected"
}

proc loops::relative {value expected relative} {
    return [close $value $expected [expr {$relative * abs($expected)}]]
}

# Columns of the cmfb record: window-end common mode and pcs_g of the loop, with its phases and
# refresh charges. Options: settled, recovery, ratio, gate_ratio, charges, edges, step_current.
proc loops::cmfb_columns {args} {
    variable lead
    variable window
    variable first_edge
    variable step_window
    variable high
    variable ramp
    variable vcm
    variable baseline
    variable gate_baseline
    variable gate_settled
    variable diff_current
    variable handover
    set settings [dict merge {settled 0.81 recovery 0.05 ratio 0.9 gate_ratio 0.9 charges {0.4e-15 0.4e-15}
        step_current 8e-6} [list edges $loops::edges] $args]
    dict with settings {}

    set edge_times [lmap number [arange 0 $edges 1] {expr {$first_edge + $window * $number}}]
    set step_time [expr {[lindex $edge_times [expr {$step_window - 1}]] + 0.55e-9}]
    set stop [expr {[lindex $edge_times end] + 3e-9}]

    # Window-end samples: flat before the step, then a geometric recovery
    set common [lrepeat $step_window $baseline]
    set gate [lrepeat $step_window $gate_baseline]
    set gate_move [expr {$gate_settled - $gate_baseline}]
    for {set after 0} {$after < $edges - $step_window} {incr after} {
        lappend common [expr {$settled + $recovery * $ratio ** $after}]
        lappend gate [expr {$gate_settled - $gate_move * $gate_ratio ** ($after + 1)}]
    }

    # Build the grid, refined on every edge
    set instants [concat [arange 0 $stop 0.1e-9] [list 0.0 0.3e-9 [expr {0.3e-9 + $ramp}] $step_time $stop]]
    foreach edge $edge_times {
        lappend instants [expr {$edge - $ramp / 2}] [expr {$edge + $ramp / 2}] [expr {$edge - $lead}] \
            [expr {$edge + $handover}]
    }
    set time [grid $instants $stop]

    # Phase: high from reset to the first edge, then toggling on every edge
    set phase_times [list 0.0 0.3e-9 [expr {0.3e-9 + $ramp}]]
    set phase_values [list 0.0 0.0 $high]
    set number 0
    foreach edge $edge_times {
        lappend phase_times [expr {$edge - $ramp / 2}] [expr {$edge + $ramp / 2}]
        lappend phase_values {*}[expr {$number % 2 == 0 ? [list $high 0.0] : [list 0.0 $high]}]
        incr number
    }
    set phase [interp $time $phase_times $phase_values]

    # Complements: set 1 is in the loop from reset to the first edge and in every second window
    # after it, and both complements stay high for the hand-over after each edge
    set complement_1 {}
    set complement_2 {}
    set last -1
    foreach instant $time {
        while {$last + 1 < $edges && [lindex $edge_times [expr {$last + 1}]] <= $instant} {
            incr last
        }
        set in_loop_1 [expr {$last < 0 || $last % 2 == 1}]
        if {$last >= 0 && $instant < [lindex $edge_times $last] + $handover} {
            lappend complement_1 $high
            lappend complement_2 $high
        } else {
            lappend complement_1 [expr {$in_loop_1 ? 0.0 : $high}]
            lappend complement_2 [expr {$in_loop_1 ? $high : 0.0}]
        }
    }

    # Charges: the set in the loop gathers its charge over the window and holds it until the hand-over
    set charge_1 [lrepeat [llength $time] 0.0]
    set charge_2 [lrepeat [llength $time] 0.0]
    for {set number 0} {$number < $edges - 1} {incr number} {
        set join [lindex $edge_times $number]
        set leave [lindex $edge_times [expr {$number + 1}]]
        set charge [lindex $charges [expr {$number % 2}]]
        set target [expr {$number % 2 == 0 ? "charge_2" : "charge_1"}]
        set index 0
        foreach instant $time {
            if {$instant > $join && $instant <= $leave + $handover + 0.05e-9} {
                set fraction [expr {min(1.0, max(0.0, ($instant - $join) / ($leave - $join)))}]
                lset $target $index [expr {$charge * $fraction}]
            }
            incr index
        }
    }

    # Common mode: ramps from vcm across each window to its sample
    set knot_times {0.0}
    set knot_values [list $vcm]
    foreach edge $edge_times value $common {
        lappend knot_times [expr {$edge - $window + 0.2e-9}] [expr {$edge - $lead}]
        lappend knot_values $vcm $value
    }
    set level [interp $time $knot_times $knot_values]
    set pcs_gate [interp $time [lmap edge $edge_times {expr {$edge - $lead}}] $gate]
    set step [lmap instant $time {expr {$instant >= $step_time ? $step_current : 0.0}}]
    set current [lrepeat [llength $time] $diff_current]
    return [list $time [lmap value $level {expr {$value + 6e-3}}] [lmap value $level {expr {$value - 6e-3}}] \
        $pcs_gate $phase $complement_1 $complement_2 $charge_1 $charge_2 $current $step]
}

# Refresh share of a bank that gathered charge over a window, in percent
proc loops::share {charge} {
    variable diff_current
    variable window
    return [expr {100 * $charge / ($diff_current * $window - $charge)}]
}

# Empty when condition holds, else the message
proc loops::is {condition message} {
    if {[uplevel 1 [list expr $condition]]} {
        return ""
    }
    return $message
}

# The failed checks among the results, or empty when every one passed
proc loops::all {args} {
    return [join [lmap result $args {expr {$result eq "" ? [continue] : $result}}] "; "]
}
