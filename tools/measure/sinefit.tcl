# Sine fit at a known frequency

package require math::linearalgebra

namespace eval sinefit {
    namespace export fit_sine amplitude phase sinad_db
}

# Least-squares fit of a cos(wt) + b sin(wt) + c to the samples, as a dict of cosine, sine, offset
# and residual_rms
proc sinefit::fit_sine {times samples frequency} {
    set count [llength $times]
    if {[llength $samples] != $count} {
        measure::fail "sample times and values differ in shape"
    }
    if {$count < 4} {
        measure::fail "$count samples are too few for a sine fit"
    }

    # Build the basis
    set pi [expr {acos(-1)}]
    set basis {}
    foreach instant $times {
        set angle [expr {2 * $pi * $frequency * $instant}]
        lappend basis [list [expr {cos($angle)}] [expr {sin($angle)}] 1.0]
    }

    # Solve by SVD; a singular value below the largest times eps times the row count counts as zero
    lassign [math::linearalgebra::determineSVD $basis] left singular right
    set floor [expr {[tcl::mathfunc::max {*}$singular] * $count * 2.220446049250313e-16}]
    foreach value $singular {
        if {!($value > $floor)} {
            measure::fail "the sample times cannot resolve a sine at this frequency"
        }
    }
    set coefficients {0.0 0.0 0.0}
    foreach value $singular column [math::linearalgebra::transpose $left] index {0 1 2} {
        set projection 0.0
        foreach u $column sample $samples {
            set projection [expr {$projection + $u * $sample}]
        }
        set weight [expr {$projection / $value}]
        for {set row 0} {$row < 3} {incr row} {
            lset coefficients $row [expr {[lindex $coefficients $row] + [lindex $right $row $index] * $weight}]
        }
    }
    lassign $coefficients cosine sine offset

    # Measure what the sine leaves
    set total 0.0
    foreach row $basis sample $samples {
        lassign $row c s
        set residual [expr {$sample - ($c * $cosine + $s * $sine + $offset)}]
        set total [expr {$total + $residual * $residual}]
    }
    return [dict create cosine $cosine sine $sine offset $offset residual_rms [expr {sqrt($total / $count)}]]
}

proc sinefit::amplitude {fit} {
    return [expr {hypot([dict get $fit cosine], [dict get $fit sine])}]
}

# Phase in radians of amplitude * cos(2 pi f t + phase)
proc sinefit::phase {fit} {
    return [expr {atan2(-[dict get $fit sine], [dict get $fit cosine])}]
}

proc sinefit::sinad_db {fit} {
    return [measure::decibels [expr {[amplitude $fit] / sqrt(2)}] [dict get $fit residual_rms] SINAD]
}
