# Building and running the real-number model in Icarus or Verilator

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable sources {model/model_tb.sv model/aitsinc_model.sv rtl/sequencer.sv}

    # Parameters of aitsinc_model in SI units, with their defaults
    variable defaults {
        GM 0.7e-3 F_HIGHPASS 0.0 R_OUT 0.0 C_BANK 2e-12 C_NODE 0.0 C_REFRESH 0.0 C_BUS 0.0 C_ADC 1e-12
        C_COUPLE_BANK 0.0 C_COUPLE_BUS 0.0 R_SWITCH 0.0 RESET_RESIDUE 0.0 CLEAR_RESIDUE 0.0 T_SWITCH 0.0
        OVERLAP 0.0 OVERLAP_AB 0.0 OVERLAP_BA 0.0 EVEN_END 0.0
    }
    variable models
    array set models {}
    variable count 0
}

# Every parameter, the defaults overridden by the given name and value pairs
proc model::parameters {args} {
    variable defaults
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    set parameters $defaults
    foreach {name value} $args {
        if {![dict exists $defaults $name]} {
            measure::fail "unknown model parameter $name"
        }
        dict set parameters $name $value
    }
    return $parameters
}

proc model::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc model::check {parameters} {
    dict for {name value} $parameters {
        if {![finite $value]} {
            measure::fail "model parameter $name is not a finite number ($value)"
        }
    }
    dict with parameters {}
    if {!($GM > 0 && $C_BANK > 0 && $C_ADC > 0)} {
        measure::fail "GM, C_BANK and C_ADC must be positive"
    }
    set overlaps {OVERLAP OVERLAP_AB OVERLAP_BA EVEN_END}
    set signed [concat $overlaps C_COUPLE_BANK C_COUPLE_BUS]
    set negative {}
    dict for {name value} $parameters {
        if {$name ni $signed && $value < 0} {
            lappend negative $name
        }
    }
    if {[llength $negative]} {
        measure::fail "model parameters below zero: [join $negative {, }]"
    }
    set early {}
    foreach name $overlaps {
        if {$T_SWITCH + [dict get $parameters $name] < 0} {
            lappend early $name
        }
    }
    if {[llength $early]} {
        measure::fail "[join $early {, }] would open a switch before its clock edge; raise T_SWITCH"
    }
}

# Compile one model in a folder; the handle runs it as often as wanted
proc model::build {parameters folder {simulator icarus}} {
    variable root
    variable sources
    variable models
    variable count
    check $parameters
    file mkdir $folder
    set paths [lmap source $sources {file join $root $source}]

    switch -- $simulator {
        icarus {
            set image [file join $folder model.vvp]
            set command [list iverilog -g2012 -Wall -o $image]
            dict for {name value} $parameters {
                lappend command [format "-Pmodel_tb.%s=%.12g" $name $value]
            }
        }
        verilator {
            set image [file join [file normalize $folder] verilator model_tb]
            set command [list verilator --binary --timing --top-module model_tb -Mdir [file dirname $image] -o model_tb]
            dict for {name value} $parameters {
                lappend command [format "-G%s=%.12g" $name $value]
            }
        }
        default {
            measure::fail "unknown simulator $simulator"
        }
    }
    lassign [jobs::command {*}$command {*}$paths] status output
    if {$status != 0} {
        measure::fail "$simulator failed to build the model: [string trim [string range $output end-2000 end]]"
    }
    set handle model[incr count]
    set models($handle) [dict create simulator $simulator image $image folder $folder runs 0]
    return $handle
}

# Sample times and values of one run, as the ADC takes them
proc model::samples {handle args} {
    variable models
    set options [dict merge {amp 0.0 freq 1e6 phase 0.0 dc 0.0 start 240e-9 stop 2e-6} $args]
    set model $models($handle)
    dict incr model runs
    set models($handle) $model
    set record [file join [dict get $model folder] "run[dict get $model runs].dat"]

    set command [expr {[dict get $model simulator] eq "icarus" ? [list vvp -n [dict get $model image]]
        : [list [dict get $model image]]}]
    foreach {option name} {amp amp freq freq phase phase dc dc start start stop stop} {
        lappend command [format "+%s=%.12g" $option [dict get $options $name]]
    }
    lappend command +record=$record
    lassign [jobs::command {*}$command] failed output
    set finished [expr {[dict get $model simulator] eq "icarus" ? "\$finish called" : "Verilog \$finish"}]
    if {$failed || [string first $finished $output] < 0} {
        measure::fail "the model run failed: [string trim [string range $output end-400 end]]"
    }
    return [read_record $record]
}

# Times and values of a model record, every line two finite numbers
proc model::read_record {record} {
    if {[catch {open $record r} channel]} {
        measure::fail "cannot read $record"
    }
    set text [read $channel]
    close $channel
    set times {}
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![finite [lindex $words 0]] || ![finite [lindex $words 1]]} {
            measure::fail "[file tail $record] holds no finite samples"
        }
        lappend times [expr {double([lindex $words 0])}]
        lappend values [expr {double([lindex $words 1])}]
    }
    if {![llength $times]} {
        measure::fail "[file tail $record] holds no finite samples"
    }
    return [list $times $values]
}

# Every parameter from a model_parameters.json of the model bench
proc model::read_parameters {path} {
    package require json
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read the model parameters: $channel"
    }
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} table]} {
        measure::fail "cannot read the model parameters: $table"
    }
    set known [parameters]
    set unknown [lsort [lmap name [dict keys $table] {expr {[dict exists $known $name] ? [continue] : $name}}]]
    set missing [lsort [lmap name [dict keys $known] {expr {[dict exists $table $name] ? [continue] : $name}}]]
    if {[llength $unknown] || [llength $missing]} {
        measure::fail "model parameters: unknown {$unknown}, missing {$missing}"
    }
    set parameters $known
    dict for {name value} $table {
        dict set parameters $name [measure::finite_number $value "model parameter $name"]
    }
    return $parameters
}

# Samples from start on
proc model::after {times values start} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $start} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    if {[llength $kept_times] < 4} {
        measure::fail "[llength $kept_times] model samples after [format %g $start] s are too few"
    }
    measure::progress [format "%d model samples from %.2f ns" [llength $kept_times] [expr {[lindex $kept_times 0] * 1e9}]]
    return [list $kept_times $kept_values]
}
