# Reset bench figures
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

set FIRST 4
set SPACING 100e-9

# Largest distance (V) of the first samples from their own group's settled level, and the settled
# level of each group
proc reset_error {times values settled_from} {
    global FIRST SPACING

    # Check the sample spacing
    set spacings {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        lappend spacings [expr {$later - $earlier}]
    }
    foreach spacing $spacings {
        if {abs($spacing - $SPACING) > 0.01 * $SPACING} {
            measure::fail [format "sample spacing runs from %.4g to %.4g ns" \
                [expr {[tcl::mathfunc::min {*}$spacings] * 1e9}] [expr {[tcl::mathfunc::max {*}$spacings] * 1e9}]]
        }
    }

    # Average each group's settled samples; samples alternate between the groups
    set settled {}
    foreach group {0 1} {
        set late {}
        set index 0
        foreach instant $times value $values {
            if {$index % 2 == $group && $instant >= $settled_from} {
                lappend late $value
            }
            incr index
        }
        if {[llength $late] < 2} {
            measure::fail [format "%d settled samples of one group after %g us" [llength $late] \
                [expr {$settled_from * 1e6}]]
        }
        lappend settled [samples::mean $late]
    }
    if {[llength $times] < $FIRST || [lindex $times [expr {$FIRST - 1}]] >= $settled_from} {
        measure::fail [format "the first %d samples do not lie before %g us" $FIRST [expr {$settled_from * 1e6}]]
    }

    set errors {}
    for {set index 0} {$index < $FIRST} {incr index} {
        lappend errors [expr {[lindex $values $index] - [lindex $settled [expr {$index % 2}]]}]
    }
    measure::progress "first samples off by [join [lmap error $errors {format "%.4f mV" [expr {$error * 1e3}]}] {, }]"
    return [list [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]] $settled]
}

measure::run {
    set arguments [measure::arguments {{release number} {settled number} {delay number}} $argv]
    if {[llength [dict get $arguments words]]} {
        measure::fail "unexpected arguments: [dict get $arguments words]"
    }
    set release [dict get $arguments release]
    if {!([dict get $arguments settled] > $release)} {
        measure::fail "--settled must come after --release"
    }
    set folder [measure::run_folder]

    lassign [samples::read_samples [file join $folder quiet.dat] $release [dict get $arguments delay]] times values
    lassign [reset_error $times $values [dict get $arguments settled]] error settled
    measure::emit reset_error_mv [expr {1e3 * $error}]
    measure::emit output_offset_mv [expr {1e3 * ([lindex $settled 0] + [lindex $settled 1]) / 2}]
}
