# Frequency response and null depth records of the real-number model

lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

set AMP 0.02
set START 0.54e-6
set NULL_STOP 1.47e-6
set TONE_START 240e-9
set TONE_STOP 4.54e-6
set WINDOW 25e-9
set PASSBAND {100000.0 200000.0 500000.0 1000000.0 2000000.0 3000000.0 4000000.0}
set RESISTANCES {1000000.0 3000000.0 10000000.0 30000000.0 100000000.0 300000000.0 1000000000.0 3000000000.0 10000000000.0}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Gain of a tone that does not alias onto DC or the Nyquist rate (dB)
proc tone_gain_db {model frequency} {
    lassign [model::samples $model amp $::AMP freq $frequency stop $::TONE_STOP] times values
    lassign [model::after $times $values $::START] times values
    expr {20 * log10([sinefit::amplitude [sinefit::fit_sine $times $values $frequency]] / $::AMP)}
}

# Mean output of the tone-free run (V)
proc quiet_level {model} {
    lassign [model::samples $model amp 0.0 freq 1e6 stop $::NULL_STOP] times values
    mean [lindex [model::after $times $values $::START] 1]
}

# Start times of the two null runs. The second starts a quarter period later, at its peak too,
# since a tone that starts at zero leaves a DC step behind the AC coupling.
proc quarter_starts {frequency} {
    list $::TONE_START [expr {$::TONE_START + 0.25 / $frequency}]
}

# Mean output of a tone that aliases onto DC, less the tone-free level, at its two phases (V)
proc null_residues {model frequency quiet} {
    lmap start [quarter_starts $frequency] {
        lassign [model::samples $model amp $::AMP freq $frequency start $start stop $::NULL_STOP] times values
        expr {[mean [lindex [model::after $times $values $::START] 1]] - $quiet}
    }
}

# Null depth at the worse of the two phases and at the worst phase of all (dB). The two runs are a
# quarter period apart, so the residue R cos(p + q) gives R from the root of the sum of their squares.
proc depths_db {residues amplitude} {
    if {[llength $residues] != 2 || ![string is double -strict [lindex $residues 0]]
            || ![string is double -strict [lindex $residues 1]]
            || [regexp -nocase {nan|inf} $residues]} {
        measure::fail "a null depth needs two finite residues, not $residues"
    }
    lassign $residues first second
    set worse [measure::decibels $amplitude [expr {max(abs($first), abs($second))}] "null depth"]
    list $worse [measure::decibels $amplitude [expr {hypot($first, $second)}] "null depth at the worst phase"]
}

# Worst-phase depth of a tone that aliases onto DC, against the 1 MHz amplitude (dB)
proc null_depth_db {model frequency amplitude} {
    lindex [depths_db [null_residues $model $frequency [quiet_level $model]] $amplitude] 1
}

# The 10 and 40 MHz nulls of one corner's parameters, with their couplings and without
proc corner_nulls {name parameters folder} {
    set found [dict create]
    set uncoupled [dict merge $parameters {C_COUPLE_BANK 0.0 C_COUPLE_BUS 0.0}]
    foreach label {"" _no_coupling} changed [list $parameters $uncoupled] {
        set model [model::build $changed [file join $folder $name$label]]
        set amplitude [expr {10 ** ([tone_gain_db $model 1e6] / 20) * $::AMP}]
        set quiet [quiet_level $model]
        foreach {figure frequency} {decimation_null 10e6 null_depth 40e6} {
            set residues [null_residues $model $frequency $quiet]
            lassign [depths_db $residues $amplitude] worse worst
            dict set found ${figure}${label}_db $worse
            dict set found ${figure}_any_phase${label}_db $worst
            measure::progress [format "%s%s: %g MHz residues %.3f and %.3f uV against %.3f mV at 1 MHz" $name $label \
                [expr {$frequency / 1e6}] [expr {[lindex $residues 0] * 1e6}] [expr {[lindex $residues 1] * 1e6}] \
                [expr {$amplitude * 1e3}]]
        }
    }
    return $found
}

proc corner_argument {text} {
    set equals [string first = $text]
    set name [string range $text 0 [expr {$equals - 1}]]
    set path [string range $text [expr {$equals + 1}] end]
    if {$equals < 0 || $name eq "" || $path eq ""} {
        measure::fail "'$text' is not NAME=PATH"
    }
    list $name $path
}

# Four summed windows: dc_gain x |sinc(4 f T)|
proc sinc_db {frequency dc_gain} {
    set argument [expr {acos(-1) * 4 * $frequency * $::WINDOW}]
    expr {20 * log10($dc_gain * abs(sin($argument) / $argument))}
}

# A comma-separated table with the line ends of a spreadsheet
proc write_csv {path header rows} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    foreach row [linsert $rows 0 $header] {
        puts -nonewline $channel "[join $row ,]\r\n"
    }
    close $channel
    measure::progress "$path written"
}

# Each value with a model folder of its own, named by the prefix and the value's place in the list
proc numbered {folder prefix values} {
    set index -1
    lmap value $values {list [file join $folder $prefix[incr index]] $value}
}

proc interpolate {x xs ys} {
    lindex [waveform::value_at $xs $ys [list $x]] 0
}

measure::run {
    set options [measure::arguments {{parameters text} {out text} {corner list} {jobs number 4}} $argv]
    set jobs [dict get $options jobs]
    if {$jobs < 1 || $jobs != int($jobs)} {
        measure::fail "--jobs must be a whole number of at least 1"
    }
    set corners [dict create]
    foreach text [dict get $options corner] {
        lassign [corner_argument $text] name path
        if {[dict exists $corners $name]} {
            measure::fail "a corner is given twice: [join [lmap text [dict get $options corner] {lindex [corner_argument $text] 0}] {, }]"
        }
        dict set corners $name $path
    }
    set parameters [model::read_parameters [dict get $options parameters]]
    dict for {name path} $corners {
        dict set corners $name [model::read_parameters $path]
    }
    set folder [dict get $options out]
    file mkdir $folder

    # Passband and the lobes between the nulls, every tone clear of DC and the Nyquist rate
    set lobes {}
    for {set k 1} {$k < 40} {incr k} {
        lappend lobes [expr {5e6 * $k + 2.5e6}]
    }
    set frequencies [concat $PASSBAND $lobes]
    set nulls {}
    for {set k 1} {$k <= 20} {incr k} {
        lappend nulls [expr {10e6 * $k}]
    }
    set gains [jobs::map $jobs {{item} {
        lassign $item place frequency
        tone_gain_db [model::build $::parameters $place] $frequency
    }} [numbered $folder tone $frequencies]]
    set amplitude [expr {10 ** ([lindex $gains [lsearch -exact -real $PASSBAND 1e6]] / 20) * $AMP}]
    set depths [jobs::map $jobs {{item} {
        lassign $item place frequency
        null_depth_db [model::build $::parameters $place] $frequency $::amplitude
    }} [numbered $folder null $nulls]]

    # Null depth against the output resistance, with and without the CMFB refresh
    set sweeps {}
    foreach refresh [list [dict get $parameters C_REFRESH] 0.0] {
        set label [expr {$refresh > 0 ? "True" : "False"}]
        set changed [lmap resistance $RESISTANCES {
            dict merge $parameters [list R_OUT $resistance C_REFRESH $refresh]
        }]
        lappend sweeps [jobs::map $jobs {{item} {
            lassign $item place changed
            null_depth_db [model::build $changed $place] 40e6 $::amplitude
        }} [numbered $folder rout$label $changed]]
    }

    # Decimation and first nulls at each corner
    set found_nulls [jobs::map $jobs {{item} {
        lassign $item name changed
        corner_nulls $name $changed [dict get $::options out]
    }} [lmap name [dict keys $corners] {list $name [dict get $corners $name]}]]

    set dc_model [model::build [dict merge $parameters {F_HIGHPASS 0.0}] [file join $folder dc]]
    set dc_gain [expr {[lindex [model::samples $dc_model dc 0.01 start 0.0 stop 1.2e-6] 1 end] / 0.01}]
    write_csv [file join $folder frequency_response.csv] {frequency_hz gain_db sinc_db} \
        [lmap frequency $frequencies gain $gains {
            list $frequency [format %.4f $gain] [format %.4f [sinc_db $frequency $dc_gain]]
        }]
    write_csv [file join $folder nulls.csv] {frequency_hz depth_db} \
        [lmap frequency $nulls depth $depths {list $frequency [format %.3f $depth]}]
    set capacitance [dict get $parameters C_BANK]
    write_csv [file join $folder null_depth_rout.csv] {rout_ohm depth_db depth_no_refresh_db formula_db} \
        [lmap resistance $RESISTANCES with [lindex $sweeps 0] without [lindex $sweeps 1] {
            list $resistance [format %.3f $with] [format %.3f $without] \
                [format %.3f [expr {20 * log10(2 * acos(-1) * 40e6 * $resistance * $capacitance)}]]
        }]
    set rows {}
    foreach corner [dict keys $corners] found $found_nulls {
        dict for {figure value} $found {
            lappend rows [list $corner $figure [format %.3f $value]]
        }
    }
    write_csv [file join $folder decimation_null.csv] {corner figure value} $rows

    measure::progress "passband [join [lmap frequency $PASSBAND gain [lrange $gains 0 [llength $PASSBAND]-1] {
        format "%g MHz %.3f dB" [expr {$frequency / 1e6}] $gain
    }] {, }]"
    measure::progress "nulls [join [lmap frequency $nulls depth $depths {
        format "%g MHz %.1f dB" [expr {$frequency / 1e6}] $depth
    }] {, }]"
    measure::emit dc_gain_db [expr {20 * log10($dc_gain)}]
    measure::emit gain_1m_db [lindex $gains [lsearch -exact -real $PASSBAND 1e6]]
    foreach frequency $nulls depth $depths {
        if {fmod($frequency, 40e6) == 0} {
            measure::emit [format "null_%.0fm_db" [expr {$frequency / 1e6}]] $depth
        }
    }
    measure::emit null_40m_no_refresh_at_rout_db [interpolate [expr {log([dict get $parameters R_OUT])}] \
        [lmap resistance $RESISTANCES {expr {log($resistance)}}] [lindex $sweeps 1]]
    foreach corner [dict keys $corners] found $found_nulls {
        measure::emit decimation_null_${corner}_db [dict get $found decimation_null_any_phase_db]
    }
}
