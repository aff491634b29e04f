# Shared helpers of the measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::ROOT tools measure]
package require measure

namespace eval helpers {
    variable clock_edge 100e-12
    variable gate_high 1.8
    variable frame 200e-9
    variable folders 0
    variable base [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "aitsinc-tests-[pid]"]
}

# Remove the test folders and print the file's summary
proc helpers::finish {} {
    variable base
    file delete -force $base
    cleanupTests
}

# A fresh empty folder for one test
proc helpers::folder {} {
    variable folders
    variable base
    set path [file join $base "case[incr folders]"]
    file delete -force $path
    file mkdir $path
    return $path
}

proc helpers::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc helpers::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames
proc helpers::wrdata {path names columns} {
    set lines [list [string trimright [join [lmap name $names {format %-16s $name}] ""]]]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        set line ""
        foreach column $columns {
            append line [format "% .8e  " [lindex $column $row]]
        }
        lappend lines [string trimright $line]
    }
    return [write_text $path "[join $lines \n]\n"]
}

# Replace one line of a record with text that does not parse
proc helpers::garble {path {row 40} {text "1.2e-07  0.0x3  1.8"}} {
    set lines [split [string trimright [read_text $path] \n] \n]
    lset lines $row $text
    write_text $path "[join $lines \n]\n"
}

proc helpers::interp {x xs ys} {
    return [lindex [waveform::value_at $xs $ys [list $x]] 0]
}

# Differential ADC output and adc_sample gate of the sampler, with held samples at 10 MS/s;
# value_command is called with the crossing times and groups and returns the held values
proc helpers::record {value_command {duration 2.2e-6} {frame 200e-9} {step 0.5e-9} {seed 1}} {
    variable clock_edge
    variable gate_high
    set clock [expr {$frame / 32.0}]

    # Gate edges: two samples a frame, at clocks 2 and 18, each held five clocks
    set rises {}
    set frames [expr {int(ceil($duration / $frame)) + 1}]
    for {set number 0} {$number < $frames} {incr number} {
        lappend rises [expr {$number * $frame + 2 * $clock}] [expr {$number * $frame + 18 * $clock}]
    }
    set rises [lsort -real $rises]
    set kept_rises {}
    set falls {}
    set clears {}
    set crossings {}
    set groups {}
    foreach rise $rises {
        set fall [expr {$rise + 5 * $clock}]
        if {$fall + $clock_edge >= $duration} {
            continue
        }
        lappend kept_rises $rise
        lappend falls $fall
        lappend clears [expr {$fall + 8 * $clock}]
        lappend crossings [expr {$fall + $clock_edge / 2}]
        set phase [expr {fmod($fall, $frame)}]
        lappend groups [expr {abs($phase - 23 * $clock) < 1e-15 ? "a" : "b"}]
    }
    set values [{*}$value_command $crossings $groups]

    # Build a jittered grid, refined on every gate edge
    expr {srand($seed)}
    set count [expr {int(ceil($duration / $step))}]
    set grid [list 0.0 $duration]
    for {set index 0} {$index < $count} {incr index} {
        lappend grid [expr {$index * $step + 0.4 * $step * rand()}]
    }
    foreach edge [concat $kept_rises $falls] {
        for {set point 0} {$point < 6} {incr point} {
            lappend grid [expr {$edge + $clock_edge * $point / 5.0}]
        }
    }
    set time {}
    foreach instant [lsort -real -unique $grid] {
        if {$instant <= $duration} {
            lappend time $instant
        }
    }

    # Gate: trapezoids of one clock edge
    set knot_time {0.0}
    set knot_value {0.0}
    foreach rise $kept_rises fall $falls {
        lappend knot_time $rise [expr {$rise + $clock_edge}] $fall [expr {$fall + $clock_edge}]
        lappend knot_value 0.0 $gate_high $gate_high 0.0
    }
    lappend knot_time [expr {$duration + 1.0}]
    lappend knot_value 0.0
    set gate [waveform::value_at $knot_time $knot_value $time]

    # Output: track, hold with a kick, then clear
    set output {}
    set segment 0
    set pieces [llength $kept_rises]
    foreach instant $time {
        set value 0.0
        for {set number 0} {$number < $pieces} {incr number} {
            set rise [lindex $kept_rises $number]
            set crossing [lindex $crossings $number]
            set clear [lindex $clears $number]
            set held [lindex $values $number]
            if {$instant >= $rise && $instant < $crossing} {
                set value [expr {$held * (1 - exp(-($instant - $rise) / 2e-9))}]
            } elseif {$instant >= $crossing && $instant < $clear} {
                set value [expr {$held + 5e-3 * exp(-($instant - $crossing) / 0.3e-9)}]
            } elseif {$instant >= $clear && $instant < $clear + 12.5e-9} {
                set value [expr {$held * exp(-($instant - $clear) / 0.5e-9)}]
            }
        }
        lappend output $value
    }
    return [dict create time $time gate $gate output $output rises $kept_rises falls $falls \
        clears $clears crossings $crossings groups $groups values $values]
}

proc helpers::write_record {record path} {
    return [wrdata $path {time v(outd) v(xdut.adc_sample)} \
        [list [dict get $record time] [dict get $record output] [dict get $record gate]]]
}

# Crossing times and held values of a record's samples from start on
proc helpers::record_after {record start} {
    set times {}
    set values {}
    foreach crossing [dict get $record crossings] value [dict get $record values] {
        if {$crossing >= $start} {
            lappend times $crossing
            lappend values $value
        }
    }
    return [list $times $values]
}

# A held signal cleared once a period, keeping memory of its value, with its gate
proc helpers::phase_record {memory {offset 0.4e-3} {phases 8} {step 0.1e-9}} {
    variable frame
    variable gate_high
    set time {}
    set signal {}
    set gate {}
    set count [expr {int(round($phases * $frame / $step))}]
    for {set index 0} {$index < $count} {incr index} {
        set instant [expr {$index * $step}]
        set number [expr {int(floor($instant / $frame))}]
        set start [expr {$number * $frame}]
        set value [expr {0.08 * sin(2 * acos(-1) * 0.37 * $number + 0.4)}]
        set rise [expr {$start + 120e-9}]
        set fall [expr {$start + 150e-9}]
        if {$instant < $rise} {
            set level $value
            set high 0.0
        } elseif {$instant < $fall} {
            set level [expr {$value * exp(-($instant - $rise) / 3e-9)}]
            set high $gate_high
        } else {
            set level [expr {$memory * $value + $offset}]
            set high 0.0
        }
        lappend time $instant
        lappend signal $level
        lappend gate $high
    }
    return [list $time $signal $gate]
}

# Run a script of tools/ (or the path given) as the benches do: its exit code, stdout and stderr
proc helpers::run {script args} {
    set folder ""
    if {[lindex $args 0] eq "-folder"} {
        set folder [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set path [expr {[file pathtype $script] eq "absolute" ? $script : [file join $::ROOT tools $script]}]
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set errors [file join [folder] stderr]
    set code 0
    try {
        set output [exec -ignorestderr [info nameofexecutable] $path {*}$args 2> $errors]
    } trap CHILDSTATUS {output options} {
        set code [lindex [dict get $options -errorcode] 2]
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    set stderr [read_text $errors]
    return [dict create code $code stdout $output stderr $stderr]
}

# The "name = number" lines of a finished run, which must have succeeded
proc helpers::figures {result} {
    if {[dict get $result code] != 0} {
        error "the run failed: [dict get $result stderr]"
    }
    set found [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "stray output line: $line"
        }
        dict set found $name $value
    }
    return $found
}

# Empty when the run failed without figures and its stderr names every word; else what was wrong
proc helpers::fails {result args} {
    if {[dict get $result code] == 0} {
        return "the run succeeded: [dict get $result stdout]"
    }
    if {[string first " = " [dict get $result stdout]] >= 0} {
        return "the run printed figures: [dict get $result stdout]"
    }
    foreach word $args {
        if {[string first $word [dict get $result stderr]] < 0} {
            return "stderr lacks '$word': [dict get $result stderr]"
        }
    }
    return ""
}

# Empty when every value is within tolerance of its expected one; else the first difference
proc helpers::near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, [llength $expected] expected"
    }
    foreach value $values want $expected {
        if {!(abs($value - $want) <= $tolerance)} {
            return "$value is not within $tolerance of $want"
        }
    }
    return ""
}

# Relative closeness, for scalars
proc helpers::within {value expected relative} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}
