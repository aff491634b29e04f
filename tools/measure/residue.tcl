# Memory of a reset or clear phase

namespace eval residue {
    namespace export memory_pct phase_memories
    variable LEAD 1e-9
    variable SETTLE 1e-9
    variable FEWEST 4
}

# Share of the value held before each phase that is still there after it (%). The value is read
# lead before each rise of the gate and settle after its next fall. The share is the slope of the
# after values against the before values, so a constant left by charge injection does not count.
proc residue::memory_pct {time signal gate {lead ""} {settle ""}} {
    variable LEAD
    variable SETTLE
    variable FEWEST
    if {$lead eq ""} {
        set lead $LEAD
    }
    if {$settle eq ""} {
        set settle $SETTLE
    }

    # Pair each rise with the next fall
    set falls [waveform::falling_crossings $time $gate]
    set first [lindex $time 0]
    set last [lindex $time end]
    set starts {}
    set ends {}
    foreach rise [waveform::rising_crossings $time $gate] {
        if {$rise - $lead < $first} {
            continue
        }
        foreach fall $falls {
            if {$fall > $rise} {
                if {$fall + $settle <= $last} {
                    lappend starts [expr {$rise - $lead}]
                    lappend ends [expr {$fall + $settle}]
                }
                break
            }
        }
    }
    if {[llength $starts] < $FEWEST} {
        measure::fail "[llength $starts] whole phases in the record, $FEWEST are needed"
    }

    # Fit the after values against the before values
    set before [waveform::value_at $time $signal $starts]
    set after [waveform::value_at $time $signal $ends]
    set largest [tcl::mathfunc::max {*}[lmap value $before {expr {abs($value)}}]]
    set spread [expr {[tcl::mathfunc::max {*}$before] - [tcl::mathfunc::min {*}$before]}]
    if {$spread < 1e-4 * max($largest, 1e-3)} {
        measure::fail "the held values do not vary, so the memory cannot be told from an offset"
    }
    set x_mean [samples::mean $before]
    set y_mean [samples::mean $after]
    set products 0.0
    set squares 0.0
    foreach x $before y $after {
        set products [expr {$products + ($x - $x_mean) * ($y - $y_mean)}]
        set squares [expr {$squares + ($x - $x_mean) * ($x - $x_mean)}]
    }
    return [expr {100 * abs($products / $squares)}]
}

# Memory of the ADC clear and the worst of the two group resets (%), from the residue record
proc residue::phase_memories {path} {
    lassign [waveform::read_table $path 7] names data
    set time [lindex $data 0]
    set clear [memory_pct $time [lindex $data 1] [lindex $data 2]]
    set resets [list [memory_pct $time [lindex $data 3] [lindex $data 4]] \
        [memory_pct $time [lindex $data 5] [lindex $data 6]]]
    measure::progress [format "%s: memory %.4f%% after the ADC clear, %.4f%%, %.4f%% after the group A and B resets" \
        [file tail $path] $clear {*}$resets]
    return [list $clear [tcl::mathfunc::max {*}$resets]]
}
