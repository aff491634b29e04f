# Known-answer run of the null depth
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools measure]
package require measure

set LEAK "sky130_fd_pr__res_high_po w=0.35 l=1000"
set COARSE_STEP {reltol 1e-3 tstep 100p tmax 12.5n}

# The chain deck with a 1 Mohm res_high_po from each gm output to vcm inside the top
proc with_leak {deck} {
    global LEAK
    set ends [regexp -all -indices -inline -line {^\.ends aitsinc\y} $deck]
    if {[llength $ends] != 1} {
        measure::fail "the deck does not hold the top subcircuit aitsinc once"
    }
    set at [lindex $ends 0 0]
    set lines [list "xknown_leak_p out_p vcm vss $LEAK" "xknown_leak_m out_m vcm vss $LEAK"]
    return "[string range $deck 0 [expr {$at - 1}]][join $lines \n]\n[string range $deck $at end]"
}

proc runs {prefix settings} {
    set runs [dict create ${prefix}quiet [list 0 1e6 240n $bench::NULL_STOP $settings]]
    dict for {phase start} $bench::TONE_START {
        dict set runs ${prefix}null_$phase [list $bench::AMP 40e6 $start $bench::NULL_STOP $settings]
    }
    return $runs
}

# Leak resistance and node capacitance at this corner, from their own deck
proc parts {folder header netlist} {
    set place [file join $folder parts]
    file mkdir $place
    bench::write_deck $place parts [bench::deck_text $header $netlist benches/known_answer_parts.sp]

    # Run the deck with its standard error going to the log, which then takes the output ahead of it
    set here [pwd]
    cd $place
    try {
        set pipe [open |[list ngspice -b parts.sp 2> parts.log] r]
    } finally {
        cd $here
    }
    set output [read $pipe]
    set code 0
    try {
        close $pipe
    } trap CHILDSTATUS {- options} {
        set code [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {} {
        set code 1
    }
    set log [file join $place parts.log]
    set text $output[measure::read_text $log]
    bench::write_text $log $text
    if {$code != 0 || [llength [bench::log_faults $text]]} {
        measure::fail "the parts deck failed; see parts/parts.log"
    }

    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    set missing [lmap name {leak_ohm node_cap_f} {
        if {[dict exists $figures $name]} continue
        set name
    }]
    if {[llength $missing]} {
        measure::fail "the parts deck printed no [join $missing {, }]"
    }
    set leak_ohm [dict get $figures leak_ohm]
    set node_cap [dict get $figures node_cap_f]
    bench::say [format "leak %.4g Mohm, node %.4g pF" [expr {[measure::finite_number $leak_ohm leak_ohm] / 1e6}] \
        [expr {[measure::finite_number $node_cap node_cap_f] * 1e12}]]
    return [list $leak_ohm $node_cap]
}

measure::run {
    set folder [bench::environment SIGNOFF_DIR]
    set header [bench::environment SIGNOFF_HEADER]
    set netlist [bench::environment SIGNOFF_NETLIST]
    set deck [bench::deck_text $header $netlist]
    set nodes [bench::bank_nodes $netlist]
    lassign [parts $folder $header $netlist] leak_ohm node_cap

    # Run the null records with and without the leak, and the 1 MHz tone for the reference
    set normal [dict merge [runs "" $bench::COARSE] \
        [dict create tone_1m [list $bench::AMP 1e6 240n $bench::NULL_STOP $bench::COARSE]]]
    bench::simulate $folder $deck $normal $nodes
    bench::simulate $folder [with_leak $deck] [runs leak_ $bench::COARSE] $nodes

    # Repeat both with a deliberately coarse step, which must move the figure
    bench::simulate $folder $deck [runs coarse_ $COARSE_STEP] $nodes
    bench::simulate $folder [with_leak $deck] [runs coarse_leak_ $COARSE_STEP] $nodes

    exit [bench::post known_answer_post.tcl --amp [bench::decimal $bench::AMP] --freq 1e6 \
        --start [bench::decimal $bench::START] --delay [bench::decimal $bench::DELAY] \
        --leak-ohm $leak_ohm --node-cap $node_cap]
}
