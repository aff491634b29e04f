# Chain bench figures
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

set AGREEMENT_DB 1.0
set FINE_SAMPLES 5

# The one phase that has a fine null rerun
proc fine_phase {folder} {
    set found {}
    foreach phase $nulls::PHASES {
        if {[file isfile [file join $folder null_${phase}_fine.dat]]} {
            lappend found $phase
        }
    }
    if {[llength $found] != 1} {
        set names [join [lmap phase $found {set phase null_${phase}_fine.dat}] {, }]
        if {$names eq ""} {
            set names none
        }
        measure::fail "exactly one fine null rerun is needed, found $names"
    }
    return [lindex $found 0]
}

proc record_samples {folder name arguments} {
    return [samples::read_samples [file join $folder $name.dat] [dict get $arguments start] \
        [dict get $arguments delay]]
}

proc first {values count} {
    return [lrange $values 0 [expr {$count - 1}]]
}

measure::run {
    set arguments [samples::record_arguments $argv]
    set folder [measure::run_folder]
    set amp [dict get $arguments amp]

    # Collect samples on a common time base
    lassign [record_samples $folder tone_1m $arguments] times tone
    lassign [record_samples $folder quiet $arguments] null_times quiet
    set nulls [nulls::null_records $folder $nulls::FIRST_NULL [dict get $arguments start] \
        [dict get $arguments delay] $null_times]
    set phase [fine_phase $folder]
    lassign [record_samples $folder null_${phase}_fine $arguments] fine_times fine
    set count [llength $fine_times]
    if {!($FINE_SAMPLES <= $count && $count <= [llength $null_times])} {
        measure::fail "null_${phase}_fine.dat holds $count samples; $FINE_SAMPLES to [llength $null_times] are needed"
    }
    samples::check_same_times quiet.dat [first $null_times $count] null_${phase}_fine.dat $fine_times

    # Fit the 1 MHz tone
    set fit [sinefit::fit_sine $times $tone [dict get $arguments freq]]
    set amplitude [sinefit::amplitude $fit]
    set gain [samples::gain_db $fit $amp]
    set sinad [sinefit::sinad_db $fit]
    set spur [samples::interleave_spur_dbc $times $tone [dict get $arguments freq]]
    measure::progress [format "tone amplitude %.4g mV, gain %.3f dB, SINAD %.2f dB, spur %.2f dBc" \
        [expr {$amplitude * 1e3}] $gain $sinad $spur]

    # Measure the null depth of each phase, and of the fine rerun against its coarse run over the
    # samples that the fine rerun holds
    set depths [nulls::null_depths $amplitude $quiet $nulls]
    set coarse_depth [dict get [nulls::null_depths $amplitude [first $quiet $count] \
        [dict create $phase [first [dict get $nulls $phase] $count]]] $phase]
    set fine_depth [dict get [nulls::null_depths $amplitude [first $quiet $count] [dict create $phase $fine]] $phase]
    set each [lmap {key depth} $depths {format "%.2f dB at %s degrees" $depth $key}]
    measure::progress [format "null depth %s; over the first %d samples %.2f dB coarse and %.2f dB fine at %s degrees" \
        [join $each {, }] $count $coarse_depth $fine_depth $phase]

    # Check the fine rerun of the worse phase against its coarse run
    set worse [lindex $nulls::PHASES 0]
    foreach key $nulls::PHASES {
        if {[dict get $depths $key] < [dict get $depths $worse]} {
            set worse $key
        }
    }
    set spread [expr {abs([dict get $depths 0] - [dict get $depths 90])}]
    if {$phase ne $worse && $spread > $AGREEMENT_DB} {
        measure::fail [format "the fine rerun is at %s degrees, but %s degrees is worse by %.2f dB" $phase $worse $spread]
    }
    if {abs($fine_depth - $coarse_depth) > $AGREEMENT_DB} {
        measure::fail [format "null depth at %s degrees over the first %d samples is %.2f dB, %.2f dB with the fine step: no numerical floor" \
            $phase $count $coarse_depth $fine_depth]
    }
    set depth [dict get $depths $worse]
    set residue [nulls::residues $quiet $nulls]
    set any_phase [nulls::any_phase_depth $amplitude [dict get $residue 0] [dict get $residue 90]]
    measure::progress [format "null depth %.2f dB at the worst phase" $any_phase]

    # Repeat on the second half of the null records to expose a start-up transient
    set half [expr {[llength $null_times] / 2}]
    set half_nulls [dict map {key values} $nulls {lrange $values $half end}]
    set half_depths [nulls::null_depths $amplitude [lrange $quiet $half end] $half_nulls]
    set half_depth [tcl::mathfunc::min {*}[dict values $half_depths]]
    measure::progress [format "null depth %.2f dB from the second half of %d samples" $half_depth [llength $null_times]]

    # Measure what the resets and the ADC clear leave of the previous sample
    lassign [residue::phase_memories [file join $folder residue.dat]] clear_memory reset_memory

    measure::emit gain_db $gain
    measure::emit sinad_db $sinad
    measure::emit null_depth_db $depth
    measure::emit null_depth_any_phase_db $any_phase
    measure::emit null_depth_half_db $half_depth
    measure::emit null_halves_delta_db [expr {abs($depth - $half_depth)}]
    measure::emit spur_nominal_dbc $spur
    measure::emit clear_residue_pct $clear_memory
    measure::emit reset_residue_pct $reset_memory
}
