# Phase margin of open boost loops
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

namespace eval loop {
    variable pi [expr {acos(-1)}]
}

# Frequencies and the real and imaginary parts of an open-loop gain record
proc loop::read_loop {path} {
    lassign [waveform::read_table $path 3] names data
    lassign $data frequency real imaginary
    set previous ""
    foreach value $frequency {
        if {$value <= 0 || ($previous ne "" && $value <= $previous)} {
            measure::fail "[file tail $path]: the frequency column is not positive and increasing"
        }
        set previous $value
    }
    return [list $frequency $real $imaginary]
}

# Phase in radians, with every jump of more than pi taken out
proc loop::unwrap {angles} {
    variable pi
    set period [expr {2 * $pi}]
    set result [list [lindex $angles 0]]
    set correction 0.0
    foreach before [lrange $angles 0 end-1] after [lrange $angles 1 end] {
        set step [expr {$after - $before}]
        if {abs($step) >= $pi} {
            set wrapped [expr {fmod($step + $pi, $period)}]
            if {$wrapped < 0} {
                set wrapped [expr {$wrapped + $period}]
            }
            set wrapped [expr {$wrapped - $pi}]
            if {$wrapped == -$pi && $step > 0} {
                set wrapped $pi
            }
            set correction [expr {$correction + ($wrapped - $step)}]
        }
        lappend result [expr {$after + $correction}]
    }
    return $result
}

# Frequency and phase margin (degrees) at every crossing of |T| = 1
proc loop::unity_crossings {frequency real imaginary} {
    variable pi
    set level {}
    set angles {}
    foreach x $real y $imaginary {
        lappend level [expr {20 * log10(max(hypot($x, $y), 1e-300))}]
        lappend angles [expr {atan2($y, $x)}]
    }
    set phase [lmap angle [unwrap $angles] {expr {$angle * (180.0 / $pi)}}]
    set position [lmap value $frequency {expr {log10($value)}}]

    # Interpolate level and phase in log frequency at each crossing
    set crossings {}
    set count [llength $level]
    for {set index 0} {$index < $count - 1} {incr index} {
        set next [expr {$index + 1}]
        set here [lindex $level $index]
        set there [lindex $level $next]
        if {($here >= 0) != ($there >= 0)} {
            set fraction [expr {$here / ($here - $there)}]
            set at [expr {[lindex $position $index] + $fraction * ([lindex $position $next] - [lindex $position $index])}]
            set angle [expr {[lindex $phase $index] + $fraction * ([lindex $phase $next] - [lindex $phase $index])}]
            lappend crossings [list [expr {10.0 ** $at}] [expr {180 + $angle}]]
        }
    }
    return $crossings
}

proc loop::margin {path} {
    lassign [read_loop $path] frequency real imaginary
    set name [file tail $path]
    set first [expr {hypot([lindex $real 0], [lindex $imaginary 0])}]
    if {$first < 1} {
        measure::fail [format "%s: |T| is %.4g at %g Hz, below 1" $name $first [lindex $frequency 0]]
    }
    set falls 0
    foreach x $real y $imaginary {
        if {hypot($x, $y) < 1} {
            set falls 1
            break
        }
    }
    if {!$falls} {
        measure::fail [format "%s: |T| stays above 1 up to %g Hz" $name [lindex $frequency end]]
    }

    # Keep the worst of all crossings, since a peaking loop crosses more than once
    set worst ""
    foreach crossing [unity_crossings $frequency $real $imaginary] {
        lassign $crossing at degrees
        measure::progress [format "%s: |T| = 1 at %.4g MHz, margin %.2f deg" $name [expr {$at / 1e6}] $degrees]
        if {$worst eq "" || $degrees < [lindex $worst 1]} {
            set worst $crossing
        }
    }
    return $worst
}

measure::run {
    set options [measure::arguments {{worst flag}} $argv]
    set names [dict get $options words]
    if {[llength $names] == 0} {
        measure::fail "no loop names given; loops are read from loop_NAME.dat"
    }
    set folder [measure::run_folder]

    set results [dict create]
    foreach name $names {
        dict set results $name [loop::margin [file join $folder "loop_$name.dat"]]
    }
    dict for {name result} $results {
        lassign $result unity degrees
        measure::emit pm_$name $degrees
        measure::emit ugf_${name}_mhz [expr {$unity / 1e6}]
    }
    if {[dict get $options worst]} {
        measure::emit pm_worst [tcl::mathfunc::min {*}[lmap result [dict values $results] {lindex $result 1}]]
    }
}
