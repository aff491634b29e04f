# Tests of the model parameters taken from the block benches

source [file join [file dirname [info script]] helpers.tcl]

set CASES [file join $ROOT tests cases]
set PARTS_LOG "model_parts: differential transconductance 0.635 mS
gm_1m_ms = 0.635458
c_node_ff = 168.6
c_refresh_ff = 18.67
c_bank_ff = 2012.1
c_bank_spread_ff = 0.4
c_bus_ff = 156.0
c_adc_ff = 1031.9
r_switch_ohm = 458.6
"
set TIMING_LOG "overlap_ab_ps = 191.8\noverlap_ba_ps = 230.0\noverlap_inner_ps = 195.0\nphase_errors = 0\n"

proc failure {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

proc fails_with {script words} {
    lassign [uplevel 1 [list failure $script]] code errorcode message
    expr {$code == 1 && $errorcode eq "MEASURE" && [string first $words $message] >= 0 ? "" : "$code $errorcode $message"}
}

proc close_to {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc logspace {low high count} {
    lmap index [lsort -integer [lsearch -all [lrepeat $count x] x]] {
        expr {10.0 ** ($low + ($high - $low) * $index / double($count - 1))}
    }
}

proc first_order {frequencies corner {level 0.6e-3}} {
    lmap frequency $frequencies {
        set ratio [expr {$frequency / $corner}]
        expr {$level * $ratio / sqrt(1 + $ratio ** 2)}
    }
}

# Capture what a script prints on stderr while it runs
proc reported {script} {
    set folder [helpers::folder]
    set saved [dup_stderr [file join $folder err.txt]]
    set code [catch {uplevel 1 $script} result options]
    restore_stderr $saved
    if {$code} {
        return -options $options $result
    }
    return [list $result [helpers::read_text [file join $folder err.txt]]]
}

proc dup_stderr {path} {
    rename ::measure::progress ::measure::progress_saved
    set ::captured [open $path w]
    proc ::measure::progress {message} {
        puts $::captured "x: $message"
    }
}

proc restore_stderr {saved} {
    close $::captured
    rename ::measure::progress {}
    rename ::measure::progress_saved ::measure::progress
}

test parameters-1 "figures are read by name" {
    set found [parameters::figures $PARTS_LOG $parameters::parts model_parts]
    list [dict get $found gm_1m_ms] [dict get $found r_switch_ohm] [dict exists $found c_bank_spread_ff]
} {0.635458 458.6 0}

test parameters-2 "missing, duplicate or garbled figures fail" {
    list \
        [fails_with {parameters::figures [string map {"r_switch_ohm = 458.6\n" ""} $PARTS_LOG] $parameters::parts model_parts} \
            "does not print r_switch_ohm"] \
        [fails_with {parameters::figures "${TIMING_LOG}overlap_ab_ps = 200\n" $parameters::timing drivers_timing} twice] \
        [fails_with {parameters::figures "rout_100k_mohm = 13x6\n" $parameters::rout rout} "not a number"] \
        [fails_with {parameters::figures "rout_100k_mohm = nan\n" $parameters::rout rout} "not finite"] \
        [fails_with {parameters::figures "" $parameters::rout rout} "does not print"]
} {{} {} {} {} {}}

set number 2
foreach corner {12e3 24e3 48e3} {
    test parameters-[incr number] "high-pass corner of a first-order sweep: $corner Hz" {
        set frequencies [logspace 3 7 41]
        close_to [parameters::highpass_corner $frequencies [first_order $frequencies $corner]] $corner 0.02
    } 1
}

test parameters-6 "the high-pass corner needs a whole sweep" {
    set frequencies [logspace 3 7 41]
    set bumpy [first_order $frequencies 20e3]
    lset bumpy 20 [expr {[lindex $bumpy 19] * 0.9}]
    list \
        [fails_with {parameters::highpass_corner $frequencies [first_order $frequencies 100.0]} "never falls"] \
        [fails_with {parameters::highpass_corner [lrange $frequencies 0 24] [first_order [lrange $frequencies 0 24] 20e3]} \
            "does not reach"] \
        [fails_with {parameters::highpass_corner [lreverse $frequencies] [lreverse [first_order $frequencies 20e3]]} \
            "rising sweep"] \
        [fails_with {parameters::highpass_corner {} {}} empty] \
        [fails_with {parameters::highpass_corner $frequencies $bumpy} steadily]
} {{} {} {} {} {}}

test parameters-7 "parameters in SI units with each boundary in place" {
    set parts [parameters::figures $PARTS_LOG $parameters::parts model_parts]
    set timing [parameters::figures $TIMING_LOG $parameters::timing drivers_timing]
    set found [parameters::model_parameters $parts {rout_100k_mohm 1346.0} $timing 20e3 0.02 0.5 {1.75e-15 1.64e-15}]
    set swapped [parameters::figures "overlap_ab_ps = 230.0\noverlap_ba_ps = 191.8\noverlap_inner_ps = 195.0\n" \
        $parameters::timing t]
    set other [parameters::model_parameters $parts {rout_100k_mohm 1346.0} $swapped 20e3 0.02 0.5 {0.0 0.0}]
    list [close_to [dict get $found GM] [expr {0.635458e-3 * sqrt(1 + 0.02 ** 2)}]] \
        [close_to [dict get $found C_BANK] 2.0121e-12] [close_to [dict get $found C_ADC] 1.0319e-12] \
        [close_to [dict get $found R_OUT] 1.346e9] [close_to [dict get $found R_SWITCH] 458.6] \
        [close_to [dict get $found OVERLAP_AB] 191.8e-12] [close_to [dict get $found OVERLAP_BA] 230.0e-12] \
        [close_to [dict get $found OVERLAP] 195.0e-12] [close_to [dict get $found CLEAR_RESIDUE] 2e-4] \
        [close_to [dict get $found RESET_RESIDUE] 5e-3] [dict get $found C_COUPLE_BANK] [dict get $found C_COUPLE_BUS] \
        [close_to [dict get $other OVERLAP_AB] 230.0e-12] [close_to [dict get $other OVERLAP_BA] 191.8e-12]
} {1 1 1 1 1 1 1 1 1 1 1.75e-15 1.64e-15 1 1}

test parameters-8 "a negative resistance fails" {
    set parts [parameters::figures $PARTS_LOG $parameters::parts model_parts]
    set timing [parameters::figures $TIMING_LOG $parameters::timing drivers_timing]
    fails_with {parameters::model_parameters $parts {rout_100k_mohm -28.0} $timing 20e3 0.0 0.0 {0.0 0.0}} \
        "resistances must be positive"
} ""

# An extracted core whose bank tops couple 1.75 fF and share buses 1.64 fF to their own gm output,
# or the couplings in fF that tops and buses give, keyed by net and output
proc core {{tops {}} {buses {}} {extra {}}} {
    set lines [list "* core as extracted" ".subckt core vdd vss out_p out_m outp outm"]
    foreach side {p m} {
        for {set bank 0} {$bank < 8} {incr bank} {
            set top xbank_top${bank}_$side
            set key [list $top out_$side]
            lappend lines "X$top $top vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47"
            lappend lines "C$top $top out_$side [expr {[dict exists $tops $key] ? [dict get $tops $key] : 1.75}]f"
        }
        set key [list out$side out_$side]
        lappend lines "Cbus_$side out$side out_$side [expr {[dict exists $buses $key] ? [dict get $buses $key] : 1.64}]f"
    }
    dict for {key farads} [dict merge $tops $buses] {
        lassign $key net output
        if {[string index $net end] ne [string index $output end]} {
            lappend lines "C${net}_$output $net $output ${farads}f"
        }
    }
    return "[join [concat $lines $extra [list {.ends core}]] \n]\n"
}

proc write {text {name cells.spice}} {
    helpers::write_text [file join [helpers::folder] $name] $text
}

proc says {text args} {
    foreach words $args {
        if {[string first $words $text] < 0} {
            return "missing: $words"
        }
    }
    return ""
}

test parameters-9 "couplings: known answer" {
    # Banks: 14.00 fF on the p side, 14.15 fF less 0.10 fF to out_p on the m side; buses 1.60 fF,
    # and 1.70 fF less 0.04 fF. A pair split over two capacitors adds up, and the bias's capacitor
    # between out_p and outp lies outside the core.
    lassign [reported {parameters::couplings [file join $CASES couplings_extracted.spice]}] found text
    lassign $found bank bus
    list [close_to $bank [expr {28.05e-15 / 16}]] [close_to $bus 1.63e-15] [says $text \
        "xbank_top5_p: 1.800 fF to out_p, 0.000 fF to out_m" \
        "xbank_top6_m: 1.750 fF to out_m, 0.100 fF to out_p" \
        "bank top plates: 1.753 fF on average, 0.250 fF apart (xbank_top3_m 1.900 fF, xbank_top6_m 1.650 fF)" \
        "share bus: 1.630 fF on average, outp 1.600 fF, outm 1.660 fF"]
} {1 1 {}}

set number 9
foreach {tops high low} {
    {{xbank_top0_p out_p} 2.0 {xbank_top7_m out_m} 1.5} "xbank_top0_p 2.000 fF" "xbank_top7_m 1.500 fF"
    {{xbank_top0_p out_p} 1.5 {xbank_top7_m out_m} 2.0} "xbank_top7_m 2.000 fF" "xbank_top0_p 1.500 fF"
} {
    test parameters-[incr number] "the bank spread names both ends: $high" {
        lassign [reported {parameters::couplings [write [core $tops]]}] found text
        lassign $found bank bus
        list [close_to $bank [expr {(14 * 1.75 + 3.5) * 1e-15 / 16}]] [close_to $bus 1.64e-15] \
            [says $text "0.500 fF apart ($high, $low)"]
    } {1 1 {}}
}

test parameters-12 "coupling to the other side counts against" {
    lassign [reported {parameters::couplings [write [core {} {{outm out_p} 0.64 {outp out_m} 0.64}]]}] found text
    lassign $found bank bus
    list [close_to $bank 1.75e-15] [close_to $bus 1.0e-15] \
        [says $text "bank top plates: 1.750 fF each" "outp: 1.640 fF to out_p, 0.640 fF to out_m"]
} {1 1 {}}

test parameters-13 "a bank without a capacitor to its output couples by nothing" {
    set kept [lmap line [split [core] \n] {expr {[string match "Cxbank_top2_m *" $line] ? [continue] : $line}}]
    lassign [reported {parameters::couplings [write [join $kept \n]]}] found text
    list [close_to [lindex $found 0] [expr {15 * 1.75e-15 / 16}]] [says $text "xbank_top2_m: 0.000 fF to out_m"]
} {1 {}}

test parameters-14 "the schematic core has no coupling" {
    lindex [reported {parameters::couplings [write "* bank array\n.subckt bank_array vdd vss out_p out_m outp outm\n.ends bank_array\n"]}] 0
} {0.0 0.0}

proc without_outm {text} {
    set kept {}
    foreach line [split [string trimright $text \n] \n] {
        if {"outm" ni [lrange $line 1 2]} {
            lappend kept $line
        }
    }
    return "[join $kept \n]\n"
}

set number 14
foreach {change words} {
    {string map {"out_p 1.64f" "out_p 1.6x4f"}} "cannot read the value '1.6x4f'"
    {string map {"Xxbank_top4_m xbank_top4_m" "* dropped"}} "no bank capacitor on xbank_top4_m"
    {without_outm} "no parasitic capacitance on outm"
    {string map {".subckt core " ".subckt core_flat "}} "no subcircuit core"
    {apply {{text} {return "* nothing of the core\n.subckt gm vdd vss\n.ends gm\n"}}} "neither the bank array nor"
} {
    test parameters-[incr number] "a garbled or partial netlist fails: $words" {
        fails_with {reported {parameters::couplings [write [{*}$change [core]]]}} $words
    } ""
}

test parameters-20 "a missing netlist fails" {
    fails_with {parameters::couplings [file join [helpers::folder] absent.spice]} "cannot read"
} ""

helpers::finish
