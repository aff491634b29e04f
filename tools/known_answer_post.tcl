# Known-answer figures of the null depth
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

set NULL_FREQUENCY 40e6

# Depth of the first null that a leak R on a node C alone gives (dB)
proc expected_depth {leak_ohm node_cap} {
    global NULL_FREQUENCY
    if {!($leak_ohm > 0 && $node_cap > 0)} {
        measure::fail [format "leak %g ohm and node %g F must be positive" $leak_ohm $node_cap]
    }
    return [expr {20 * log10(2 * acos(-1) * $NULL_FREQUENCY * $leak_ohm * $node_cap)}]
}

proc microvolts {residues} {
    join [lmap {phase value} $residues {format "%.3f uV at %s degrees" [expr {$value * 1e6}] $phase}] {, }
}

# Worst-phase depths of one step: the leak alone (residues with it less those without it, phase by
# phase) and the design's own (the residues without it)
proc depths {folder amplitude arguments prefix} {
    set start [dict get $arguments start]
    set delay [dict get $arguments delay]
    set sets [dict create]
    foreach label {"" leak_} {
        set quiet_name $prefix${label}quiet
        lassign [samples::read_samples [file join $folder $quiet_name.dat] $start $delay] times quiet
        set nulls [dict create]
        foreach phase $nulls::PHASES {
            set name $prefix${label}null_$phase
            lassign [samples::read_samples [file join $folder $name.dat] $start $delay] null_times values
            samples::check_same_times $quiet_name.dat $times $name.dat $null_times
            dict set nulls $phase $values
        }
        dict set sets $label [nulls::residues $quiet $nulls]
    }
    set own [dict get $sets ""]
    set difference [dict map {phase value} [dict get $sets leak_] {expr {$value - [dict get $own $phase]}}]
    set step [string trimright $prefix _]
    if {$step eq ""} {
        set step normal
    }
    measure::progress "$step step: leak residue [microvolts $difference]"
    measure::progress "$step step: own residue [microvolts $own]"
    return [list [nulls::any_phase_depth $amplitude [dict get $difference 0] [dict get $difference 90]] \
        [nulls::any_phase_depth $amplitude [dict get $own 0] [dict get $own 90]]]
}

measure::run {
    set arguments [samples::record_arguments $argv {{leak-ohm number} {node-cap number}}]
    set folder [measure::run_folder]

    lassign [samples::read_samples [file join $folder tone_1m.dat] [dict get $arguments start] \
        [dict get $arguments delay]] times tone
    set amplitude [sinefit::amplitude [sinefit::fit_sine $times $tone [dict get $arguments freq]]]
    set expected [expected_depth [dict get $arguments leak-ohm] [dict get $arguments node-cap]]
    lassign [depths $folder $amplitude $arguments ""] measured own
    lassign [depths $folder $amplitude $arguments coarse_] coarse coarse_own
    measure::progress [format "expected %.2f dB, measured %.2f dB, %.2f dB with the coarse step" $expected $measured $coarse]
    measure::progress [format "the design's own depth %.2f dB, %.2f dB with the coarse step" $own $coarse_own]

    measure::emit expected_depth_db $expected
    measure::emit known_depth_db $measured
    measure::emit known_error_db [expr {$measured - $expected}]
    measure::emit coarse_depth_db $coarse
    measure::emit coarse_shift_db [expr {$coarse - $measured}]
    measure::emit own_depth_db $own
    measure::emit coarse_own_depth_db $coarse_own
    measure::emit coarse_own_shift_db [expr {$coarse_own - $own}]
}
