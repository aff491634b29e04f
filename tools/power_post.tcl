# Supply power from a transient
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

# Trapezoidal time average of current over begin to end on the record's own grid
proc mean_current {time current begin end} {
    if {!($begin < $end)} {
        measure::fail [format "the window %g to %g s is empty" $begin $end]
    }
    if {$begin < [lindex $time 0] || $end > [lindex $time end]} {
        measure::fail [format "the window %g to %g s is not inside the record (%g to %g s)" \
            $begin $end [lindex $time 0] [lindex $time end]]
    }

    # Add the window ends to the grid so that partial steps are counted
    set grid [list $begin]
    set values [waveform::value_at $time $current [list $begin]]
    foreach instant $time value $current {
        if {$instant > $begin && $instant < $end} {
            lappend grid $instant
            lappend values $value
        }
    }
    lappend grid $end
    lappend values [lindex [waveform::value_at $time $current [list $end]] 0]
    set area 0.0
    foreach start [lrange $grid 0 end-1] stop [lrange $grid 1 end] \
            first [lrange $values 0 end-1] second [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($second + $first) * ($stop - $start)}]
    }
    return [expr {$area / ($end - $begin)}]
}

measure::run {
    set options [measure::arguments {{vdd number} {iref number} {from number} {to number}} $argv]
    if {[llength [dict get $options words]] > 0} {
        measure::fail "unexpected arguments: [dict get $options words]"
    }
    set begin [dict get $options from]
    set end [dict get $options to]
    set folder [measure::run_folder]

    lassign [waveform::read_transient [file join $folder power.dat] 2] time columns
    set current [lindex $columns 0]

    # Flip the sign, since ngspice reports a delivering source's current as negative
    set delivered [expr {-[mean_current $time $current $begin $end]}]
    measure::progress [format "vdd source delivers %.4g uA on average over %.5g ns" \
        [expr {$delivered * 1e6}] [expr {($end - $begin) * 1e9}]]

    measure::emit total_mw [expr {[dict get $options vdd] * ($delivered + [dict get $options iref]) * 1000}]
}
