# Reports of the routed sequencer

namespace eval sequencer_flow {
    namespace export liberty_files read_corner count_route_violations summarise
    variable corners {slow fast}
    variable outputs {integrate[0] integrate[1] integrate[2] integrate[3] integrate[4] integrate[5]
        integrate[6] integrate[7] cmfb_1 cmfb_2}
    variable edges {rise fall}
    variable stage sky130hd/sequencer/base

    # OpenSTA gives 1e30 for a check that no path reaches
    variable no_path_ns 1e6
}

# Text in single quotes, or in double quotes where it holds a single quote and no double one
proc sequencer_flow::quoted {text} {
    set mark [expr {[string first ' $text] >= 0 && [string first \" $text] < 0 ? "\"" : "'"}]
    set escaped [string map [list \\ \\\\ \n \\n \r \\r \t \\t $mark \\$mark] $text]
    return $mark$escaped$mark
}

# The Liberty file of each corner, as the flow's configuration sets it
proc sequencer_flow::liberty_files {config} {
    variable corners
    set assignments [dict create]
    foreach line [split [measure::read_text $config "the flow configuration" "run make sequencer-flow"] \n] {
        if {[regexp {^(?:export\s+)?(\w+)\s*:?=\s*(.*?)\s*$} $line -> name value]} {
            dict set assignments $name $value
        }
    }

    set found [dict create]
    foreach corner $corners {
        set name "[string toupper $corner]_LIB_FILES"
        if {![dict exists $assignments $name]} {
            measure::fail "$config sets no $name"
        }
        set files [regexp -all -inline {\S+} [expand $config $assignments $name 0]]
        if {[llength $files] != 1} {
            measure::fail "$config: $name must name exactly one Liberty file, not [llength $files]"
        }
        dict set found $corner [lindex $files 0]
    }
    return $found
}

# Expand $(NAME) from the configuration, then from the environment
proc sequencer_flow::expand {config assignments name depth} {
    if {[dict exists $assignments $name] && $depth < 10} {
        set text [dict get $assignments $name]
        set result ""
        set start 0
        foreach {whole reference} [regexp -all -inline -indices {\$\((\w+)\)} $text] {
            lassign $whole first last
            append result [string range $text $start [expr {$first - 1}]]
            append result [expand $config $assignments [string range $text {*}$reference] [expr {$depth + 1}]]
            set start [expr {$last + 1}]
        }
        return $result[string range $text $start end]
    }
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    measure::fail "$config: \$($name) cannot be expanded"
}

# Slacks, antenna count and arrivals from the report of one corner
proc sequencer_flow::read_corner {text corner} {
    variable outputs
    variable edges
    variable no_path_ns
    set figures [dict create]
    set arrivals [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set where "$corner report, line $number"
        set key [lindex $words 0]
        if {$key eq "corner" && [llength $words] == 2} {
            dict set figures corner [lindex $words 1]
        } elseif {$key in {setup_slack_ns hold_slack_ns antenna_violations} && [llength $words] == 2} {
            dict set figures $key [measure::finite_number [lindex $words 1] "$key ($where)"]
        } elseif {$key eq "arrival" && [llength $words] == 4 && [lindex $words 1] in $outputs
                  && [lindex $words 2] in $edges} {
            dict set arrivals "[lindex $words 1] [lindex $words 2]" [measure::finite_number [lindex $words 3] "arrival ($where)"]
        } else {
            measure::fail "$where is not understood: [quoted $line]"
        }
    }

    set named [expr {[dict exists $figures corner] ? [quoted [dict get $figures corner]] : "None"}]
    if {![dict exists $figures corner] || [dict get $figures corner] ne $corner} {
        measure::fail "the $corner report is for the corner $named"
    }
    foreach name {setup_slack_ns hold_slack_ns antenna_violations} {
        if {![dict exists $figures $name]} {
            measure::fail "the $corner report has no $name"
        }
        if {abs([dict get $figures $name]) >= $no_path_ns} {
            measure::fail "the $corner report has no path for $name"
        }
    }
    set antennas [dict get $figures antenna_violations]
    if {!($antennas == floor($antennas) && $antennas >= 0)} {
        measure::fail "the $corner report gives $antennas antenna violations"
    }
    set missing {}
    foreach output $outputs {
        foreach edge $edges {
            if {![dict exists $arrivals "$output $edge"]} {
                lappend missing "$output $edge"
            }
        }
    }
    if {[llength $missing] > 0} {
        measure::fail "the $corner report has no arrival for [join $missing {, }]"
    }
    dict set figures arrivals $arrivals
    return $figures
}

# Violations in the detailed router's final report, which is empty when there are none
proc sequencer_flow::count_route_violations {text} {
    set count 0
    set bounded 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {[string is space -strict [string index $line 0]] && $trimmed ne ""} {
            if {[string match bbox* $trimmed]} {
                incr bounded
            }
        } elseif {$trimmed ne ""} {
            measure::fail "route report, line $number is not understood: [quoted $line]"
        }
    }
    if {$bounded != $count} {
        measure::fail "route report lists $count violations but $bounded boxes"
    }
    return $count
}

# Worst setup and hold slack over the corners, and the violations of the layout
proc sequencer_flow::summarise {reports route_violations} {
    set setup {}
    set hold {}
    set antennas {}
    dict for {corner report} $reports {
        lappend setup [dict get $report setup_slack_ns]
        lappend hold [dict get $report hold_slack_ns]
        lappend antennas [expr {int([dict get $report antenna_violations])}]
    }
    return [dict create setup_slack_ns [tcl::mathfunc::min {*}$setup] hold_slack_ns [tcl::mathfunc::min {*}$hold] \
        route_violations [expr {$route_violations + [tcl::mathfunc::max {*}$antennas]}]]
}
