# Decimation null bench runner
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools measure]
package require measure

set DECIMATION_NULL_TONE 10e6
set DECIMATION_START {0 240n 90 265n}
set JOBS 3

# Run the tone-free, both nulls and the 1 MHz transients, three at a time
measure::run {
    set runs [bench::tone_runs [dict create $DECIMATION_NULL_TONE $DECIMATION_START \
        $bench::FIRST_NULL_TONE $bench::TONE_START]]
    exit [bench::run_bench $runs [list decimation_null_post.tcl --null $DECIMATION_NULL_TONE] $JOBS]
}
