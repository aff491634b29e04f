# Depth of the sinc nulls against a tone-free run

namespace eval nulls {
    namespace export null_name null_records null_figures null_depths residues any_phase_depth
    variable PHASES {0 90}
    variable FIRST_NULL 40e6
}

# Record name of one phase of the null at frequency; the first null keeps the chain's names
proc nulls::null_name {frequency phase} {
    variable PHASES
    variable FIRST_NULL
    set rate $::samples::OUTPUT_RATE
    set multiple [expr {$frequency / $rate}]
    set nearest [expr {round($multiple)}]
    if {!($nearest >= 1 && abs($multiple - $nearest) < 1e-9)} {
        measure::fail [format "%g Hz is no multiple of the %g Hz output rate, so its alias is not at DC" \
            $frequency $rate]
    }
    if {$phase ni $PHASES} {
        measure::fail "no null phase '$phase', only [join $PHASES {, }] degrees"
    }
    if {$nearest * $rate == $FIRST_NULL} {
        return "null_$phase"
    }
    return [format "null_%gm_%s" [expr {$nearest * $rate / 1e6}] $phase]
}

# Held samples of both phases of the null at frequency, on the tone-free run's sample times, by phase
proc nulls::null_records {folder frequency start delay quiet_times} {
    variable PHASES
    set found [dict create]
    foreach phase $PHASES {
        set name [null_name $frequency $phase]
        lassign [samples::read_samples [file join $folder $name.dat] $start $delay] times values
        samples::check_same_times quiet.dat $quiet_times $name.dat $times
        dict set found $phase $values
    }
    return $found
}

# Depth at the worse of the two phases and at the worst phase (dB), and each phase's residue (V)
proc nulls::null_figures {amplitude quiet nulls} {
    set depths [null_depths $amplitude $quiet $nulls]
    set residue [residues $quiet $nulls]
    set any_phase [any_phase_depth $amplitude [dict get $residue 0] [dict get $residue 90]]
    return [list [tcl::mathfunc::min {*}[dict values $depths]] $any_phase $residue]
}

# Depth of each null phase (dB) against the tone amplitude
proc nulls::null_depths {amplitude quiet nulls} {
    set depths [dict create]
    dict for {phase residue} [residues $quiet $nulls] {
        dict set depths $phase [measure::decibels $amplitude [expr {abs($residue)}] "null depth at $phase degrees"]
    }
    return $depths
}

# Aliased residue of each null phase against the tone-free run (V)
proc nulls::residues {quiet nulls} {
    set baseline [samples::mean $quiet]
    set found [dict create]
    dict for {phase values} $nulls {
        dict set found $phase [expr {[samples::mean $values] - $baseline}]
    }
    return $found
}

# Null depth at the worst tone phase (dB). A residue R cos(p + q) read at p = 0 and p = 90 degrees
# gives R cos q and -R sin q, so R is the root of the sum of their squares.
proc nulls::any_phase_depth {amplitude residue_0 residue_90} {
    return [measure::decibels $amplitude [expr {hypot($residue_0, $residue_90)}] "null depth at the worst phase"]
}
