# Tests of the sequencer skew spur

source [file join [file dirname [info script]] helpers.tcl]

set CORNERS {slow fast}
set OUTPUTS {}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend OUTPUTS "integrate\[$bit\]"
}
lappend OUTPUTS cmfb_1 cmfb_2

proc arrivals_file {path {late_rise 0.0} {corners ""} {skip ""} {extra ""}} {
    if {$corners eq ""} {
        set corners $::CORNERS
    }
    set lines [list corner,output,rise_ns,fall_ns]
    foreach corner $corners {
        foreach output $::OUTPUTS {
            if {$output eq $skip} {
                continue
            }
            set rise [expr {1.5 + ($output eq "integrate\[0\]" ? $late_rise : 0.0)}]
            lappend lines [format "%s,%s,%.4f,1.6000" $corner $output $rise]
        }
    }
    helpers::write_text $path "[join $lines \n]\n$extra"
}

proc parameters_json {path parameters} {
    set lines [lmap {name value} $parameters {format {"%s": %s} $name $value}]
    helpers::write_text $path "{[join $lines {, }]}"
}

proc spur {args} {
    set folder [helpers::folder]
    set parameters [model::parameters R_SWITCH 400.0 C_NODE 250e-15 OVERLAP 200e-12 OVERLAP_AB 200e-12 \
        OVERLAP_BA 200e-12]
    foreach corner $::CORNERS {
        parameters_json [file join $folder $corner.json] $parameters
    }
    helpers::run skew_spur.tcl --arrivals [arrivals_file [file join $folder a.csv] {*}$args] \
        --slow [file join $folder slow.json] --fast [file join $folder fast.json] --out [file join $folder runs]
}

# Run the script's procedures on an arrivals file, in a child interpreter that stops before the main body
proc inside {script} {
    set child [interp create]
    $child eval [list set argv0 skew_spur.tcl]
    $child eval [list set auto_path $::auto_path]
    $child eval {
        package require measure
        proc measure::run {body} {}
    }
    $child eval [list source [file join $::ROOT tools skew_spur.tcl]]
    set code [catch {$child eval $script} result options]
    interp delete $child
    return -options $options $result
}

proc fails_with {script words} {
    set code [catch {inside $script} message options]
    expr {$code == 1 && [string first $words $message] >= 0 ? "" : "$code $message"}
}

test skew_spur-1 "boundary shifts take the fall against the next rise" {
    set path [arrivals_file [file join [helpers::folder] a.csv] 0.5]
    set shifts [inside "boundary_shifts \[read_arrivals $path\] slow"]
    list [helpers::near [lindex $shifts 3] 0.1e-9 1e-15] [helpers::near [lindex $shifts 7] -0.4e-9 1e-15] \
        [helpers::near [lindex $shifts 0] 0.1e-9 1e-15]
} {{} {} {}}

test skew_spur-2 "the select margin counts from the latest edge" {
    set path [arrivals_file [file join [helpers::folder] a.csv] 0.5]
    helpers::near [inside "select_margin \[read_arrivals $path\] fast"] [expr {12.5e-9 - 2.0e-9}] 1e-15
} ""

test skew_spur-3 "missing, duplicate or garbled arrivals fail" {
    set folder [helpers::folder]
    list \
        [fails_with "read_arrivals [arrivals_file [file join $folder a.csv] 0.0 {} cmfb_2]" "no arrival for cmfb_2"] \
        [fails_with "read_arrivals [arrivals_file [file join $folder b.csv] 0.0 {} {} fast,cmfb_1,0.5,0.5\n]" twice] \
        [fails_with "read_arrivals [arrivals_file [file join $folder c.csv] 0.0 {} {} fast,cmfb_1,0.5x,0.5\n]" \
            "not understood"] \
        [fails_with "read_arrivals [arrivals_file [file join $folder d.csv] 0.0 slow]" "no arrival"] \
        [fails_with "read_arrivals [file join $folder none.csv]" "cannot read"]
} {{} {} {} {} {}}

test skew_spur-4 "a late opening of window zero raises the spur" {
    set found [helpers::figures [spur 0.03]]
    list [helpers::near [dict get $found slow_direct_difference_ps] 30.0 0.01] \
        [expr {[dict get $found slow_direct_spur_dbc] > -60}] \
        [expr {([dict exists $found slow_built_spur_dbc] ? [dict get $found slow_built_spur_dbc] : -400.0) < -120}] \
        [dict get $found slow_built_difference_ps] [helpers::near [dict get $found slow_built_even_end_ps] 100.0 0.01]
} {{} 1 1 0 {}}

test skew_spur-5 "unreadable parameters fail" {
    set folder [helpers::folder]
    parameters_json [file join $folder fast.json] [model::parameters]
    set text [helpers::read_text [file join $folder fast.json]]
    helpers::write_text [file join $folder slow.json] [string range $text 0 end-3]
    helpers::fails [helpers::run skew_spur.tcl --arrivals [arrivals_file [file join $folder a.csv]] \
        --slow [file join $folder slow.json] --fast [file join $folder fast.json] --out [file join $folder runs]] \
        "cannot read the model parameters"
} ""

helpers::finish
