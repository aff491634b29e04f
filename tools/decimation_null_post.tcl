# Decimation null figures
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

proc microvolts {residues} {
    join [lmap {phase value} $residues {format "%.3f uV at %s degrees" [expr {$value * 1e6}] $phase}] {, }
}

measure::run {
    set arguments [samples::record_arguments $argv {{null number}}]
    set null [dict get $arguments null]
    set first $nulls::FIRST_NULL
    if {!($null > 0) || abs($null / $first - round($null / $first)) < 1e-9} {
        measure::fail [format "--null %g Hz is no decimation null: the window's own nulls lie at multiples of %g Hz" \
            $null $first]
    }
    set folder [measure::run_folder]
    set start [dict get $arguments start]
    set delay [dict get $arguments delay]

    # Collect samples on the tone-free run's time base
    lassign [samples::read_samples [file join $folder tone_1m.dat] $start $delay] times tone
    lassign [samples::read_samples [file join $folder quiet.dat] $start $delay] quiet_times quiet
    set decimation [nulls::null_records $folder $null $start $delay $quiet_times]
    set first_nulls [nulls::null_records $folder $first $start $delay $quiet_times]

    # Measure both nulls against the 1 MHz output amplitude
    set amplitude [sinefit::amplitude [sinefit::fit_sine $times $tone [dict get $arguments freq]]]
    lassign [nulls::null_figures $amplitude $quiet $decimation] depth any_phase residue
    lassign [nulls::null_figures $amplitude $quiet $first_nulls] first_depth first_any_phase first_residue
    measure::progress [format "tone amplitude %.4g mV" [expr {$amplitude * 1e3}]]
    foreach frequency [list $null $first] values [list $residue $first_residue] two_phase [list $depth $first_depth] \
        worst [list $any_phase $first_any_phase] {
        measure::progress [format "%g MHz: residue %s, depth %.2f dB at the worse phase, %.2f dB at the worst" \
            [expr {$frequency / 1e6}] [microvolts $values] $two_phase $worst]
    }

    measure::emit decimation_null_db $depth
    measure::emit decimation_null_any_phase_db $any_phase
    measure::emit decimation_residue_0_uv [expr {[dict get $residue 0] * 1e6}]
    measure::emit decimation_residue_90_uv [expr {[dict get $residue 90] * 1e6}]
    measure::emit null_depth_db $first_depth
    measure::emit null_depth_any_phase_db $first_any_phase
}
