# Tests of the boost loop phase margin script

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] helpers_loops.tcl]

set pi [expr {acos(-1)}]
set frequency [lmap exponent [loops::arange 3 10.01 0.05] {expr {10.0 ** $exponent}}]

# Real and imaginary parts of a loop gain, written as ngspice writes an ac record
proc write_loop {folder name gain} {
    lassign $gain real imaginary
    helpers::wrdata [file join $folder loop_$name.dat] {frequency tloop tloop} [list $::frequency $real $imaginary]
}

# Loop gain whose level (dB) and phase (degrees) are piecewise linear in log frequency
proc shaped {level_knots phase_knots} {
    set position [lmap value $::frequency {expr {log10($value)}}]
    set level [loops::interp $position {*}[knots $level_knots]]
    set phase [loops::interp $position {*}[knots $phase_knots]]
    set real {}
    set imaginary {}
    foreach decibels $level degrees $phase {
        set magnitude [expr {10.0 ** ($decibels / 20.0)}]
        set radians [expr {$degrees * $::pi / 180.0}]
        lappend real [expr {$magnitude * cos($radians)}]
        lappend imaginary [expr {$magnitude * sin($radians)}]
    }
    return [list $real $imaginary]
}

# Knot positions and values of a list of pairs
proc knots {pairs} {
    list [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]
}

# dc_gain / ((1 + j f / first) (1 + j f / second)) as real and imaginary parts
proc two_pole_at {frequency {dc_gain 2000.0} {first 20e3} {second 150e6}} {
    set a [expr {$frequency / $first}]
    set b [expr {$frequency / $second}]
    set real [expr {1 - $a * $b}]
    set imaginary [expr {$a + $b}]
    set size [expr {$real ** 2 + $imaginary ** 2}]
    list [expr {$dc_gain * $real / $size}] [expr {-$dc_gain * $imaginary / $size}]
}

proc two_pole {args} {
    set real {}
    set imaginary {}
    foreach value $::frequency {
        lassign [two_pole_at $value {*}$args] x y
        lappend real $x
        lappend imaginary $y
    }
    return [list $real $imaginary]
}

# Margin and unity-gain frequency of the default two-pole loop, by bisection
proc two_pole_answer {} {
    set low 1e3
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [two_pole_at $middle] x y
        if {hypot($x, $y) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [two_pole_at $low] x y
    list [expr {180 + atan2($y, $x) * 180 / $::pi}] $low
}

proc figures {folder args} {
    helpers::figures [helpers::run loop_margin.tcl -folder $folder {*}$args]
}

test loop_margin-1 "a two-pole loop" {
    set folder [helpers::folder]
    write_loop $folder ncas_p [two_pole]
    set found [figures $folder ncas_p]
    lassign [two_pole_answer] margin unity
    loops::all [loops::is {40 < $margin && $margin < 80} "margin $margin"] \
        [loops::close [dict get $found pm_ncas_p] $margin 0.3] \
        [loops::relative [dict get $found ugf_ncas_p_mhz] [expr {$unity / 1e6}] 0.01]
} ""

set level {{3 40} {6.25 -10} {7.05 6} {7.55 -20} {10 -70}}
set crossings [list [expr {3 + 3.25 * 40 / 50.0}] [expr {6.25 + 0.8 * 10 / 16.0}] [expr {7.05 + 0.5 * 6 / 26.0}]]

foreach {number phase_knots worst} {
    2 {{3 -90} {6 -100} {7 -140} {8 -200} {10 -250}} 2
    3 {{3 -90} {5 -160} {6 -120} {7 -110} {8 -150} {10 -160}} 0
} {
    test loop_margin-$number "the worst of several crossings is kept (crossing $worst)" {
        set folder [helpers::folder]
        write_loop $folder pcas_m [shaped $level $phase_knots]
        set found [figures $folder pcas_m]
        set margins [lmap at $crossings {expr {180 + [loops::interp [list $at] {*}[knots $phase_knots]]}}]
        set least [lindex [lsort -real $margins] 0]
        loops::all [loops::is {[lsearch -exact $margins $least] == $worst} "least margin at [lsearch -exact $margins $least]"] \
            [loops::close [dict get $found pm_pcas_m] [lindex $margins $worst] 1e-3] \
            [loops::relative [dict get $found ugf_pcas_m_mhz] [expr {10.0 ** [lindex $crossings $worst] / 1e6}] 1e-5]
    } ""
}

test loop_margin-4 "the phase is unwrapped past 180 degrees" {
    set folder [helpers::folder]
    set phase_knots {{3 -90} {5 -170} {6 -200} {10 -260}}
    write_loop $folder pcas_p [shaped {{3 40} {6.25 -10} {10 -80}} $phase_knots]
    set found [figures $folder pcas_p]
    set expected [expr {180 + [loops::interp [list [lindex $crossings 0]] {*}[knots $phase_knots]]}]
    loops::all [loops::close [dict get $found pm_pcas_p] $expected 1e-3] \
        [loops::is {[dict get $found pm_pcas_p] < 0} "margin not negative"]
} ""

test loop_margin-5 "every named loop is reported" {
    set folder [helpers::folder]
    set names {ncas_p ncas_m pcas_p pcas_m}
    set index 0
    foreach name $names {
        write_loop $folder $name [two_pole 2000.0 20e3 [expr {(100 + 20 * $index) * 1e6}]]
        incr index
    }
    set found [figures $folder {*}$names]
    set expected [lsort [concat [lmap name $names {string cat pm_ $name}] [lmap name $names {string cat ugf_ $name _mhz}]]]
    loops::all [loops::is {[lsort [dict keys $found]] eq $expected} "figures [dict keys $found]"] \
        [loops::is {[dict get $found pm_ncas_p] < [dict get $found pm_ncas_m] && [dict get $found pm_ncas_m] < [dict get $found pm_pcas_p]
            && [dict get $found pm_pcas_p] < [dict get $found pm_pcas_m]} "margins out of order"]
} ""

test loop_margin-6 "a gain below one at the lowest frequency fails" {
    set folder [helpers::folder]
    write_loop $folder ncas_m [two_pole 0.8]
    helpers::fails [helpers::run loop_margin.tcl -folder $folder ncas_m] "below 1"
} ""

test loop_margin-7 "a gain that never falls below one fails" {
    set folder [helpers::folder]
    write_loop $folder ncas_m [two_pole 1e9 1e12]
    helpers::fails [helpers::run loop_margin.tcl -folder $folder ncas_m] "stays above 1"
} ""

test loop_margin-8 "a missing loop fails" {
    set folder [helpers::folder]
    write_loop $folder ncas_p [two_pole]
    helpers::fails [helpers::run loop_margin.tcl -folder $folder ncas_p ncas_m] "loop_ncas_m.dat"
} ""

test loop_margin-9 "a garbled line fails" {
    set folder [helpers::folder]
    helpers::garble [write_loop $folder ncas_p [two_pole]] 40 "1.0e+05  9.9e-01  -1.0e-0l"
    helpers::fails [helpers::run loop_margin.tcl -folder $folder ncas_p] "line 41"
} ""

test loop_margin-10 "runs as a command" {
    set folder [helpers::folder]
    write_loop $folder ncas_p [two_pole]
    dict keys [figures $folder ncas_p]
} {pm_ncas_p ugf_ncas_p_mhz}

foreach {number seconds} {11 {100e6 200e6} 12 {200e6 100e6}} {
    test loop_margin-$number "pm_worst is the least margin ($seconds)" {
        set folder [helpers::folder]
        foreach name {ncas_p pcas_m} second $seconds {
            write_loop $folder $name [two_pole 2000.0 20e3 $second]
        }
        set found [figures $folder --worst ncas_p pcas_m]
        set first [dict get $found pm_ncas_p]
        set second [dict get $found pm_pcas_m]
        loops::all [loops::is {abs($first - $second) > 1} "margins too close"] \
            [loops::is {[dict get $found pm_worst] == min($first, $second)} "pm_worst [dict get $found pm_worst]"]
    } ""
}

test loop_margin-13 "pm_worst only when asked" {
    set folder [helpers::folder]
    write_loop $folder ncas_p [two_pole]
    dict exists [figures $folder ncas_p] pm_worst
} 0

helpers::finish
