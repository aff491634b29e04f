# Reading and timing of ngspice wrdata records

namespace eval waveform {
    namespace export read_table read_transient falling_crossings rising_crossings value_at held_samples
}

# Header names and the columns (a list of lists of doubles) of a wrdata record of at least
# `columns` columns
proc waveform::read_table {path columns} {
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read $path: [lindex [split $channel :] end]"
    }
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        measure::fail "$path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < $columns} {
        measure::fail "$path has $width columns, $columns are needed"
    }
    if {[llength $lines] < 3} {
        measure::fail "$path holds [expr {[llength $lines] - 1}] rows of data"
    }

    # Read every row into its columns
    set data [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            measure::fail "$path line $number has [llength $words] fields, the header has $width"
        }
        set column 0
        foreach word $words {
            if {[regexp -nocase {^[-+]?(nan|inf)} $word]} {
                measure::fail "$path line $number holds a value that is not finite"
            }
            if {![string is double -strict $word]} {
                measure::fail "$path line $number is not numeric: [string range [string trim $line] 0 79]"
            }
            set value [expr {double($word)}]
            if {$value != $value || abs($value) > 1.7976931348623157e308} {
                measure::fail "$path line $number holds a value that is not finite"
            }
            lset data $column end+1 $value
            incr column
        }
    }
    return [list $names $data]
}

# Time and the following columns of a transient record, checked for a time axis that increases
proc waveform::read_transient {path columns} {
    lassign [read_table $path $columns] names data
    set time [lindex $data 0]
    set previous -Inf
    foreach instant $time {
        if {$instant < $previous} {
            measure::fail "$path: the time column does not increase"
        }
        set previous $instant
    }
    if {[lindex $time end] <= [lindex $time 0]} {
        measure::fail "$path: the time column does not increase"
    }
    return [list $time [lrange $data 1 [expr {$columns - 1}]]]
}

proc waveform::falling_crossings {time values {threshold ""}} {
    return [crossings $time $values $threshold 1]
}

proc waveform::rising_crossings {time values {threshold ""}} {
    return [crossings $time $values $threshold 0]
}

# Interpolated times at which values pass threshold, half their maximum by default
proc waveform::crossings {time values threshold falling} {
    if {$threshold eq ""} {
        set threshold [expr {0.5 * [tcl::mathfunc::max {*}$values]}]
    }
    set found {}
    set count [llength $values]
    set before [lindex $values 0]
    for {set index 1} {$index < $count} {incr index} {
        set after [lindex $values $index]
        if {$falling} {
            set passed [expr {$before >= $threshold && $after < $threshold}]
        } else {
            set passed [expr {$before < $threshold && $after >= $threshold}]
        }
        if {$passed} {
            set start [lindex $time [expr {$index - 1}]]
            set fraction [expr {(double($before) - $threshold) / (double($before) - $after)}]
            lappend found [expr {$start + $fraction * ([lindex $time $index] - $start)}]
        }
        set before $after
    }
    return $found
}

# Linear interpolation of values at instants, which must lie inside the record
proc waveform::value_at {time values instants} {
    set first [lindex $time 0]
    set last [lindex $time end]
    set count [llength $time]
    set result {}
    foreach instant $instants {
        if {$instant < $first || $instant > $last} {
            measure::fail "an instant lies outside the record"
        }

        # Find the last point at or before the instant
        set low 0
        set high [expr {$count - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $time $middle] <= $instant} {
                set low $middle
            } else {
                set high $middle
            }
        }
        if {[lindex $time $high] <= $instant} {
            set low $high
        }
        if {$low == $count - 1} {
            lappend result [expr {double([lindex $values end])}]
            continue
        }
        set t0 [lindex $time $low]
        set t1 [lindex $time [expr {$low + 1}]]
        set v0 [lindex $values $low]
        set v1 [lindex $values [expr {$low + 1}]]
        if {$t1 == $t0} {
            lappend result [expr {double($v1)}]
        } else {
            lappend result [expr {(double($v1) - $v0) / (double($t1) - $t0) * ($instant - $t0) + $v0}]
        }
    }
    return $result
}

# Sample times (falling gate crossings from start on) and values read delay later
proc waveform::held_samples {time values gate delay {start ""} {threshold ""}} {
    set last [lindex $time end]
    set kept {}
    foreach crossing [falling_crossings $time $gate $threshold] {
        if {$start ne "" && $crossing < $start} {
            continue
        }
        if {$crossing + $delay <= $last} {
            lappend kept $crossing
        }
    }
    set instants {}
    foreach crossing $kept {
        lappend instants [expr {$crossing + $delay}]
    }
    return [list $kept [value_at $time $values $instants]]
}
