# Tests of the real-number model

source [file join [file dirname [info script]] helpers.tcl]

set AMP 0.02
set START 0.54e-6
set CLOCK 6.25e-9
set SECOND_FRAME 403.125e-9

proc build {name args} {
    model::build [model::parameters {*}$args] [file join [helpers::folder] $name]
}

proc dc_gain_db {model} {
    lassign [model::samples $model dc 0.01 start 0.0 stop 1.2e-6] times values
    expr {20 * log10([lindex $values end] / 0.01)}
}

proc failure {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

test model-1 "unit gain at DC" {
    # 0.7 mS x 25 ns / 2 pF x 8 pF / 9 pF is 7.78, or 17.82 dB
    set gain [dc_gain_db [build unit GM 0.7e-3 C_BANK 2e-12 C_ADC 1e-12]]
    expr {abs($gain - 17.82) <= 0.005}
} 1

test model-2 "the refresh share is a gain term" {
    # The integrated charge spreads over the bank and the set, and the fresh set joins before the
    # bank leaves: C / (C + Cr) twice
    set plain [dc_gain_db [build plain OVERLAP 1e-12 OVERLAP_AB 1e-12 OVERLAP_BA 1e-12]]
    set shared [dc_gain_db [build shared C_REFRESH 20e-15 OVERLAP 1e-12 OVERLAP_AB 1e-12 OVERLAP_BA 1e-12]]
    expr {abs(($shared - $plain) - 40 * log10(2e-12 / 2.02e-12)) <= 0.002}
} 1

set number 2
foreach {parameters words} {
    {GM 0.0} positive
    {C_BUS -1e-15} "below zero"
    {OVERLAP_BA -1e-12} "before its clock edge"
    {R_OUT nan} finite
} {
    test model-[incr number] "bad parameters fail: $parameters" {
        lassign [failure {build bad {*}$parameters}] code errorcode message
        list $code $errorcode [string match "*$words*" $message]
    } {1 MEASURE 1}
}

test model-7 "an unknown parameter fails" {
    lrange [failure {model::parameters C_BANKS 1e-12}] 0 1
} {1 MEASURE}

test model-8 "too short a run fails" {
    set model [build short]
    lassign [model::samples $model amp $AMP freq 1e6 stop 0.7e-6] times values
    lassign [failure {model::after $times $values $START}] code errorcode message
    list $code [string match "*too few*" $message]
} {1 1}

# Group A shares from clock 17 and the ADC samples it from clock 18 to 23. A DC input from clock 21
# of the second frame, with nothing integrated before, ramps the gm output by GM v 2 Tclk / C up to
# the end of the sample, and the coupled charge alone moves the group:
# (4 Cc_bank + Cc_bus) dv / (4 C + C_BUS + C_ADC + 4 Cc_bank + Cc_bus)
set number 8
foreach level {0.01 -0.02} {
    foreach {bank bus} {0.0 2e-15 2e-15 0.0 1e-15 3e-15} {
        test model-[incr number] "coupled charge moves the sampled group: $level V, $bank and $bus F" {
            set model [build coupled C_BUS 0.5e-12 C_COUPLE_BANK $bank C_COUPLE_BUS $bus]
            lassign [model::samples $model dc $level start [expr {$SECOND_FRAME + 21 * $CLOCK}] stop 0.6e-6] times values
            set swing [expr {0.7e-3 * $level * 2 * $CLOCK / 2e-12}]
            set coupled [expr {4 * $bank + $bus}]
            set expected [expr {$coupled * $swing / (8e-12 + 0.5e-12 + 1e-12 + $coupled)}]
            set zeros [lsearch -all -not -exact [lrange $values 0 end-1] 0.0]
            list [expr {abs([lindex $times end] - ($SECOND_FRAME + 23 * $CLOCK)) <= 1e-12}] $zeros \
                [expr {abs([lindex $values end] - $expected) <= 1e-6 * abs($expected)}]
        } {1 {} 1}
    }
}

# The same records from Icarus and Verilator for the same plusargs: the same sample times, and
# values that agree to 1e-12 V, where the last of the thirteen printed digits may differ by one
test model-15 "Icarus and Verilator give the same records" {
    set parameters [model::parameters R_OUT 1.3e9 C_NODE 170e-15 C_REFRESH 19e-15 C_BUS 156e-15 \
        R_SWITCH 459.0 RESET_RESIDUE 4.2e-5 OVERLAP 208e-12 OVERLAP_AB 185e-12 OVERLAP_BA 185e-12 \
        C_COUPLE_BANK 0.7e-15]
    set folder [helpers::folder]
    set icarus [model::build $parameters [file join $folder icarus] icarus]
    set verilator [model::build $parameters [file join $folder verilator] verilator]
    set found {}
    foreach run {
        {amp 0.02 freq 1e6 stop 2.47e-6}
        {amp 0.02 freq 40e6 start 246.25e-9 stop 1.47e-6}
        {amp 0.02 freq 10e6 start 265e-9 phase 30 stop 1.47e-6}
        {dc -0.01 start 0.0 stop 1.2e-6}
    } {
        lassign [model::samples $icarus {*}$run] icarus_times icarus_values
        lassign [model::samples $verilator {*}$run] verilator_times verilator_values
        set count [llength $icarus_times]
        set largest 0.0
        foreach one $icarus_values other $verilator_values {
            set largest [expr {max($largest, abs($one - $other))}]
        }
        lappend found [expr {$count > 8 && $count == [llength $verilator_times] && $icarus_times eq $verilator_times
            && $largest <= 1e-12}]
    }
    set found
} {1 1 1 1}

proc tone {model frequency {stop 2.47e-6}} {
    lassign [model::samples $model amp $::AMP freq $frequency stop $stop] times values
    model::after $times $values $::START
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc residue {model args} {
    lassign [model::samples $model {*}$args stop 1.47e-6] times values
    mean [lindex [model::after $times $values $::START] 1]
}

# Worst-phase depth of the 40 MHz null against the 1 MHz amplitude
proc null_depth_db {model} {
    set amplitude [sinefit::amplitude [sinefit::fit_sine {*}[tone $model 1e6] 1e6]]
    set residues [lmap start {240e-9 246.25e-9} {residue $model amp $::AMP freq 40e6 start $start}]
    expr {20 * log10($amplitude / hypot([lindex $residues 0], [lindex $residues 1]))}
}

# Worst-phase depth of the 10 MHz null against the 1 MHz amplitude, from two phases 90 degrees apart
proc decimation_null_db {model} {
    set amplitude [sinefit::amplitude [sinefit::fit_sine {*}[tone $model 1e6] 1e6]]
    set quiet [residue $model amp 0.0]
    set residues [lmap start {240e-9 265e-9} {expr {[residue $model amp $::AMP freq 10e6 start $start] - $quiet}}]
    expr {20 * log10($amplitude / hypot([lindex $residues 0], [lindex $residues 1]))}
}

# Parameters of the model bench at tt on the extracted core of commit 497cdbe (doc/model.rst)
set TYPICAL [list GM [expr {0.628e-3 * sqrt(1 + 0.0236 ** 2)}] F_HIGHPASS 23.6e3 R_OUT 1346e6 C_BANK 2012e-15 \
    C_NODE 168.6e-15 C_REFRESH 18.7e-15 C_BUS 156.0e-15 C_ADC 1032e-15 R_SWITCH 459.0 RESET_RESIDUE 4.2e-5 \
    CLEAR_RESIDUE 1e-7 OVERLAP 208.4e-12 OVERLAP_AB 185.1e-12 OVERLAP_BA 185.1e-12]

test model-16 "four-window sinc" {
    # Four 25 ns windows summed: 2.5 MHz falls by sinc(0.25), 0.912 dB
    set fit [sinefit::fit_sine {*}[tone [build sinc] 2.5e6] 2.5e6]
    set gain [expr {20 * log10([sinefit::amplitude $fit] / $AMP)}]
    set pi [expr {acos(-1)}]
    expr {abs($gain - 20 * log10(7.7778 * sin($pi / 4) / ($pi / 4))) <= 0.01}
} 1

test model-17 "the null depth follows the leak" {
    # Residue 1 / (2 pi 40 MHz R C): 66.1 dB at 4 Mohm, 6 dB more at twice the resistance
    set shallow [null_depth_db [build shallow R_OUT 4e6]]
    set deep [null_depth_db [build deep R_OUT 8e6]]
    list [expr {abs($shallow - 20 * log10(2 * acos(-1) * 40e6 * 4e6 * 2e-12)) <= 0.5}] \
        [expr {abs(($deep - $shallow) - 6.02) <= 0.3}]
} {1 1}

test model-18 "group boundary overlaps set the spur" {
    set spurs [dict create]
    foreach {name ab ba} {equal 200e-12 200e-12 ab 230e-12 200e-12 ba 200e-12 230e-12} {
        set model [build $name R_SWITCH 400.0 C_NODE 250e-15 OVERLAP 200e-12 OVERLAP_AB $ab OVERLAP_BA $ba]
        dict set spurs $name [samples::interleave_spur_dbc {*}[tone $model 1e6] 1e6]
    }
    list [expr {[dict get $spurs equal] < -100}] [expr {[dict get $spurs ab] > -60}] \
        [expr {abs([dict get $spurs ba] - [dict get $spurs ab]) <= 1.0}]
} {1 1 1}

test model-19 "the present couplings fill the decimation null" {
    # The extracted core of commit 497cdbe coupled 1.751 fF from each bank top and 1.637 fF from the
    # share bus, and read 59.2 dB at tt at the worst phase
    set clean [decimation_null_db [build clean {*}$TYPICAL]]
    set coupled [decimation_null_db [build coupled {*}$TYPICAL C_COUPLE_BANK 1.751e-15 C_COUPLE_BUS 1.637e-15]]
    puts [format "10 MHz null at the worst phase: %.1f dB without the couplings, %.1f dB with them" $clean $coupled]
    list [expr {$clean > 90}] [expr {abs($coupled - 59.2) <= 3}]
} {1 1}

helpers::finish
