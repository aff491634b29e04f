# Model bench runner

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tools measure]
package require measure

set FREQUENCY 1e6
set STOP 1.47e-6
set BLOCKS {parts benches/model_parts.sp rout benches/rout.sp timing benches/drivers_timing.sp}

# Start one block deck in its own folder, on one thread
proc start_block {folder name text} {
    set place [file join $folder $name]
    file mkdir $place
    bench::write_deck $place $name $text
    bench::launch $place $name
}

proc finish_block {folder name process} {
    set code [bench::wait $process]
    set text [measure::read_text [file join $folder $name $name.log]]
    set faults [bench::log_faults $text]
    if {$code != 0 || [llength $faults]} {
        set reason [expr {[llength $faults] ? [lindex $faults 0] : "exit $code"}]
        measure::fail "the $name deck failed ($reason); see $name/$name.log"
    }
    measure::progress "$name: done"
    return $text
}

proc transistor_gain {folder} {
    lassign [samples::read_samples [file join $folder tone_1m.dat] $bench::START $bench::DELAY] times values
    set fit [sinefit::fit_sine $times $values $::FREQUENCY]
    list [samples::gain_db $fit $bench::AMP] [llength $times]
}

proc model_gain {parameters folder count} {
    set model [model::build $parameters [file join $folder model]]
    lassign [model::samples $model amp $bench::AMP freq $::FREQUENCY start 240e-9 stop $::STOP] times values
    lassign [model::after $times $values $bench::START] times values
    if {[llength $times] != $count} {
        measure::fail "the model gives [llength $times] samples and the transistors $count"
    }
    samples::gain_db [sinefit::fit_sine $times $values $::FREQUENCY] $bench::AMP
}

# Frequency and magnitude columns of the transconductance sweep
proc read_sweep {path} {
    set frequencies {}
    set magnitudes {}
    set number 0
    foreach line [measure::lines [measure::read_text $path]] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] < 2} {
            measure::fail "[file tail $path] line $number holds [llength $words] column"
        }
        lappend frequencies [measure::finite_number [lindex $words 0] "[file tail $path] line $number"]
        lappend magnitudes [measure::finite_number [lindex $words 1] "[file tail $path] line $number"]
    }
    list $frequencies $magnitudes
}

# The parameters as JSON, one to a line, each number in its shortest form
proc parameters_json {parameters} {
    set lines [lmap {name value} $parameters {format { "%s": %s} $name [bench::decimal [expr {double($value)}]]}]
    return "{\n[join $lines ,\n]\n}\n"
}

measure::run {
    set folder [measure::run_folder]
    set header [bench::environment SIGNOFF_HEADER]
    set netlist [bench::environment SIGNOFF_NETLIST]

    # Read the couplings to the gm outputs first, so that a netlist that cannot be read fails early
    set coupling [parameters::couplings $netlist]

    # Run the block decks one after another beside the transistors' 1 MHz transient, which takes
    # longer than the three together
    set chain_deck [bench::deck_text $header $netlist]
    set tone [bench::start $folder $chain_deck tone_1m $bench::AMP [bench::decimal $FREQUENCY] 240n $STOP $bench::COARSE \
        [bench::bank_nodes $netlist]]
    set processes [list $tone]
    set logs [dict create]
    try {
        dict for {name path} $BLOCKS {
            set process [start_block $folder $name [bench::deck_text $header $netlist $path]]
            lappend processes $process
            dict set logs $name [finish_block $folder $name $process]
        }
        bench::finish $folder tone_1m $tone
    } finally {
        foreach process $processes {
            bench::stop $process
        }
    }

    # Gather the model's parameters
    set parts [parameters::figures [dict get $logs parts] $parameters::parts model_parts]
    set rout [parameters::figures [dict get $logs rout] $parameters::rout rout]
    set timing [parameters::figures [dict get $logs timing] $parameters::timing drivers_timing]
    set corner [parameters::highpass_corner {*}[read_sweep [file join $folder parts gm_sweep.dat]]]
    lassign [residue::phase_memories [file join $folder tone_1m residue.dat]] clear_pct reset_pct
    set parameters [parameters::model_parameters $parts $rout $timing $corner $clear_pct $reset_pct $coupling]
    bench::write_text [file join $folder model_parameters.json] [parameters_json $parameters]
    measure::progress "parameters [join [lmap {name value} $parameters {format "%s %.4g" $name $value}] {, }]"

    # Compare the model's 1 MHz gain with the transistors'
    lassign [transistor_gain $folder] transistors count
    set model [model_gain $parameters $folder $count]
    measure::progress [format "gain at 1 MHz: model %.3f dB, transistors %.3f dB" $model $transistors]

    measure::emit gain_error_db [expr {abs($model - $transistors)}]
    measure::emit model_gain_db $model
    measure::emit transistor_gain_db $transistors
    measure::emit gm_ms [expr {[dict get $parameters GM] * 1e3}]
    measure::emit highpass_khz [expr {$corner * 1e-3}]
    measure::emit rout_mohm [expr {[dict get $parameters R_OUT] * 1e-6}]
    measure::emit leak_tau_us [expr {[dict get $parameters R_OUT] * [dict get $parameters C_BANK] * 1e6}]
    foreach name {c_node_ff c_refresh_ff c_bank_ff c_bus_ff c_adc_ff r_switch_ohm} {
        measure::emit $name [dict get $parts $name]
    }
    foreach name $parameters::timing {
        measure::emit $name [dict get $timing $name]
    }
    measure::emit c_couple_bank_ff [expr {[dict get $parameters C_COUPLE_BANK] * 1e15}]
    measure::emit c_couple_bus_ff [expr {[dict get $parameters C_COUPLE_BUS] * 1e15}]
    measure::emit reset_residue_pct $reset_pct
    measure::emit clear_residue_pct $clear_pct
}
