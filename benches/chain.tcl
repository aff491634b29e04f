# Chain bench runner
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools measure]
package require measure

proc worse_phase {folder} {
    lassign [samples::read_samples [file join $folder quiet.dat] $bench::START $bench::DELAY] - quiet
    set baseline [samples::mean $quiet]
    set errors [dict create]
    dict for {phase -} $bench::TONE_START {
        lassign [samples::read_samples [file join $folder null_$phase.dat] $bench::START $bench::DELAY] - values
        dict set errors $phase [expr {abs([samples::mean $values] - $baseline)}]
    }
    bench::say "null residue [join [lmap {phase error} $errors {format "%.2f uV at %s degrees" [expr {$error * 1e6}] $phase}] {, }]"
    set worse ""
    dict for {phase error} $errors {
        if {$worse eq "" || $error > [dict get $errors $worse]} {
            set worse $phase
        }
    }
    return $worse
}

proc fine_rerun {folder deck nodes} {
    file rename -force [file join $folder tone_1m residue.dat] [file join $folder residue.dat]

    # Rerun the worse null phase with a tenth of the tolerance and half the step
    set phase [worse_phase $folder]
    bench::simulate $folder $deck [dict create null_${phase}_fine [list $bench::AMP $bench::FIRST_NULL_TONE \
        [dict get $bench::TONE_START $phase] $bench::FINE_STOP $bench::FINE]] $nodes
}

# Run the tone-free, null and 1 MHz transients side by side, then the fine rerun
measure::run {
    exit [bench::run_bench [bench::tone_runs [dict create $bench::FIRST_NULL_TONE $bench::TONE_START]] \
        chain_post.tcl "" fine_rerun]
}
