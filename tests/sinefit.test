# Tests of the sine fit

source [file join [file dirname [info script]] helpers.tcl]

set PI [expr {acos(-1)}]
set TIMES {}
for {set index 0} {$index < 40} {incr index} {
    lappend TIMES [expr {0.24375e-6 + $index * 100e-9}]
}

proc approx {value expected tolerance} {
    helpers::near [list $value] [list $expected] $tolerance
}

# Normal deviates from the seeded generator, by Box and Muller
proc normal {sigma} {
    expr {$sigma * sqrt(-2 * log(1 - rand())) * cos(2 * $::PI * rand())}
}

test sinefit-1 "recovers amplitude, phase and offset" -body {
    set samples [lmap instant $TIMES {expr {0.156 * cos(2 * $PI * 1e6 * $instant + 0.7) - 3e-3}}]
    set fit [sinefit::fit_sine $TIMES $samples 1e6]
    list [helpers::within [sinefit::amplitude $fit] 0.156 1e-9] [approx [sinefit::phase $fit] 0.7 1e-9] \
        [approx [dict get $fit offset] -3e-3 1e-12] [expr {[dict get $fit residual_rms] < 1e-12}]
} -result {1 {} {} 1}

test sinefit-2 "SINAD counts the harmonic as distortion" -body {
    set samples [lmap instant $TIMES {
        set angle [expr {2 * $PI * 1e6 * $instant}]
        expr {0.156 * cos($angle) + 1.56e-3 * cos(3 * $angle + 0.4) + 1e-3}
    }]
    set fit [sinefit::fit_sine $TIMES $samples 1e6]
    list [helpers::within [dict get $fit residual_rms] [expr {1.56e-3 / sqrt(2)}] 1e-9] \
        [approx [sinefit::sinad_db $fit] 40.0 1e-6]
} -result {1 {}}

test sinefit-3 "SINAD with noise" -body {
    expr {srand(7)}
    set times {}
    set samples {}
    for {set index 0} {$index < 2000} {incr index} {
        set instant [expr {$index * 100e-9}]
        lappend times $instant
        lappend samples [expr {0.1 * sin(2 * $PI * 1e6 * $instant) + [normal 1e-3]}]
    }
    approx [sinefit::sinad_db [sinefit::fit_sine $times $samples 1e6]] [expr {20 * log10(0.1 / sqrt(2) / 1e-3)}] 0.2
} -result {}

test sinefit-4 "too few samples fail" -body {
    list [catch {sinefit::fit_sine [lrange $TIMES 0 2] {1.0 1.0 1.0} 1e6} message] [string match "*too few*" $message]
} -result {1 1}

test sinefit-5 "a tone at a multiple of the sample rate fails" -body {
    list [catch {sinefit::fit_sine $TIMES [lrepeat 40 1.0] 40e6} message] [string match "*cannot resolve*" $message]
} -result {1 1}

test sinefit-6 "times and values of different lengths fail" -body {
    list [catch {sinefit::fit_sine $TIMES [lrepeat 39 1.0] 1e6} message] [string match "*differ in shape*" $message]
} -result {1 1}

helpers::finish
