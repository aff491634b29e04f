# Tests of the model records' null depths

source [file join [file dirname [info script]] helpers.tcl]

# Run the script's procedures in a child interpreter that stops before the main body
proc inside {script} {
    set child [interp create]
    $child eval [list set argv0 model_records.tcl]
    $child eval [list set auto_path $::auto_path]
    $child eval {
        package require measure
        proc measure::run {body} {}
    }
    $child eval [list source [file join $::ROOT tools model_records.tcl]]
    set code [catch {$child eval $script} result options]
    interp delete $child
    return -options $options $result
}

proc fails_with {script words} {
    set code [catch {inside $script} message]
    expr {$code == 1 && [string first $words $message] >= 0 ? "" : "$code $message"}
}

set number 0
foreach residues {{3e-6 -4e-6} {-4e-6 3e-6} {4e-6 3e-6}} {
    test model_records-[incr number] "depths of two phases: $residues" {
        # 0.1 V against 4 uV at the worse phase and 5 uV at the worst phase of all
        lassign [inside [list depths_db $residues 0.1]] worse worst
        list [helpers::near $worse [expr {20 * log10(0.1 / 4e-6)}] 1e-9] \
            [helpers::near $worst [expr {20 * log10(0.1 / 5e-6)}] 1e-9]
    } {{} {}}
}

test model_records-4 "one phase at zero leaves the other" {
    lassign [inside {depths_db {0.0 -2e-6} 0.2}] worse worst
    list [helpers::near $worse 100.0 1e-9] [helpers::near $worst 100.0 1e-9]
} {{} {}}

set number 4
foreach {residues words} {
    {1e-6} "two finite residues"
    {1e-6 nan} "two finite residues"
    {0.0 0.0} "cannot take the ratio"
} {
    test model_records-[incr number] "bad residues fail: $residues" {
        fails_with [list depths_db $residues 0.1] $words
    } ""
}

test model_records-8 "corner arguments" {
    list [inside {corner_argument ss_cold=build/model/ss_cold/model_parameters.json}] \
        [fails_with {corner_argument ss_cold} "is not NAME=PATH"] [fails_with {corner_argument =a.json} "is not NAME=PATH"] \
        [fails_with {corner_argument tt=} "is not NAME=PATH"]
} {{ss_cold build/model/ss_cold/model_parameters.json} {} {} {}}

test model_records-9 "the four-window sinc at DC gain one" {
    # sinc(4 f T) at 2.5 MHz is sin(pi / 4) / (pi / 4), -0.912 dB
    helpers::near [inside {sinc_db 2.5e6 1.0}] -0.9121 1e-4
} ""

helpers::finish
