# Model parameters from the block benches' figures and the core's netlist

namespace eval parameters {
    variable parts {gm_1m_ms c_node_ff c_refresh_ff c_bank_ff c_bus_ff c_adc_ff r_switch_ohm}
    variable rout {rout_100k_mohm}
    variable timing {overlap_ab_ps overlap_ba_ps overlap_inner_ps}
    variable gm_output {p out_p m out_m}
    variable share_bus {p outp m outm}
    variable top_plates {}
    foreach side {p m} {
        for {set bank 0} {$bank < 8} {incr bank} {
            lappend top_plates xbank_top${bank}_$side
        }
    }
}

# The named "name = number" figures of a log; every one must be there, once, and finite
proc parameters::figures {text names source} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            measure::fail "$source prints $name twice"
        }
        dict set found $name [measure::finite_number $value "$source: $name"]
    }
    set missing [lmap name $names {expr {[dict exists $found $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        measure::fail "$source does not print [join $missing {, }]"
    }
    return $found
}

# Frequency below the reference at which the magnitude is 3 dB under its value there (Hz)
proc parameters::highpass_corner {frequencies magnitudes {reference 1e6}} {
    set count [llength $frequencies]
    if {$count != [llength $magnitudes] || $count < 2} {
        measure::fail "the transconductance sweep is empty or uneven"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $frequencies $index] <= [lindex $frequencies $index-1]} {
            measure::fail "the transconductance sweep is not a rising sweep of positive magnitudes"
        }
    }
    foreach magnitude $magnitudes {
        if {$magnitude <= 0} {
            measure::fail "the transconductance sweep is not a rising sweep of positive magnitudes"
        }
    }
    if {!([lindex $frequencies 0] <= $reference && $reference <= [lindex $frequencies end])} {
        measure::fail [format "the sweep does not reach %g Hz" $reference]
    }
    set rising {}
    foreach frequency $frequencies magnitude $magnitudes {
        if {$frequency <= $reference} {
            lappend rising $magnitude
        }
    }
    for {set index 1} {$index < [llength $rising]} {incr index} {
        set step [expr {[lindex $rising $index] - [lindex $rising $index-1]}]
        if {$step < -1e-6 * [lindex $rising $index]} {
            measure::fail "the transconductance does not rise steadily up to the reference"
        }
    }

    # The level 3 dB under the magnitude at the reference, interpolated on logarithmic axes
    set logs [lmap frequency $frequencies {expr {log($frequency)}}]
    set levels [lmap magnitude $magnitudes {expr {log($magnitude)}}]
    set level [expr {exp([lindex [waveform::value_at $logs $levels [list [expr {log($reference)}]]] 0]) / sqrt(2)}]
    set low -1
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $frequencies $index] < $reference && [lindex $magnitudes $index] < $level} {
            set low $index
        }
    }
    if {$low < 0} {
        measure::fail "the transconductance never falls 3 dB below its 1 MHz value"
    }
    set high [expr {$low + 1}]
    set f0 [lindex $frequencies $low]
    set f1 [lindex $frequencies $high]
    set m0 [lindex $magnitudes $low]
    set m1 [lindex $magnitudes $high]
    set fraction [expr {(log($level) - log($m0)) / (log($m1) - log($m0))}]
    return [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
}

# C_COUPLE_BANK and C_COUPLE_BUS of the core in a netlist (F): the mean coupling of the bank top
# plates, or of the two share buses, to the gm output of their own side less that to the other
# side's, since the outputs swing in antiphase. The schematic core has none.
proc parameters::couplings {path} {
    variable top_plates
    variable gm_output
    variable share_bus
    set text [measure::read_text $path]
    if {![regexp {\mxbank_top0_p\M} $text]} {
        if {[regexp -nocase -line {^\s*\.subckt\s+bank_array\M} $text]} {
            measure::progress "[file tail $path]: schematic core, no coupling to the gm outputs"
            return {0.0 0.0}
        }
        measure::fail "$path holds neither the bank array nor its extracted top plates"
    }

    # Every bank and output must be there; a pair without a capacitor couples by nothing
    lassign [netlist::read_netlist $path core] pairs capacitors
    set banks [lmap capacitor $capacitors {lindex $capacitor 0}]
    set missing [lmap top $top_plates {expr {$top in $banks ? [continue] : $top}}]
    if {[llength $missing]} {
        measure::fail "[file tail $path] has no bank capacitor on [join $missing {, }]"
    }
    set nets [concat {*}[dict keys $pairs]]
    set absent [lmap net [concat [dict values $gm_output] [dict values $share_bus]] {
        expr {$net in $nets ? [continue] : $net}
    }]
    if {[llength $absent]} {
        measure::fail "[file tail $path] holds no parasitic capacitance on [join $absent {, }]"
    }

    set tops [dict create]
    foreach top $top_plates {
        dict set tops $top [coupling $pairs $top [string index $top end]]
    }
    set buses [dict create]
    dict for {side bus} $share_bus {
        dict set buses $bus [coupling $pairs $bus $side]
    }

    # Report the spread and take the mean
    set high ""
    set low ""
    dict for {top farads} $tops {
        if {$high eq "" || $farads > [dict get $tops $high]} {
            set high $top
        }
        if {$low eq "" || $farads < [dict get $tops $low]} {
            set low $top
        }
    }
    set bank [expr {[tcl::mathop::+ {*}[dict values $tops]] / double([dict size $tops])}]
    set bus [expr {[tcl::mathop::+ {*}[dict values $buses]] / double([dict size $buses])}]
    if {[dict get $tops $high] == [dict get $tops $low]} {
        measure::progress [format "bank top plates: %.3f fF each" [expr {$bank * 1e15}]]
    } else {
        measure::progress [format "bank top plates: %.3f fF on average, %.3f fF apart (%s %.3f fF, %s %.3f fF)" \
            [expr {$bank * 1e15}] [expr {([dict get $tops $high] - [dict get $tops $low]) * 1e15}] \
            $high [expr {[dict get $tops $high] * 1e15}] $low [expr {[dict get $tops $low] * 1e15}]]
    }
    measure::progress [format "share bus: %.3f fF on average, outp %.3f fF, outm %.3f fF" [expr {$bus * 1e15}] \
        [expr {[dict get $buses outp] * 1e15}] [expr {[dict get $buses outm] * 1e15}]]
    return [list $bank $bus]
}

# A net's coupling to its own side's gm output less that to the other side's
proc parameters::coupling {pairs net side} {
    variable gm_output
    set own_output [dict get $gm_output $side]
    set other_output [dict get $gm_output [expr {$side eq "p" ? "m" : "p"}]]
    set own 0.0
    set other 0.0
    if {[dict exists $pairs [netlist::pair $net $own_output]]} {
        set own [dict get $pairs [netlist::pair $net $own_output]]
    }
    if {[dict exists $pairs [netlist::pair $net $other_output]]} {
        set other [dict get $pairs [netlist::pair $net $other_output]]
    }
    measure::progress [format "%s: %.3f fF to %s, %.3f fF to %s" $net [expr {$own * 1e15}] $own_output \
        [expr {$other * 1e15}] $other_output]
    return [expr {$own - $other}]
}

# The model's parameters from the parts, rout and drivers_timing figures and the netlist's couplings
proc parameters::model_parameters {parts rout timing corner clear_pct reset_pct coupling} {
    if {!([dict get $parts gm_1m_ms] > 0 && [dict get $parts c_bank_ff] > 0 && [dict get $parts c_adc_ff] > 0)} {
        measure::fail "transconductance, bank and ADC capacitance must be positive"
    }
    if {!([dict get $rout rout_100k_mohm] > 0 && [dict get $parts r_switch_ohm] > 0)} {
        measure::fail "the output and switch resistances must be positive"
    }

    # The transconductance at 1 MHz already carries the high-pass there; take it back out
    set highpass [expr {sqrt(1 + ($corner / 1e6) ** 2)}]
    return [model::parameters \
        GM [expr {[dict get $parts gm_1m_ms] * 1e-3 * $highpass}] \
        F_HIGHPASS [expr {double($corner)}] \
        R_OUT [expr {[dict get $rout rout_100k_mohm] * 1e6}] \
        C_BANK [expr {[dict get $parts c_bank_ff] * 1e-15}] \
        C_NODE [expr {max([dict get $parts c_node_ff], 0.0) * 1e-15}] \
        C_REFRESH [expr {max([dict get $parts c_refresh_ff], 0.0) * 1e-15}] \
        C_BUS [expr {max([dict get $parts c_bus_ff], 0.0) * 1e-15}] \
        C_ADC [expr {[dict get $parts c_adc_ff] * 1e-15}] \
        C_COUPLE_BANK [lindex $coupling 0] \
        C_COUPLE_BUS [lindex $coupling 1] \
        R_SWITCH [dict get $parts r_switch_ohm] \
        RESET_RESIDUE [expr {abs($reset_pct) / 100.0}] \
        CLEAR_RESIDUE [expr {abs($clear_pct) / 100.0}] \
        OVERLAP [expr {[dict get $timing overlap_inner_ps] * 1e-12}] \
        OVERLAP_AB [expr {[dict get $timing overlap_ab_ps] * 1e-12}] \
        OVERLAP_BA [expr {[dict get $timing overlap_ba_ps] * 1e-12}]]
}
