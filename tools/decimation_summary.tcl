# Summary of the decimation null runs
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

namespace eval decimation {
    variable bench decimation_null
    variable figures {decimation_null_db decimation_null_any_phase_db decimation_residue_0_uv
        decimation_residue_90_uv null_depth_db null_depth_any_phase_db}
}

# Exit status of one netlist's signoff sim, from the file that make writes beside its log
proc decimation::exit_status {path} {
    set found {}
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^exit_status = (-?[0-9]+)\s*$} $line -> status]} {
            lappend found $status
        }
    }
    if {[llength $found] != 1} {
        measure::fail "$path holds [llength $found] exit_status lines, not one"
    }
    scan [lindex $found 0] %d status
    return $status
}

proc decimation::read_figures {path} {
    variable figures
    set found [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^(\w+) = (.*?)\s*$} $line -> name text] && $name in $figures} {
            if {[dict exists $found $name]} {
                measure::fail "$path prints $name twice"
            }
            dict set found $name [measure::finite_number $text "$name in $path"]
        }
    }
    return $found
}

# Netlist, corner, figure and value of every run, which must all have finished with every figure
proc decimation::summary_rows {folder netlists corners} {
    variable bench
    variable figures
    set rows {}
    foreach netlist $netlists {
        set status [exit_status [file join $folder $netlist.status]]
        if {$status != 0} {
            measure::fail "signoff sim on the $netlist netlist exited with $status; see $netlist.log"
        }
        foreach corner $corners {
            set log [file join $folder $netlist spec $bench $corner command.log]
            set found [read_figures $log]
            set missing {}
            foreach name $figures {
                if {![dict exists $found $name]} {
                    lappend missing $name
                }
            }
            if {[llength $missing] > 0} {
                measure::fail "$log prints no [join $missing {, }]"
            }
            foreach name $figures {
                lappend rows [list $netlist $corner $name [dict get $found $name]]
            }
        }
    }
    return $rows
}

# A CSV field, quoted where it holds a comma, a quote or a line break
proc decimation::field {text} {
    if {[regexp {[,"\r\n]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

# Positional folder, the lists --netlists and --corners, and --out
proc decimation::arguments {argv} {
    set options [dict create folder {} netlists {} corners {} out {}]
    set list ""
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            --netlists - --corners {
                set list [string range $word 2 end]
                if {[llength [dict get $options $list]] > 0} {
                    dict set options $list {}
                }
            }
            --out {
                set list ""
                incr index
                if {$index >= [llength $argv]} {
                    measure::fail "option --out needs a value"
                }
                dict set options out [lindex $argv $index]
            }
            default {
                if {[string match -* $word]} {
                    measure::fail "unknown option $word"
                } elseif {$list ne ""} {
                    dict lappend options $list $word
                } else {
                    dict lappend options folder $word
                }
            }
        }
    }
    if {[llength [dict get $options folder]] != 1} {
        measure::fail "one folder of runs is needed"
    }
    dict set options folder [lindex [dict get $options folder] 0]
    foreach name {netlists corners out} {
        if {[llength [dict get $options $name]] == 0} {
            measure::fail "option --$name is required"
        }
    }
    return $options
}

measure::run {
    set options [decimation::arguments $argv]
    set out [dict get $options out]

    # Remove the old summary first, so that a failed run leaves none behind
    file delete -- $out
    set rows [decimation::summary_rows [dict get $options folder] [dict get $options netlists] [dict get $options corners]]

    set channel [open $out w]
    puts $channel "netlist,corner,figure,value"
    foreach row $rows {
        lassign $row netlist corner name value
        puts $channel [join [list [decimation::field $netlist] [decimation::field $corner] $name [format %.6g $value]] ,]
    }
    close $channel
    foreach row $rows {
        lassign $row netlist corner name value
        puts [format "decimation_summary: %s %s %s = %.6g" $netlist $corner $name $value]
    }
    puts "decimation_summary: wrote [llength $rows] figures to $out"
}
