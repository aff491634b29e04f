# Tests of the chain bench post script

source [file join [file dirname [info script]] helpers.tcl]

set AMP 0.02
set FREQ 1e6
set START 0.2e-6
set TONE 0.156
set HARMONIC 1.56e-3
set MISMATCH 2e-3
set GROUP_OFFSET 0.2e-3
set ARGUMENTS [list --amp $AMP --freq $FREQ --start $START --delay 5e-9]
set PI [expr {acos(-1)}]

proc quiet_level {group} {
    expr {0.9e-3 + ($group eq "a" ? $::GROUP_OFFSET : -$::GROUP_OFFSET)}
}

proc quiet {times groups} {
    lmap instant $times group $groups {quiet_level $group}
}

proc tone {times groups} {
    lmap instant $times group $groups {
        set angle [expr {2 * $::PI * $::FREQ * ($instant - 0.11e-6)}]
        set gain [expr {1 + ($group eq "a" ? $::MISMATCH : -$::MISMATCH)}]
        expr {[quiet_level $group] + $::TONE * $gain * cos($angle) + $::HARMONIC * cos(3 * $angle + 0.3)}
    }
}

proc null {shift {decay 0.0}} {
    list apply {{shift decay times groups} {
        lmap instant $times group $groups {
            expr {[quiet_level $group] + $shift + $decay * exp(-($instant - $::START) / 0.3e-6)}
        }
    }} $shift $decay
}

proc approx {value expected tolerance} {
    helpers::near [list $value] [list $expected] $tolerance
}

proc depth {shift} {
    expr {20 * log10($::TONE / abs($shift))}
}

# Records that every case shares are made once and copied
proc cached {name maker folder} {
    variable cache
    if {![info exists cache($name)]} {
        set cache($name) [file join [helpers::folder] $name.dat]
        {*}$maker $cache($name)
    }
    file copy -force $cache($name) [file join $folder [file tail $name].dat]
}

proc write_record {command path args} {
    helpers::write_record [helpers::record $command {*}$args] $path
}

proc write_residue {folder {clear 5e-4} {reset_a 2e-4} {reset_b 8e-4}} {
    lassign [helpers::phase_record $clear] time clear_signal clear_gate
    set columns [list $time $clear_signal $clear_gate]
    foreach memory [list $reset_a $reset_b] {
        lappend columns {*}[lrange [helpers::phase_record $memory -1e-3] 1 2]
    }
    helpers::wrdata [file join $folder residue.dat] \
        {time adcd v(adc_clear) bank0 v(xdut.reset_a) bank4 v(xdut.reset_b)} $columns
}

proc write_chain {folder shift_0 shift_90 fine_phase fine_shift {decay 0.0}} {
    cached quiet {write_record quiet} $folder
    cached tone_1m {write_record tone} $folder
    write_record [null $shift_0 $decay] [file join $folder null_0.dat]
    write_record [null $shift_90] [file join $folder null_90.dat]
    set fine_decay [expr {$fine_phase eq "0" ? $decay : 0.0}]
    write_record [null $fine_shift $fine_decay] [file join $folder null_${fine_phase}_fine.dat] 2.2e-6 200e-9 0.25e-9
    cached residue {apply {{path} {write_residue [file dirname $path]}}} $folder
}

proc run_post {folder} {
    helpers::run chain_post.tcl -folder $folder {*}$::ARGUMENTS
}

set number 0
foreach {shift_0 shift_90 fine_phase} {50e-6 120e-6 90 -120e-6 50e-6 0} {
    test chain_post-[incr number] "figures of a chain, worse phase $fine_phase" -body {
        set folder [helpers::folder]
        set worse [expr {max(abs($shift_0), abs($shift_90))}]
        write_chain $folder $shift_0 $shift_90 $fine_phase [expr {1.05 * $worse}]
        set found [helpers::figures [run_post $folder]]
        set residual [expr {sqrt($HARMONIC ** 2 / 2 + ($MISMATCH * $TONE) ** 2 / 2 + $GROUP_OFFSET ** 2)}]
        list [approx [dict get $found gain_db] [expr {20 * log10($TONE / $AMP)}] 1e-4] \
            [approx [dict get $found sinad_db] [expr {20 * log10($TONE / sqrt(2) / $residual)}] 1e-3] \
            [approx [dict get $found null_depth_db] [depth $worse] 1e-3] \
            [approx [dict get $found null_depth_half_db] [depth $worse] 1e-3] \
            [approx [dict get $found null_halves_delta_db] 0 1e-3] \
            [approx [dict get $found spur_nominal_dbc] [expr {20 * log10($MISMATCH)}] 1e-3] \
            [approx [dict get $found null_depth_any_phase_db] \
                [expr {20 * log10($TONE / hypot($shift_0, $shift_90))}] 1e-3]
    } -result {{} {} {} {} {} {} {}}
}

test chain_post-3 "a residue at thirty degrees gives the worst phase" -body {
    set folder [helpers::folder]
    set residue 100e-6
    set angle [expr {$PI / 6}]
    write_chain $folder [expr {$residue * cos($angle)}] [expr {-$residue * sin($angle)}] 0 \
        [expr {$residue * cos($angle)}]
    set found [helpers::figures [run_post $folder]]
    list [approx [dict get $found null_depth_any_phase_db] [depth $residue] 1e-3] \
        [approx [dict get $found null_depth_db] [depth [expr {$residue * cos($angle)}]] 1e-3]
} -result {{} {}}

set number 3
foreach {reset_a reset_b} {2e-4 8e-4 8e-4 2e-4} {
    test chain_post-[incr number] "the worse reset memory counts, A $reset_a and B $reset_b" -body {
        set folder [helpers::folder]
        write_chain $folder 50e-6 120e-6 90 120e-6
        write_residue $folder 5e-4 $reset_a $reset_b
        set found [helpers::figures [run_post $folder]]
        list [helpers::within [dict get $found reset_residue_pct] 0.08 1e-3] \
            [helpers::within [dict get $found clear_residue_pct] 0.05 1e-3]
    } -result {1 1}
}

test chain_post-6 "a fine rerun of the better phase passes when both phases agree" -body {
    set folder [helpers::folder]
    write_chain $folder 100e-6 105e-6 0 102e-6
    approx [dict get [helpers::figures [run_post $folder]] null_depth_db] [depth 105e-6] 1e-3
} -result {}

test chain_post-7 "a fine rerun of the better phase fails" -body {
    set folder [helpers::folder]
    write_chain $folder 50e-6 120e-6 0 50e-6
    helpers::fails [run_post $folder] "90 degrees is worse"
} -result {}

set number 7
foreach fine_shift {240e-6 60e-6} {
    test chain_post-[incr number] "a fine rerun that disagrees fails ($fine_shift V)" -body {
        set folder [helpers::folder]
        write_chain $folder 50e-6 120e-6 90 $fine_shift
        helpers::fails [run_post $folder] [format "%.2f dB" [depth 120e-6]] [format "%.2f dB" [depth $fine_shift]]
    } -result {}
}

# Coarse records with a decaying 90-degree null, and a fine rerun of it cut at duration
proc write_short_fine {folder duration decay} {
    write_chain $folder 50e-6 120e-6 90 120e-6
    set worse [null 120e-6 $decay]
    write_record $worse [file join $folder null_90.dat]
    write_record $worse [file join $folder null_90_fine.dat] $duration 200e-9 0.25e-9
}

test chain_post-10 "a short fine rerun is compared over its own samples" -body {
    # Five samples, whose mean residue lies 4 dB above the whole record's
    set folder [helpers::folder]
    write_short_fine $folder 0.7e-6 300e-6
    set result [run_post $folder]
    set found [helpers::figures $result]
    set total 0.0
    for {set k 0} {$k < 5} {incr k} {
        set total [expr {$total + 120e-6 + 300e-6 * exp(-$k * 0.1e-6 / 0.3e-6)}]
    }
    # The row still reads the whole record, 4 dB deeper than its first five samples
    list [string match "*over the first 5 samples*" [dict get $result stderr]] \
        [expr {[dict get $found null_depth_db] > [depth [expr {$total / 5}]] + 3}]
} -result {1 1}

test chain_post-11 "a fine rerun with too few samples fails" -body {
    set folder [helpers::folder]
    write_short_fine $folder 0.6e-6 0.0
    helpers::fails [run_post $folder] "holds 4 samples"
} -result {}

test chain_post-12 "two fine reruns fail" -body {
    set folder [helpers::folder]
    write_chain $folder 50e-6 120e-6 90 120e-6
    file copy [file join $folder null_90_fine.dat] [file join $folder null_0_fine.dat]
    helpers::fails [run_post $folder] "exactly one"
} -result {}

test chain_post-13 "a decaying null moves the half depth" -body {
    set folder [helpers::folder]
    write_chain $folder 30e-6 40e-6 0 30e-6 300e-6
    set found [helpers::figures [run_post $folder]]

    lassign [helpers::record_after [helpers::record quiet] $START] - quiet_values
    lassign [helpers::record_after [helpers::record [null 30e-6 300e-6]] $START] - null_values
    set half [expr {[llength $null_values] / 2}]
    set whole [depth [expr {[samples::mean $null_values] - [samples::mean $quiet_values]}]]
    set second [depth [expr {[samples::mean [lrange $null_values $half end]] - [samples::mean [lrange $quiet_values $half end]]}]]
    set expected_half [expr {min($second, [depth 40e-6])}]
    list [expr {$second > $whole + 3}] \
        [approx [dict get $found null_depth_db] $whole 1e-3] \
        [approx [dict get $found null_depth_half_db] $expected_half 1e-3] \
        [approx [dict get $found null_halves_delta_db] [expr {$expected_half - $whole}] 1e-3]
} -result {1 {} {} {}}

test chain_post-14 "a null equal to the tone-free run fails" -body {
    set folder [helpers::folder]
    write_chain $folder 50e-6 0.0 90 0.0
    helpers::fails [run_post $folder] "null depth at 90 degrees"
} -result {}

set number 14
foreach name {quiet null_90 tone_1m null_90_fine residue} {
    test chain_post-[incr number] "a missing $name.dat fails" -body {
        set folder [helpers::folder]
        write_chain $folder 50e-6 120e-6 90 120e-6
        file delete [file join $folder $name.dat]
        helpers::fails [run_post $folder]
    } -result {}
}

test chain_post-20 "a garbled line fails" -body {
    set folder [helpers::folder]
    write_chain $folder 50e-6 120e-6 90 120e-6
    helpers::garble [file join $folder null_0.dat]
    helpers::fails [run_post $folder] "null_0.dat line 41"
} -result {}

test chain_post-21 "a short record fails" -body {
    set folder [helpers::folder]
    write_chain $folder 50e-6 120e-6 90 120e-6
    write_record [null 50e-6] [file join $folder null_0.dat] 1.9e-6
    helpers::fails [run_post $folder] samples
} -result {}

test chain_post-22 "shifted sample times fail" -body {
    set folder [helpers::folder]
    write_chain $folder 50e-6 120e-6 90 120e-6
    set record [helpers::record quiet]
    dict set record time [lmap instant [dict get $record time] {expr {$instant + 2e-9}}]
    helpers::write_record $record [file join $folder quiet.dat]
    helpers::fails [run_post $folder] "ns away"
} -result {}

test chain_post-23 "a longer tone record" -body {
    set folder [helpers::folder]
    write_chain $folder 50e-6 120e-6 90 120e-6
    write_record tone [file join $folder tone_1m.dat] 3.2e-6
    approx [dict get [helpers::figures [run_post $folder]] null_depth_db] [depth 120e-6] 1e-3
} -result {}

test chain_post-24 "an unset run folder fails" -body {
    helpers::fails [helpers::run chain_post.tcl {*}$ARGUMENTS] SIGNOFF_DIR
} -result {}

test chain_post-25 "runs as a command" -body {
    set folder [helpers::folder]
    write_chain $folder 50e-6 120e-6 90 120e-6
    set result [run_post $folder]
    list [dict keys [helpers::figures $result]] [string match *samples* [dict get $result stderr]]
} -result {{gain_db sinad_db null_depth_db null_depth_any_phase_db null_depth_half_db null_halves_delta_db spur_nominal_dbc clear_residue_pct reset_residue_pct} 1}

helpers::finish
