# Startup bench runner
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools measure]
package require measure

set DECK benches/startup.sp
set RECORD startup.dat

measure::run {
    set folder [bench::environment SIGNOFF_DIR]
    set header [bench::environment SIGNOFF_HEADER]
    set netlist [bench::environment SIGNOFF_NETLIST]

    # Write the deck with the gate nets as this netlist names them
    set nodes [bench::gate_nets $netlist]
    measure::progress "gm gates [join [dict values $nodes] {, }]"
    set deck [bench::deck_text $header $netlist $DECK]
    set text ""
    set from 0
    foreach {whole name} [regexp -all -indices -inline {\$(gate_[pm])\y} $deck] {
        append text [string range $deck $from [expr {[lindex $whole 0] - 1}]]
        append text [dict get $nodes [string range $deck {*}$name]]
        set from [expr {[lindex $whole 1] + 1}]
    }
    append text [string range $deck $from end]
    set unknown [lsort -unique [lmap {- name} [regexp -all -inline {\$(\w+)} $text] {set name}]]
    if {[llength $unknown]} {
        measure::fail "no value for [join $unknown {, }] in $DECK"
    }
    bench::write_deck $folder startup $text

    # Run the one transient
    measure::progress "supply ramp, reset and settling"
    set code [bench::wait [bench::launch $folder startup]]
    set output [file join $folder $RECORD]
    if {$code != 0 || ![file isfile $output] || [file size $output] == 0} {
        measure::fail "the run failed (exit $code); see startup.log"
    }
    set faults [bench::log_faults [measure::read_text [file join $folder startup.log]]]
    if {[llength $faults]} {
        measure::fail "the run reported '[lindex $faults 0]'; see startup.log"
    }

    # Measure
    exit [bench::post startup_post.tcl --lead 0.5e-9]
}
