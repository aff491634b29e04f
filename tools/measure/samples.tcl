# Held ADC samples and the figures taken from them

namespace eval samples {
    namespace export record_arguments read_samples check_same_times gain_db offset_mv \
        interleave_spur_dbc mean
    variable OUTPUT_RATE 10e6
    variable SPACING_TOLERANCE 0.01
    variable SAME_TIME 1e-9
    variable RECORD_OPTIONS {{amp number} {freq number} {start number} {delay number}}
}

# Parsed and checked options of a script that reads sampled records: --amp (V peak differential),
# --freq (Hz), --start (s) and --delay (s) after the fall of adc_sample, then any extra rows
proc samples::record_arguments {argv {extra {}}} {
    variable RECORD_OPTIONS
    set parsed [measure::arguments [concat $RECORD_OPTIONS $extra] $argv]
    if {[llength [dict get $parsed words]]} {
        measure::fail "unexpected arguments: [dict get $parsed words]"
    }
    if {!([dict get $parsed amp] > 0) || !([dict get $parsed freq] > 0)} {
        measure::fail "--amp and --freq must be positive"
    }
    if {!([dict get $parsed delay] >= 0)} {
        measure::fail "--delay must not be negative"
    }
    return $parsed
}

proc samples::mean {values} {
    if {![llength $values]} {
        measure::fail "the mean of no values"
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

# Sample times and held output values of a (time, output, adc_sample) record
proc samples::read_samples {path start delay} {
    lassign [waveform::read_transient $path 3] time columns
    lassign $columns output gate
    lassign [waveform::held_samples $time $output $gate $delay $start] times values
    set count [llength $times]
    if {$count < 4} {
        measure::fail [format "%s gives %d samples after %g s" [file tail $path] $count $start]
    }
    measure::progress [format "%s: %d samples from %.2f ns to %.2f ns" [file tail $path] $count \
        [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}]]
    return [list $times $values]
}

proc samples::check_same_times {reference_name reference name times} {
    variable SAME_TIME
    if {[llength $times] != [llength $reference]} {
        measure::fail "$name gives [llength $times] samples, $reference_name gives [llength $reference]"
    }
    set worst 0.0
    foreach instant $times expected $reference {
        set worst [expr {max($worst, abs($instant - $expected))}]
    }
    if {$worst > $SAME_TIME} {
        measure::fail [format "%s samples are up to %.3g ns away from those of %s" $name [expr {$worst * 1e9}] \
            $reference_name]
    }
}

proc samples::gain_db {fit amplitude} {
    return [measure::decibels [sinefit::amplitude $fit] $amplitude gain]
}

proc samples::offset_mv {fit amplitude} {
    set gain [expr {[sinefit::amplitude $fit] / double($amplitude)}]
    if {!($gain > 0)} {
        measure::fail "the fitted tone amplitude is zero"
    }
    return [expr {1000 * abs([dict get $fit offset]) / $gain}]
}

# Level of the group interleave spur at OUTPUT_RATE / 2 - frequency against the tone (dBc), from
# the two DFT bins
proc samples::interleave_spur_dbc {times values frequency} {
    variable OUTPUT_RATE
    variable SPACING_TOLERANCE

    # Check the sample spacing
    set nominal [expr {1 / $OUTPUT_RATE}]
    set spacings {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        lappend spacings [expr {$later - $earlier}]
    }
    foreach spacing $spacings {
        if {abs($spacing - $nominal) > $SPACING_TOLERANCE * $nominal} {
            measure::fail [format "sample spacing runs from %.4g to %.4g ns, not %g ns" \
                [expr {[tcl::mathfunc::min {*}$spacings] * 1e9}] [expr {[tcl::mathfunc::max {*}$spacings] * 1e9}] \
                [expr {$nominal * 1e9}]]
        }
    }

    # Find the tone and spur bins
    set count [llength $values]
    set cycles [expr {$count * $frequency / $OUTPUT_RATE}]
    set tone_bin [expr {round($cycles)}]
    if {$tone_bin < 1 || abs($cycles - $tone_bin) > 1e-6} {
        measure::fail [format "%d samples hold %.4g tone periods, not a whole number" $count $cycles]
    }
    if {$count % 2} {
        measure::fail [format "an odd sample count (%d) puts no bin at %g Hz" $count [expr {$OUTPUT_RATE / 2}]]
    }
    set spur_bin [expr {$count / 2 - $tone_bin}]
    if {$spur_bin <= 0 || $spur_bin == $tone_bin} {
        measure::fail [format "the spur of a %g Hz tone does not fall on its own bin" $frequency]
    }
    return [measure::decibels [bin_magnitude $values $spur_bin] [bin_magnitude $values $tone_bin] \
        "interleave spur"]
}

# Magnitude of one DFT bin; the phase index is reduced modulo the length to keep it exact
proc samples::bin_magnitude {values bin} {
    set count [llength $values]
    set step [expr {2 * acos(-1) / $count}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set angle [expr {$step * (($bin * $index) % $count)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [expr {hypot($real, $imaginary)}]
}
