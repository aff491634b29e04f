# Interleave spur of the routed sequencer's output skew, through the real-number model

lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

set AMP 0.02
set FREQUENCY 1e6
set START 0.54e-6
set STOP 2.47e-6
set CLOCK 6.25e-9
set CORNERS {slow fast}
set OUTPUTS {}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend OUTPUTS "integrate\[$bit\]"
}
lappend OUTPUTS cmfb_1 cmfb_2

# Room for negative overlaps, a gap where a window closes before the next one opens
set LEAD 1e-9

# Rise and fall arrival of each output at each corner (s)
proc read_arrivals {path} {
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read $path: [string trim [lindex [split $channel :] end]]; run make sequencer-flow-report"
    }
    set lines [split [read $channel] \n]
    close $channel
    set header [split [string trimright [lindex $lines 0] \r] ,]
    set arrivals [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {$line eq ""} {
            continue
        }
        set row [dict create]
        foreach name $header value [split $line ,] {
            if {$name ne ""} {
                dict set row $name $value
            }
        }
        if {[catch {
            set key [list [dict get $row corner] [dict get $row output]]
            set rise [dict get $row rise_ns]
            set fall [dict get $row fall_ns]
        }] || ![string is double -strict $rise] || ![string is double -strict $fall]} {
            measure::fail "$path, line $number is not understood"
        }
        if {[dict exists $arrivals $key]} {
            measure::fail "$path gives [lindex $key 1] at [lindex $key 0] twice"
        }
        if {[regexp -nocase {nan|inf} "$rise $fall"]} {
            measure::fail "$path, line $number is not finite"
        }
        dict set arrivals $key [list [expr {$rise * 1e-9}] [expr {$fall * 1e-9}]]
    }
    set missing {}
    foreach corner $::CORNERS {
        foreach output $::OUTPUTS {
            if {![dict exists $arrivals [list $corner $output]]} {
                lappend missing "$output at $corner"
            }
        }
    }
    if {[llength $missing]} {
        measure::fail "$path has no arrival for [join $missing {, }]"
    }
    return $arrivals
}

# Change of each boundary's overlap if the windows followed the integrate outputs (s). Boundary k
# closes window k and opens window k + 1, so its overlap grows by the fall of integrate[k] less the
# rise of integrate[k + 1].
proc boundary_shifts {arrivals corner} {
    set shifts {}
    for {set bank 0} {$bank < 8} {incr bank} {
        set fall [lindex [dict get $arrivals [list $corner "integrate\[$bank\]"]] 1]
        set rise [lindex [dict get $arrivals [list $corner "integrate\[[expr {($bank + 1) % 8}]\]"]] 0]
        lappend shifts [expr {$fall - $rise}]
    }
    return $shifts
}

proc spur_dbc {parameters folder} {
    set model [model::build $parameters $folder]
    lassign [model::samples $model amp $::AMP freq $::FREQUENCY stop $::STOP] times values
    lassign [model::after $times $values $::START] times values
    samples::interleave_spur_dbc $times $values $::FREQUENCY
}

# Least time between a select edge and the nearest edge of its window's phase (s). A select changes
# two clocks before its window opens and two clocks after the next window opens, so an output that
# arrives late or a phase that arrives early eats into two clocks.
proc select_margin {arrivals corner} {
    set latest {}
    for {set bank 0} {$bank < 8} {incr bank} {
        lappend latest {*}[dict get $arrivals [list $corner "integrate\[$bank\]"]]
    }
    expr {2 * $::CLOCK - [tcl::mathfunc::max {*}$latest]}
}

measure::run {
    set options [measure::arguments {{arrivals text} {slow text} {fast text} {out text}} $argv]
    set arrivals [read_arrivals [dict get $options arrivals]]
    set folder [dict get $options out]

    foreach corner $CORNERS {
        set parameters [model::read_parameters [dict get $options $corner]]

        # Windows timed straight from the routed integrate outputs, each edge on its own output
        set shifts [boundary_shifts $arrivals $corner]
        set inner {}
        foreach bank {0 1 2 4 5 6} {
            lappend inner [lindex $shifts $bank]
        }
        set inner [expr {[tcl::mathop::+ {*}$inner] / double([llength $inner])}]
        set direct [dict merge $parameters [list T_SWITCH $LEAD \
            OVERLAP [expr {[dict get $parameters OVERLAP] + $inner}] \
            OVERLAP_AB [expr {[dict get $parameters OVERLAP_AB] + [lindex $shifts 3]}] \
            OVERLAP_BA [expr {[dict get $parameters OVERLAP_BA] + [lindex $shifts 7]}]]]
        set least [expr {min([dict get $parameters OVERLAP] + [tcl::mathfunc::min {*}$shifts], \
            [dict get $direct OVERLAP_AB], [dict get $direct OVERLAP_BA])}]
        measure::progress [format "%s: group boundary overlaps %.1f and %.1f ps if the windows followed the sequencer, least overlap %.1f ps" \
            $corner [expr {[dict get $direct OVERLAP_AB] * 1e12}] [expr {[dict get $direct OVERLAP_BA] * 1e12}] \
            [expr {$least * 1e12}]]
        measure::emit ${corner}_direct_difference_ps [expr {([dict get $direct OVERLAP_AB] - [dict get $direct OVERLAP_BA]) * 1e12}]
        measure::emit ${corner}_direct_least_overlap_ps [expr {$least * 1e12}]
        measure::emit ${corner}_direct_spur_dbc [spur_dbc $direct [file join $folder ${corner}_direct]]

        # As built: every edge follows cmfb_1, so both group boundaries are its rising edge, and its
        # later or earlier fall only moves the boundaries that end an even window
        lassign [dict get $arrivals [list $corner cmfb_1]] rise fall
        set built [dict merge $parameters [list T_SWITCH $LEAD EVEN_END [expr {$fall - $rise}]]]
        measure::emit ${corner}_built_even_end_ps [expr {($fall - $rise) * 1e12}]
        measure::emit ${corner}_built_difference_ps [expr {([dict get $built OVERLAP_AB] - [dict get $built OVERLAP_BA]) * 1e12}]
        if {[catch {spur_dbc $built [file join $folder ${corner}_built]} spur failure]} {
            if {[string first "cannot take the ratio of 0" $spur] < 0} {
                return -options $failure $spur
            }
            measure::progress "$corner: the two group boundaries are identical, so the model gives no spur at all"
        } else {
            measure::emit ${corner}_built_spur_dbc $spur
        }
        measure::emit ${corner}_select_margin_ns [expr {[select_margin $arrivals $corner] * 1e9}]
    }
}
