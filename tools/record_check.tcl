# Check the figures of a recorded run against its conditions
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

namespace eval record {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Text in single quotes, or in double quotes where it holds a single quote and no double one
proc record::quoted {text} {
    set mark [expr {[string first ' $text] >= 0 && [string first \" $text] < 0 ? "\"" : "'"}]
    set escaped [string map [list \\ \\\\ \n \\n \r \\r \t \\t $mark \\$mark] $text]
    return $mark$escaped$mark
}

# A finite number from text, or a failure saying what it was
proc record::number {text what} {
    variable number_pattern
    if {[regexp -nocase {^[-+]?(inf|infinity|nan)$} $text]} {
        measure::fail "$what is not a finite number"
    }
    if {![regexp $number_pattern $text]} {
        measure::fail "$what is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        measure::fail "$what is not a finite number"
    }
    return $value
}

# Magnitude flag, figure name, relation and bound of '[abs] figure <= number' or '>='
proc record::parse_condition {text} {
    if {![regexp {^(abs\s+)?(\w+)\s*(<=|>=)\s*(\S+)$} [string trim $text] -> magnitude name relation bound]} {
        measure::fail "cannot read the condition [quoted $text]"
    }
    set bound [number $bound "the bound of [quoted $text]"]
    return [list [expr {$magnitude ne ""}] $name $relation $bound]
}

proc record::read_figures {path} {
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read $path: [lindex [split $channel :] end]"
    }
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name [number $value "$path: [quoted [string trim $line]]"]
        }
    }
    return $figures
}

# Lines of the report and whether every condition held in every log
proc record::check {logs conditions} {
    if {[llength $logs] == 0} {
        measure::fail "no run logs were found"
    }
    set lines {}
    set passed 1
    foreach log $logs {
        set figures [read_figures $log]
        foreach condition $conditions {
            lassign $condition magnitude name relation bound
            if {![dict exists $figures $name]} {
                measure::fail "$log prints no $name"
            }
            set value [dict get $figures $name]
            if {$magnitude} {
                set value [expr {abs($value)}]
            }
            set held [expr {$relation eq "<=" ? $value <= $bound : $value >= $bound}]
            set passed [expr {$passed && $held}]
            set shown [expr {$magnitude ? "abs $name" : $name}]
            lappend lines [format "%s: %s = %.6g (%s %g) %s" [file tail [file dirname $log]] $shown $value \
                $relation $bound [expr {$held ? "met" : "MISSED"}]]
        }
    }
    return [list $lines $passed]
}

measure::run {
    if {[llength $argv] < 3} {
        measure::fail "usage: record_check.tcl FOLDER LOG '\[abs\] FIGURE <= NUMBER'..."
    }
    lassign $argv folder log
    set conditions [lmap text [lrange $argv 2 end] {record::parse_condition $text}]

    # Read the log of every run folder, in name order
    set logs {}
    foreach run [lsort [glob -nocomplain -tails -directory $folder *]] {
        set path [file join $folder $run $log]
        if {[file exists $path]} {
            lappend logs $path
        }
    }
    lassign [record::check $logs $conditions] lines passed

    foreach line $lines {
        puts "record_check: $line"
    }
    puts "record_check: [expr {$passed ? "every condition met" : "a condition was missed"}]"
    exit [expr {!$passed}]
}
